// ul_tgmux2_1: written by python -m ulvane.verilog from build/lib/ulvane__tt_025C_1v80.lib
// specify delays at tt_025C_1v80, input slew 0.173205 ns, load 0.00280179 pF (table point 3, 3), the slower sense where a pin has two
`timescale 1ns / 1ps
`celldefine
module ul_tgmux2_1 (
    A0,
    A1,
    S,
    X
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
);
    input A0;
    input A1;
    input S;
    output X;
`ifdef USE_POWER_PINS
    input VGND;
    input VNB;
    input VPB;
    input VPWR;
`endif

    assign X = (~S&A0) | (S&A1);

    specify
        (A0 => X) = (0.072, 0.082);
        (A1 => X) = (0.078, 0.079);
        (S => X) = (0.211, 0.209);
    endspecify
endmodule
`endcelldefine
