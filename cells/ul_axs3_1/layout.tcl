# ul_axs3_1 layout (Magic 8.3, sky130A), 8 unithd sites: 3.68 x 2.72 um. Sourced by cells/scripts/layout.tcl
# after ul::frame; every size in um. Devices and nets as cells/ul_axs3_1/ul_axs3_1.sch:
#   diffusion A (hvt pFETs above, nFETs below), contact columns c0 c1 c2, gates X and Y between them:
#     p row:  n1   | MP1 (X) | VPWR | MP2 (Y) | D
#     n row:  BIN  | MN1 (X) | n1   | MN2 (Y) | D
#   diffusion B: MP3 (pfet_01v8, W 0.65) BIN | Y | BOUT, with HVTP cut from below around it (rule 2);
#                MN3 BOUT | Y | VPWR, shifted right so that its VPWR contact rises past MP3 to the rail.
# li1 carries every net but BIN, which joins MN1's source to MP3's source on met1 along the bottom.
# Y's gates are one poly: MP2/MN2's column, a bridge under D and BOUT, and the columns of MP3 and MN3.

# --- diffusion A: x 0.15 .. 1.24 ---
ul::rect ndiff 0.15 0.235 1.24 0.655
ul::rect pdiff 0.15 2.065 1.24 2.485
ul::fet MN1 0.41 0.235
ul::fet MN2 0.83 0.235
ul::fet MP1 0.41 2.065
ul::fet MP2 0.83 2.065
foreach x {0.19 0.61 1.03} {
    ul::con ndiffc $x 0.36
    ul::con pdiffc $x 2.19
}
# --- diffusion B: MP3 x 2.06 .. 2.73, y 1.50 .. 2.15 (W 0.65), MN3 x 2.48 .. 3.15 ---
ul::rect pdiff 2.06 1.50 2.73 2.15
ul::fet MP3 2.32 1.50
foreach x {2.1 2.52} {
    ul::con pdiffc $x 1.56
    ul::con pdiffc $x 1.90
}
ul::rect ndiff 2.48 0.235 3.15 0.655
ul::fet MN3 2.74 0.235
ul::con ndiffc 2.52 0.36
ul::con ndiffc 2.94 0.36
# HVTP stays 0.18 um clear of MP3's diffusion; the band keeps the kit's extents at both sides and along the top
# edge (MP3's diffusion ends 0.57 um below it), so that a flipped neighbour above abuts.
ul::hvtp_cut 1.88 2.91 2.33

# --- poly ---
# X: MP1/MN1's column and its contact pad to the left, between BIN's pad and n1's wire
ul::rect poly 0.41 0.105 0.56 0.235
ul::rect poly 0.41 0.655 0.56 2.065
ul::rect poly 0.41 2.485 0.56 2.615
ul::rect poly 0.22 0.82 0.41 1.15
ul::con polycont 0.27 0.90
# Y: MP2/MN2's column, the bridge, MP3's and MN3's columns
ul::rect poly 0.83 0.105 0.98 0.235
ul::rect poly 0.83 0.655 0.98 2.065
ul::rect poly 0.83 2.485 0.98 2.615
ul::rect poly 0.98 1.09 2.89 1.36
ul::rect poly 2.32 1.36 2.47 1.50
ul::rect poly 2.32 2.15 2.47 2.28
ul::rect poly 2.74 0.105 2.89 0.235
ul::rect poly 2.74 0.655 2.89 1.09
ul::con polycont 1.45 1.14
# NPC band across the cell over both poly contacts (each contact's NPC reaches 0.10 um past it)
ul::npc_band 0.80 1.41

# --- li1 ---
# D: c2, n row to p row
ul::rect locali 1.03 0.28 1.2 2.44
# VPWR: MP1/MP2's shared source up to the rail; MN3's drain up past MP3 to the rail
ul::rect locali 0.61 2.11 0.78 2.72
ul::rect locali 2.94 0.28 3.11 2.72
# BOUT: MN3 to MP3
ul::rect locali 2.52 0.28 2.69 2.15
# n1: MN1/MN2 (c1, n row) up, across, and up to MP1 (c0, p row)
ul::rect locali 0.61 0.28 0.78 1.61
ul::rect locali 0.19 1.44 0.78 1.61
ul::rect locali 0.19 1.44 0.36 2.44
# BIN: MN1's source pad; MP3's source pad with a tab for its mcon
ul::rect locali 0.19 0.28 0.36 0.61
ul::rect locali 2.1 1.48 2.27 2.15
ul::rect locali 1.98 1.90 2.27 2.07
# X and Y contact pads
ul::rect locali 0.19 0.82 0.44 1.27
ul::rect locali 1.37 1.14 1.7 1.31

# --- met1: BIN from MN1's source to MP3's source (inside the cell: an OBS-free pin shape of BIN) ---
ul::con viali 0.19 0.44
ul::con viali 1.98 1.90
ul::rect metal1 0.16 0.38 2.18 0.67
ul::rect metal1 1.95 0.38 2.18 2.13

# --- pins, each over at least one hd track crossing (x = 0.23 + 0.46 k, y = 0.17 + 0.34 j) ---
ul::pin X 0.19 0.82 0.44 1.27
ul::pin Y 1.37 1.14 1.7 1.31
ul::pin BIN 0.19 0.28 0.36 0.61
ul::pin D 1.03 0.28 1.2 2.44
ul::pin BOUT 2.52 0.28 2.69 2.15
