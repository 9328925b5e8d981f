// ------------------------------------------------------------------------------
// wr_ctrl_tb.sv -- self-checking testbench of the wr_ctrl decoder
// ------------------------------------------------------------------------------

`timescale 1ns/10ps

module wr_ctrl_tb;

    localparam int STATES   = 32;
    localparam int MESSAGES = 20;

    logic       en;
    logic       range_heavy;
    logic [2:0] level;
    logic       on;
    logic       onb;
    logic       hv;
    logic       hvb;
    logic [4:0] sel;
    logic [4:0] selb;

    int failures = 0;
    int checks   = 0;
    int changes  = 0;

    wr_ctrl dut (.*);

    // ------------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------------

    // Output setting in mV
    // Codes above 4 are not settings of their own and give the lowest output.
    function automatic int setting_mv(logic [2:0] code);
        if (code > 3'd4)
            return 400;
        return 400 + 50 * int'(code);
    endfunction

    // Divider tap k feeds back 400 + 50k mV
    function automatic logic [4:0] model_sel(logic enable, logic [2:0] code);
        logic [4:0] taps;
        taps = '0;
        if (enable)
            taps[(setting_mv(code) - 400) / 50] = 1'b1;
        return taps;
    endfunction

    // The amplifier, the heavy slices and the bleed run heavy only while enabled
    function automatic logic model_hv(logic enable, logic heavy);
        return enable && heavy;
    endfunction

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------

    function automatic string inputs();
        return $sformatf("en=%b range=%b level=%0d", en, range_heavy, level);
    endfunction

    task automatic fail(string step, string message);
        failures++;
        if (failures <= MESSAGES)
            $display("MISMATCH %s (%s): %s", step, inputs(), message);
        if (failures == MESSAGES)
            $display("further mismatches are counted only");
    endtask

    task automatic expect_bit(string step, string name, logic actual, logic expected);
        checks++;
        if (actual !== expected)
            fail(step, $sformatf("%s is %b, expected %b", name, actual, expected));
    endtask

    // A pair is good only when both are known and opposite
    // Icarus 13 gives $isunknown of a concatenation of automatic task arguments
    // as 1 even when every bit is known, so each bit is compared instead.
    task automatic expect_pair(string step, string name, string name_b, logic actual, logic actual_b);
        checks++;
        if (!((actual === 1'b1 && actual_b === 1'b0) || (actual === 1'b0 && actual_b === 1'b1)))
            fail(step, $sformatf("%s=%b and %s=%b are not complements", name, actual, name_b, actual_b));
    endtask

    task automatic check(string step);
        logic [4:0] taps;
        logic       heavy;

        taps  = model_sel(en, level);
        heavy = model_hv(en, range_heavy);

        expect_bit(step, "on", on, en);
        expect_bit(step, "onb", onb, ~en);
        expect_bit(step, "hv", hv, heavy);
        expect_bit(step, "hvb", hvb, ~heavy);
        for (int i = 0; i < 5; i++) begin
            expect_bit(step, $sformatf("sel[%0d]", i), sel[i], taps[i]);
            expect_bit(step, $sformatf("selb[%0d]", i), selb[i], ~taps[i]);
        end

        expect_pair(step, "on", "onb", on, onb);
        expect_pair(step, "hv", "hvb", hv, hvb);
        for (int i = 0; i < 5; i++)
            expect_pair(step, $sformatf("sel[%0d]", i), $sformatf("selb[%0d]", i), sel[i], selb[i]);
    endtask

    // ------------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------------

    task automatic apply(int state);
        {en, range_heavy, level} = 5'(state);
        changes++;
    endtask

    task automatic settle_and_check(string step);
        #1;
        check(step);
    endtask

    initial begin
        // Every input combination
        for (int state = 0; state < STATES; state++) begin
            apply(state);
            settle_and_check("combination");
        end

        // Every change from one input state to another
        // This holds each range handover at every level, both ways, and EN
        // changing together with RANGE.
        for (int from = 0; from < STATES; from++)
            for (int to = 0; to < STATES; to++)
                if (to != from) begin
                    apply(from);
                    settle_and_check("from state");
                    apply(to);
                    settle_and_check("to state");
                end

        // EN falls mid-handover, 1 ns after RANGE and in the same time step
        for (int code = 0; code < 8; code++)
            for (int heavy = 0; heavy < 2; heavy++) begin
                en          = 1'b1;
                range_heavy = heavy[0];
                level       = code[2:0];
                changes++;
                settle_and_check("before handover");

                range_heavy = ~range_heavy;
                changes++;
                settle_and_check("handover");

                en = 1'b0;
                changes++;
                settle_and_check("EN low after handover");

                en          = 1'b1;
                range_heavy = heavy[0];
                changes++;
                settle_and_check("before handover");

                range_heavy = ~range_heavy;
                #0 en = 1'b0;
                changes++;
                settle_and_check("EN low in the handover's time step");
            end

        $display("wr_ctrl_tb: %0d checks after %0d input changes", checks, changes);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
