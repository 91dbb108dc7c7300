# ul_tgmux2_1 layout (Magic 8.3, sky130A), 6 unithd sites: 2.76 x 2.72 um. Sourced by cells/scripts/layout.tcl
# after ul::frame; every size in um. Devices and nets as cells/ul_tgmux2_1/ul_tgmux2_1.sch, all W 0.42 / L 0.15:
#   diffusion A (transmission gates), contact columns c0 c1 c2, gates g1 g2 between them; the gates are split
#   in the middle band, so each column carries S on one half and SB on the other:
#     p row:  A0 (c0) | MP0 (g1, S)  | X (c1) | MP1 (g2, SB) | A1 (c2)
#     n row:  A0 (c0) | MN0 (g1, SB) | X (c1) | MN1 (g2, S)  | A1 (c2)
#   diffusion B (inverter): SB (c3) | MPI/MNI (g3, S) | VPWR/VGND (c4)
#
#   column  x (contact or gate)   n row / p row
#   c0      0.175 .. 0.345        A0 / A0
#   g1      0.545 .. 0.695        MN0 SB / MP0 S
#   c1      0.855 .. 1.025        X / X
#   g2      1.075 .. 1.225        MN1 S / MP1 SB
#   c2      1.275 .. 1.445        A1 / A1
#   c3      1.925 .. 2.095        SB / SB
#   g3      2.145 .. 2.295        MNI S / MPI S
#   c4      2.345 .. 2.515        VGND / VPWR
#   rows: ndiff y 0.235 .. 0.655, pdiff 2.065 .. 2.485; contacts at y 0.36 and 2.19; li1 pads 0.28 .. 0.61
#   and 2.11 .. 2.44. The c0 to c1 span is 0.68 um, not 0.42: it holds MN0's poly contact with its li1.
#
# li1: A0, X, A1 and SB each run on li1 from the n row to the p row (c0, c1, c2, c3), so the middle band between
# them is walled; only poly passes under the walls. S and SB cross there, once, and every other crossing is poly
# under li1:
#   S  poly: MP0's gate, a bar under X's wall to MN1's gate, a bar (y 0.73 .. 0.88) under A1's and SB's walls to
#      g3; S's poly contact and pin right of g3.
#   SB poly: MP1's gate, a bar (y 1.64 .. 1.79) under A1's wall to a poly contact in the gap, tied on li1 to c3.
#   SB met1: MN0's gate half lies below the S bar, between the A0 and X walls: its poly contact sits there, and
#      met1 (y 0.38 .. 0.61) carries SB from it over X's and A1's walls to c3. That is the cell's one crossing;
#      the met1 is an OBS in the LEF.
# X's and A1's walls cover no track; each has a li1 tab that does (X into the c0 to c1 span, A1 into the gap).

# --- diffusion A: x 0.135 .. 1.485 ---
ul::rect ndiff 0.135 0.235 1.485 0.655
ul::rect pdiff 0.135 2.065 1.485 2.485
ul::fet MN0 0.545 0.235
ul::fet MP0 0.545 2.065
ul::fet MN1 1.075 0.235
ul::fet MP1 1.075 2.065
foreach x {0.175 0.855 1.275} {
    ul::con ndiffc $x 0.36
    ul::con pdiffc $x 2.19
}
# --- diffusion B: x 1.885 .. 2.555 ---
ul::rect ndiff 1.885 0.235 2.555 0.655
ul::rect pdiff 1.885 2.065 2.555 2.485
ul::fet MNI 2.145 0.235
ul::fet MPI 2.145 2.065
foreach x {1.925 2.345} {
    ul::con ndiffc $x 0.36
    ul::con pdiffc $x 2.19
}

# --- poly ---
# g1: MN0 (SB) up to its contact pad; MP0 (S) down to the S bar
ul::rect poly 0.545 0.105 0.695 0.235
ul::rect poly 0.545 0.655 0.695 0.795
ul::rect poly 0.435 0.795 0.765 1.065
ul::con polycont 0.515 0.845
ul::rect poly 0.545 1.275 0.695 2.065
ul::rect poly 0.545 2.485 0.695 2.615
# S bar under X's wall, MP0 to MN1
ul::rect poly 0.545 1.275 1.225 1.425
# g2: MN1 (S) up to the S bar, with the S bar to g3; MP1 (SB) down to the SB bar
ul::rect poly 1.075 0.105 1.225 0.235
ul::rect poly 1.075 0.655 1.225 1.425
ul::rect poly 1.075 0.73 2.295 0.88
ul::rect poly 1.075 1.64 1.225 2.065
ul::rect poly 1.075 2.485 1.225 2.615
# SB bar under A1's wall to a contact pad in the gap, 0.225 um from g3
ul::rect poly 1.075 1.64 1.65 1.79
ul::rect poly 1.65 1.56 1.92 1.89
ul::con polycont 1.70 1.64
# g3: MNI and MPI, and S's contact pad to its right
ul::rect poly 2.145 0.105 2.295 0.235
ul::rect poly 2.145 0.655 2.295 2.065
ul::rect poly 2.145 2.485 2.295 2.615
ul::rect poly 2.145 1.03 2.62 1.36
ul::con polycont 2.40 1.11
# NPC band across the cell over the three poly contacts (each contact's NPC reaches 0.10 um past it)
ul::npc_band 0.745 1.91

# --- li1 ---
# A0, X, A1, SB: walls from the n row to the p row
ul::rect locali 0.175 0.28 0.345 2.44
ul::rect locali 0.855 0.28 1.025 2.44
ul::rect locali 1.275 0.28 1.445 2.44
ul::rect locali 1.925 0.28 2.095 2.44
# X's tab over track x = 0.69, A1's tab over track x = 1.61
ul::rect locali 0.60 1.45 1.025 1.62
ul::rect locali 1.275 1.11 1.70 1.28
# VGND and VPWR at c4
ul::rect locali 2.345 0 2.515 0.61
ul::rect locali 2.345 2.11 2.515 2.72
# SB: MN0's contact, down to the met1 jumper's mcon; the gap contact, out to c3
ul::rect locali 0.515 0.41 0.685 1.095
ul::rect locali 1.62 1.64 2.095 1.81
# S: contact and pin
ul::rect locali 2.40 0.95 2.57 1.62

# --- met1: SB from MN0's gate contact over X's and A1's walls to c3 (OBS in the LEF) ---
ul::con viali 0.515 0.41
ul::con viali 1.925 0.41
ul::rect metal1 0.455 0.38 2.155 0.61

# --- pins, each over at least one hd track crossing (x = 0.23 + 0.46 k, y = 0.17 + 0.34 j) that no met1 of
# another net covers ---
ul::pin A0 0.175 0.28 0.345 2.44
ul::pin A1 1.275 1.11 1.70 1.28
ul::pin S 2.40 0.95 2.57 1.62
ul::pin X 0.60 1.45 1.025 1.62
