# --- diffusion A: x 0.15 .. 1.24 ---
ul::rect ndiff 0.15 0.235 1.24 0.655
ul::rect pdiff 0.15 2.065 1.24 2.485
ul::fet MN1 0.41 0.235
ul::fet MN2 0.83 0.235
ul::fet MP1 0.41 2.065
ul::fet MP2 0.83 2.065
# contact columns c0 c1 c2: n1, VPWR, D on the p row; BIN, n1, D on the n row
foreach x {0.19 0.61 1.03} {
    ul::con ndiffc $x 0.36
    ul::con pdiffc $x 2.19
}

# --- diffusion B: MP3 x 2.06 .. 2.73, y 1.50 .. 2.15 (W 0.65), MN3 x 2.48 .. 3.15 ---
# MP3: BIN | Y | BOUT; MN3: BOUT | Y | VPWR, shifted right so that its VPWR contact rises past MP3 to the rail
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
# MP3 is a standard-Vt pfet_01v8 in a cut of the hvtp band. HVTP stays 0.18 um clear of MP3's diffusion; the
# band keeps the kit's extents at both sides and along the top edge (MP3's diffusion ends 0.57 um below it), so
# that a flipped neighbour above abuts.
ul::hvtp_cut 1.88 2.91 2.33

# --- poly ---
# X: MP1/MN1's column and its contact pad to the left, between BIN's pad and n1's wire
ul::rect poly 0.41 0.105 0.56 0.235
ul::rect poly 0.41 0.655 0.56 2.065
ul::rect poly 0.41 2.485 0.56 2.615
ul::rect poly 0.22 0.82 0.41 1.15
ul::con polycont 0.27 0.90
# Y: MP2/MN2's column, a bridge under D and BOUT, MP3's and MN3's columns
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
# VPWR: MP1/MP2's shared source up to the rail; MN3's drain up past MP3 to the rail. The first overlaps its
# contact by 0.08 um sideways (li.5), not below, to stay 0.17 um above n1's crossing.
ul::rect locali 0.53 2.19 0.86 2.72
ul::rect locali 2.94 0.28 3.11 2.72
# n1: MN1/MN2 (c1, n row) up, across above X's pad, and up to MP1 (c0, p row)
ul::rect locali 0.61 0.28 0.78 1.955
ul::rect locali 0.19 1.785 0.78 1.955
ul::rect locali 0.19 1.785 0.36 2.44
# BIN: MP3's source
ul::rect locali 1.985 1.445 2.27 2.15

# --- met1: BIN from MN1's source to MP3's source ---
# contacts on the crossings (0.23, 0.51) and (2.07, 1.53), wire 0.14 um wide on those tracks: it takes D's site
# at y 0.51 and keeps 0.14 um from every other pin's contact pads
ul::con viali 0.145 0.425
ul::con viali 1.985 1.445
ul::rect metal1 0.085 0.395 0.375 0.625
ul::rect metal1 0.375 0.44 2.14 0.58
ul::rect metal1 2.0 0.44 2.14 1.385
ul::rect metal1 1.955 1.385 2.185 1.675

# --- pins, each over on-track contact sites (x = 0.23 + 0.46 k, y = 0.17 + 0.34 j) ---
# D and BOUT run wider than their contacts, onto the x 1.15 and 2.53 tracks
ul::pin BIN 0.145 0.28 0.36 0.61
ul::pin X 0.145 0.78 0.44 1.615
ul::pin Y 1.45 0.765 1.7 1.615
ul::pin D 1.03 0.28 1.235 2.44
ul::pin BOUT 2.445 0.28 2.69 2.15
