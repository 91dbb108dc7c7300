# --- diffusion A: x 0.135 .. 1.485, columns c0 (A0) g1 c1 (X) g2 c2 (A1) ---
# the c0 to c1 span is 0.68 um, not 0.42: it holds MN0's poly contact with its li1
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
# --- diffusion B: x 1.885 .. 2.555, columns c3 (SB) g3 (S) c4 (VGND, VPWR) ---
ul::rect ndiff 1.885 0.235 2.555 0.655
ul::rect pdiff 1.885 2.065 2.555 2.485
ul::fet MNI 2.145 0.235
ul::fet MPI 2.145 2.065
foreach x {1.925 2.345} {
    ul::con ndiffc $x 0.36
    ul::con pdiffc $x 2.19
}

# --- poly ---
# the li1 columns of A0, X, A1 and SB wall off the middle band, so S and SB cross it on poly under them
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
# X and A1: walls at c1 and c2 from the n row to the p row, each pin on a tab
ul::rect locali 0.855 0.28 1.025 2.44
ul::rect locali 1.275 0.28 1.445 2.44
# A1's second tab, over track x = 1.61 at row y = 2.21
ul::rect locali 1.275 2.125 1.695 2.295
# SB: wall at c3
ul::rect locali 1.925 0.28 2.095 2.44
# VGND and VPWR at c4, enclosing the contacts across rather than along, which leaves S rows y 0.85 and 1.87
ul::rect locali 2.265 0 2.595 0.53
ul::rect locali 2.265 2.19 2.595 2.72
# SB: MN0's contact, down to the met1 jumper's mcon; the gap contact, out to c3
ul::rect locali 0.515 0.41 0.685 1.095
ul::rect locali 1.62 1.64 2.095 1.81

# --- met1: SB from MN0's gate contact over X's and A1's walls to c3, the cell's one met1 crossing ---
# y 0.38 is as low as VGND's met1 allows, yet a contact pad at row y 0.85 above it still comes within 0.14 um
# between x 0.69 and 2.07, so X and A1 hold rows 1.19 and up
ul::con viali 0.515 0.41
ul::con viali 1.925 0.41
ul::rect metal1 0.455 0.38 2.155 0.61

# --- pins on li1, over hd track crossings (x = 0.23 + 0.46 k, y = 0.17 + 0.34 j) ---
# A0: the whole wall, widened left to 0.145 to hold track x = 0.23
ul::pin A0 0.145 0.28 0.345 2.44
# A1: a tab over track x = 1.61 at row y = 1.19
ul::pin A1 1.275 1.105 1.70 1.275
# S: over its poly contact and track x = 2.53, rows y 0.85 to 1.87
ul::pin S 2.40 0.765 2.615 1.955
# X: over track x = 0.69, rows y 1.53 to 2.21, on MP0's gate
ul::pin X 0.605 1.445 1.025 2.295
