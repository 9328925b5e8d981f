// ------------------------------------------------------------------------------
// wr_ctrl_pins.sv -- pin order of the wr_ctrl SPICE subcircuit
// ------------------------------------------------------------------------------

module wr_ctrl (
    inout  wire VDD,
    inout  wire VSS,
    input  wire EN,
    input  wire RANGE,
    input  wire LEVEL0,
    input  wire LEVEL1,
    input  wire LEVEL2,
    output wire ON,
    output wire ONB,
    output wire HV,
    output wire HVB,
    output wire SEL0,
    output wire SEL1,
    output wire SEL2,
    output wire SEL3,
    output wire SEL4,
    output wire SELB0,
    output wire SELB1,
    output wire SELB2,
    output wire SELB3,
    output wire SELB4
);

    wr_ctrl_core core (
        .en          (EN),
        .range_heavy (RANGE),
        .level       ({LEVEL2, LEVEL1, LEVEL0}),
        .on          (ON),
        .onb         (ONB),
        .hv          (HV),
        .hvb         (HVB),
        .sel         ({SEL4, SEL3, SEL2, SEL1, SEL0}),
        .selb        ({SELB4, SELB3, SELB2, SELB1, SELB0})
    );

endmodule
