// ul_fs_1: written by python -m ulvane.verilog from build/lib/ulvane__tt_025C_1v80.lib
// specify delays at tt_025C_1v80, input slew 0.122475 ns, load 0.005 pF (table point 3, 3), the slower sense where a pin has two
`timescale 1ns / 1ps
`celldefine
module ul_fs_1 (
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

    assign BOUT = (~X&Y) | (~X&BIN) | (Y&BIN);
    assign D = X ^ Y ^ BIN;

    specify
        (X => BOUT) = (0.509, 0.143);
        (X => D) = (0.803, 0.557);
        (Y => BOUT) = (0.578, 0.407);
        (Y => D) = (0.874, 0.805);
        (BIN => BOUT) = (0.413, 0.250);
        (BIN => D) = (0.677, 0.671);
    endspecify
endmodule
`endcelldefine
