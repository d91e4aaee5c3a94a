// DAC example wrapper

// The block's references, supplies, bias and outputs (VREF, VRL, VDDA, VDDD, VSS, IBIAS,
// OUT0 to OUT2) are left open here. You connect them with your own analog routing and
// power grid, because a digital router must not route them.
module dac_example (
    input  wire       CLK,
    input  wire       RST_N,
    input  wire       SOC,
    output wire       EOC,
    input  wire [9:0] D0,
    input  wire [9:0] D1,
    input  wire [9:0] D2
);

    dac10_3ch dac (
        .CLK(CLK),
        .RST_N(RST_N),
        .SOC(SOC),
        .EOC(EOC),
        .D0(D0),
        .D1(D1),
        .D2(D2)
    );

endmodule
