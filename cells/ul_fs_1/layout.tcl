namespace eval fs {}

# gate column at x: n gate L 0.15 from the n row, p gate from cells.toml, poly up to the p endcap
proc fs::column {x n p} {
    lassign [ul::device $p] model w l
    ul::fet $n [expr {$x - 0.075}] 0.235
    ul::fet $p [expr {$x - $l / 2.0}] [expr {2.485 - $w}]
    ul::rect poly [expr {$x - 0.075}] 0.105 [expr {$x + 0.075}] 0.785
    ul::rect poly [expr {$x - $l / 2.0}] 0.785 [expr {$x + $l / 2.0}] 2.615
}

# poly contact at x, centre y, with its poly pad; li1 from y1 to y2 (covering the contact)
proc fs::pc {x y y1 y2} {
    ul::rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    ul::con polycont [expr {$x - 0.085}] [expr {$y - 0.085}]
    ul::rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# mcon on li1 at x y, with its met1 pad
proc fs::via {x y} {
    ul::con viali [expr {$x - 0.085}] [expr {$y - 0.085}]
    ul::rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# met1 track at y from x1 to x2
proc fs::m1 {y x1 x2} {
    ul::rect metal1 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}]
}

# rail contacts: li1 from the contact to the rail
proc fs::vgnd {x} {
    ul::con ndiffc [expr {$x - 0.085}] 0.275
    ul::rect locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] 0.525
}
proc fs::vpwr {x} {
    ul::con pdiffc [expr {$x - 0.085}] 2.275
    ul::rect locali [expr {$x - 0.085}] 2.195 [expr {$x + 0.085}] 2.72
}

# the two ends of a node joined on met1 in the rows (n at y 0.495, p at y 2.225); li1 tall across the
# n contact and wide across the p contact, so that it stays low (n) or high (p) and leaves the band to the
# gate pads; the n li1 is only 0.17 um wide so that BINN's strap can pass at x 1.575
proc fs::hop {x1 x2} {
    foreach x [list $x1 $x2] {
        ul::con ndiffc [expr {$x - 0.085}] 0.335
        ul::rect locali [expr {$x - 0.085}] 0.255 [expr {$x + 0.085}] 0.585
        fs::via $x 0.495
        ul::con pdiffc [expr {$x - 0.085}] 2.14
        ul::rect locali [expr {$x - 0.165}] 2.14 [expr {$x + 0.165}] 2.31
        fs::via $x 2.225
    }
    fs::m1 0.495 $x1 $x2
    fs::m1 2.225 $x1 $x2
}

# n contact and p contact at x joined by li1 at xs (xs = x, or pulled off a neighbouring gate pad)
proc fs::strap {x {xs ""}} {
    if {$xs eq ""} { set xs $x }
    ul::con ndiffc [expr {$x - 0.085}] 0.335
    ul::con pdiffc [expr {$x - 0.085}] 2.215
    set left [expr {min($x, $xs) - 0.085}]
    set right [expr {max($x, $xs) + 0.085}]
    ul::rect locali $left 0.255 $right 0.585
    ul::rect locali $left 2.135 $right 2.465
    ul::rect locali [expr {$xs - 0.085}] 0.255 [expr {$xs + 0.085}] 2.465
}

# diffusion: the two inverters, then carry, sum and the D inverter in one strip
# MPB's and MPD's widened pdiff reaches 0.25 um left of the gate, so that each source is 0.25 um long over
# the whole width, and stays 0.08 um off MPY's and MP8's poly
ul::rect ndiff 0.195 0.235 1.425 0.655
ul::rect pdiff 0.195 2.065 1.425 2.485
ul::rect pdiff 0.74 1.485 1.425 2.065
ul::rect ndiff 1.695 0.235 8.605 0.655
ul::rect pdiff 1.695 2.065 8.605 2.485
ul::rect pdiff 1.695 1.835 3.45 2.065
ul::rect pdiff 7.91 1.835 8.605 2.065

# gate columns
fs::column 0.57 MNY MPY
fs::column 1.07 MNB MPB
foreach {x n p} {2.07 MN4 MP4  2.55 MN5 MP5  3.03 MN3 MP3  3.71 MN1 MP1  4.19 MN2 MP2  4.67 MN12 MP12
                 5.15 MN10 MP10  5.63 MN11 MP11  6.11 MN9 MP9  6.79 MN6 MP6  7.27 MN7 MP7  7.74 MN8 MP8
                 8.25 MND MPD} {
    fs::column $x $n $p
}

