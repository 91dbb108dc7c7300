// ul_axs3_1: written by python -m ulvane.verilog from build/lib/ulvane_gdi__tt_025C_1v80.lib
// specify delays at tt_025C_1v80, input slew 0.34641 ns, load 0.00280179 pF (table point 3, 3), the slower sense where a pin has two
`timescale 1ns / 1ps
`celldefine
module ul_axs3_1 (
    X,
    Y,
    BIN,
    BOUT,
    D
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
);
    input X;
    input Y;
    input BIN;
    output BOUT;
    output D;
`ifdef USE_POWER_PINS
    input VGND;
    input VNB;
    input VPB;
    input VPWR;
`endif

    assign BOUT = Y | BIN;
    assign D = ~X | ~Y | BIN;

    specify
        (X => D) = (0.627, 0.176);
        (Y => BOUT) = (1.067, 1.068);
        (Y => D) = (0.493, 0.142);
        (BIN => BOUT) = (0.355, 0.224);
        (BIN => D) = (0.340, 0.410);
    endspecify
endmodule
`endcelldefine
