// ------------------------------------------------------------------------------
// wr_ctrl.sv -- enable, range and level decoder
// ------------------------------------------------------------------------------

module wr_ctrl (
    input  logic       en,
    input  logic       range_heavy,
    input  logic [2:0] level,
    output logic       on,
    output logic       onb,
    output logic       hv,
    output logic       hvb,
    output logic [4:0] sel,
    output logic [4:0] selb
);

    // Complement decode
    // The decode sits in its own module so that synthesis cannot merge it
    // with the output inverters. Every true output is then exactly one
    // inverter behind its complement, as the transmission gates need.
    wr_ctrl_decode u_decode (
        .en          (en),
        .range_heavy (range_heavy),
        .level       (level),
        .onb         (onb),
        .hvb         (hvb),
        .selb        (selb)
    );

    // Output inverters
    assign on  = ~onb;
    assign hv  = ~hvb;
    assign sel = ~selb;

endmodule

module wr_ctrl_decode (
    input  logic       en,
    input  logic       range_heavy,
    input  logic [2:0] level,
    output logic       onb,
    output logic       hvb,
    output logic [4:0] selb
);

    logic [4:0] tap;

    // Level 5 to 7 fall back to the lowest tap
    always_comb begin
        case (level)
            3'd1:    tap = 5'b00010;
            3'd2:    tap = 5'b00100;
            3'd3:    tap = 5'b01000;
            3'd4:    tap = 5'b10000;
            default: tap = 5'b00001;
        endcase
    end

    assign onb  = ~en;
    assign hvb  = ~(en & range_heavy);
    assign selb = ~({5{en}} & tap);

endmodule