# diffusion contacts
foreach x {0.81 2.31 4.43 5.39 7.99} {
    fs::vgnd $x
    fs::vpwr $x
}
# YN and BINN pulled out to the strip's ends, BOUT and SN straps between widened gates, D at the edge
fs::strap 0.34 0.23
fs::strap 3.37
fs::strap 6.45
fs::strap 8.48 8.55
# BINN's strap steps right to x 1.575 below y 1.275, clear of BIN's pad on the x 1.15 track
ul::con ndiffc 1.205 0.335
ul::con pdiffc 1.205 2.215
ul::rect locali 1.205 0.255 1.575 0.585
ul::rect locali 1.405 0.255 1.575 1.275
ul::rect locali 1.325 1.105 1.495 2.465
ul::rect locali 1.205 2.135 1.495 2.465
# n2 and p2, n5 and p5
fs::hop 1.84 2.79
fs::hop 4.91 5.87

# gate pads: X on y 0.865, YN on 1.19, BINN on 1.515, BOUT and SN on 1.84
foreach x {2.07 3.71 5.15 6.79} { fs::pc $x 0.93 0.765 1.095 }
foreach x {2.55 5.63 7.27} { fs::pc $x 1.19 1.025 1.355 }
foreach x {3.03 4.67 7.75} { fs::pc $x 1.515 1.35 1.68 }
# MN2/MP2's pad sits 0.08 um high, clear of X's pad on the x 3.91 track
fs::pc 4.19 1.27 1.105 1.435
# YN's mcon at x 4.33 and 5.77 and BINN's at 4.81 sit right of their pads, off X's contact pads
ul::rect locali 4.105 1.105 4.415 1.435
ul::rect locali 5.545 1.025 5.855 1.355
ul::rect locali 4.585 1.35 4.895 1.68
fs::pc 6.11 1.60 1.435 1.925
ul::rect locali 5.825 1.755 6.195 1.925
# MND/MPD's pad sits low, off MPD's 0.65 um drain and 0.04 um off the column, clear of the D strap
fs::pc 8.21 0.975 0.81 1.925
# Y and BIN gate pads; Y's contact sits low, 0.235 um off MPB's widened pdiff
fs::pc 0.57 1.17 1.005 1.365
fs::pc 1.07 1.0 0.835 1.165

# met1: buses and the BOUT and SN runs
fs::m1 0.865 2.07 6.79
foreach x {2.07 3.71 5.15 6.79} { fs::via $x 0.865 }
fs::m1 1.19 0.23 7.27
foreach x {0.23 2.55 4.33 5.77 7.27} { fs::via $x 1.19 }
fs::m1 1.515 1.41 7.75
foreach x {1.41 3.03 4.81 7.75} { fs::via $x 1.515 }
fs::m1 1.84 3.52 5.91
foreach x {3.52 5.91} { fs::via $x 1.84 }
fs::m1 1.84 6.45 8.21
foreach x {6.45 8.21} { fs::via $x 1.84 }

# npc over the poly contacts, kept off MPB's and MPD's gates
ul::npc_band 0.745 1.40
set ul::hints(NPC) "$ul::hints(NPC) [ul::u 1.24] [ul::u 1.40] [ul::u 8.05] [ul::u 1.785]"

# pins, each over hd track crossings whose met1 pad keeps clear of the buses
# X's pads reach the x 3.91 and 5.29 tracks on row 0.85
ul::rect locali 3.625 0.765 3.995 0.935
ul::pin X 5.065 0.765 5.375 0.935
ul::pin Y 0.485 1.365 0.775 1.955
# BIN's pin starts 0.17 um right of Y's pad, so it holds the x 1.15 track only
ul::pin BIN 0.825 0.765 1.235 0.935
# BOUT's pad also holds its mcon right of the strap, clear of MN3/MP3's mcon
ul::pin BOUT 3.285 1.755 3.605 2.465
# D's straps reach rows 0.51 and 2.21 on the x 8.51 track
ul::rect locali 8.375 2.125 8.635 2.465
ul::pin D 8.375 0.255 8.635 0.595
