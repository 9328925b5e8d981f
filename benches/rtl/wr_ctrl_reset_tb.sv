// ------------------------------------------------------------------------------
// wr_ctrl_reset_tb.sv -- wr_ctrl outputs at power-up in reset
// ------------------------------------------------------------------------------

`timescale 1ns/10ps

module wr_ctrl_reset_tb;

    // Power-up in reset
    // The chip holds EN low from the first instant, while RANGE and LEVEL are
    // still unknown.
    logic       en          = 1'b0;
    logic       range_heavy = 1'bx;
    logic [2:0] level       = 3'bxxx;

    logic       on;
    logic       onb;
    logic       hv;
    logic       hvb;
    logic [4:0] sel;
    logic [4:0] selb;

    wr_ctrl dut (.*);

    // Count of output bits that are neither 0 nor 1
    function automatic int unknown_bits(string name, logic [4:0] value, int width);
        int count;
        count = 0;
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
                count++;
                $display("UNKNOWN %s bit %0d is %b", name, i, value[i]);
            end
        return count;
    endfunction

    initial begin
        int unknowns;

        #1;
        unknowns = 0;
        unknowns += unknown_bits("on", 5'(on), 1);
        unknowns += unknown_bits("onb", 5'(onb), 1);
        unknowns += unknown_bits("hv", 5'(hv), 1);
        unknowns += unknown_bits("hvb", 5'(hvb), 1);
        unknowns += unknown_bits("sel", sel, 5);
        unknowns += unknown_bits("selb", selb, 5);

        $display("wr_ctrl_reset_tb: on=%b onb=%b hv=%b hvb=%b sel=%b selb=%b",
                 on, onb, hv, hvb, sel, selb);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
