namespace eval dff {}

proc dff::lo {x} { return [expr {$x - 0.085}] }
proc dff::hi {x} { return [expr {$x + 0.085}] }

# diffusion contacts at x, li1 strap from the n contact to the p contact
proc dff::ncon {x} { ul::con ndiffc [dff::lo $x] 0.335 }
proc dff::pcon {x {y 2.19}} { ul::con pdiffc [dff::lo $x] $y }
proc dff::strap {x} {
    dff::ncon $x
    dff::pcon $x
    ul::rect locali [dff::lo $x] 0.255 [dff::hi $x] 2.44
}

# rail contacts, li1 enclosing the contact sideways and running to the rail
proc dff::vgnd {x} {
    dff::ncon $x
    ul::rect locali [expr {$x - 0.165}] 0 [expr {$x + 0.165}] 0.505
}
proc dff::vpwr {x} {
    dff::pcon $x
    ul::rect locali [expr {$x - 0.165}] 2.19 [expr {$x + 0.165}] 2.72
}

# poly contact centred at x y, with its poly pad
proc dff::pc {x y} {
    ul::rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    ul::con polycont [dff::lo $x] [expr {$y - 0.085}]
}

# full gate column: n gate L 0.175 (5 nm grid: 0.085 left, 0.09 right), p gate L from cells.toml
proc dff::column {x n p {pw 0.35}} {
    ul::fet $n [expr {$x - 0.085}] 0.235
    ul::fet $p [expr {$x - $pw / 2.0}] [expr {2.485 - [lindex [ul::device $p] 1]}]
    ul::rect poly [expr {$x - 0.085}] 0.105 [expr {$x + 0.09}] 1.22
    ul::rect poly [expr {$x - $pw / 2.0}] 1.22 [expr {$x + $pw / 2.0}] 2.615
}

# met1 on a track, with pads at its mcons
proc dff::m1 {y x1 x2} {
    ul::rect metal1 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}]
}
proc dff::via {x y} {
    ul::con viali [dff::lo $x] [expr {$y - 0.085}]
    ul::rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}
proc dff::jog {x y1 y2} {
    ul::rect metal1 [expr {$x - 0.07}] [expr {$y1 - 0.07}] [expr {$x + 0.07}] [expr {$y2 + 0.07}]
}

# diffusion
ul::rect ndiff 0.135 0.235 7.705 0.595
ul::rect pdiff 0.135 2.065 3.105 2.485
ul::rect pdiff 3.375 2.065 7.705 2.485
ul::rect ndiff 7.975 0.235 10.265 0.595
ul::rect pdiff 7.975 2.065 10.265 2.485
ul::rect ndiff 10.535 0.235 11.465 0.595
ul::rect ndiff 11.465 0.235 12.265 0.655
ul::rect pdiff 10.535 2.065 11.565 2.485
ul::rect pdiff 11.315 1.485 12.285 2.485

# full gate columns
dff::column 1.96 MN4 MP4
dff::column 2.64 MN5 MP5
dff::column 3.84 MN3 MP3
dff::column 4.52 MN2 MP2
dff::column 6.56 MN10 MP10
dff::column 7.24 MN11 MP11
dff::column 8.44 MN8 MP8
dff::column 9.12 MN9 MP9
dff::column 9.80 MCN MCP
dff::column 11.00 MN13 MP13
dff::column 11.80 MN14 MP14 0.3
# MN14/MP14's contact pad reaches the 0.3 um pFET gate without a notch
ul::rect poly 11.635 1.0 11.965 1.22

# split columns: MN1/MP1 and MN6/MP6
# each transmission gate's nFET and pFET halves take opposite clocks: CLK joins MP1 to MN6 on poly under M's
# li1 strap, and CLKN reaches its met1 tracks from MN1 and MP6 separately
ul::fet MN1 0.515 0.235
ul::fet MP1 0.425 2.065
ul::fet MN6 1.195 0.235
ul::fet MP6 1.105 2.065
ul::rect poly 0.515 0.105 0.69 1.005
ul::rect poly 0.425 1.215 0.775 2.615
ul::rect poly 0.425 1.215 1.37 1.365
ul::rect poly 1.195 0.105 1.37 1.365
ul::rect poly 1.105 1.575 1.455 2.615

# split columns: MN7/MP7 and MN12/MP12, as above: CLK joins MN7 to MP12 under S's strap
ul::fet MN7 5.115 0.235
ul::fet MP7 5.025 2.065
ul::fet MN12 5.795 0.235
ul::fet MP12 5.705 2.065
ul::rect poly 5.115 0.105 5.29 1.365
ul::rect poly 5.115 1.215 6.055 1.365
ul::rect poly 5.705 1.215 6.055 2.615
ul::rect poly 5.795 0.105 5.97 1.005
ul::rect poly 5.025 1.575 5.375 2.615

# poly contacts: rows y 0.87, 1.19, 1.53 and 1.71 (under a pFET-side li1 column)
foreach {x y} {0.60 0.87  1.28 0.87  1.28 1.71  1.96 0.87  2.64 1.19  3.84 1.53  4.52 1.53
               5.20 0.87  5.20 1.71  5.88 0.87  6.56 1.19  7.24 1.53  8.44 1.71  9.12 1.53
               9.80 0.87  11.00 0.87  11.80 1.0} {
    dff::pc $x $y
}
# NPC over every poly contact, kept 0.25 um off MP14's gate above y 1.395
ul::npc_band 0.685 1.395
set ul::hints(NPC) "$ul::hints(NPC) 0 [ul::u 1.395] [ul::u 11.2] [ul::u 1.875]"

# diffusion contacts
foreach x {0.26 0.94 1.62 4.86 5.54 6.22 10.14 10.66} { dff::strap $x }
foreach x {3.24 7.58 9.46 11.44} { dff::vgnd $x }
foreach x {2.30 4.18 6.90 8.10 9.46 11.44} { dff::vpwr $x }
ul::con pdiffc 11.355 1.80
ul::rect locali 11.275 1.72 11.605 2.19
foreach x {2.98 3.50 7.58 8.78} { dff::pcon $x }
dff::ncon 8.10
# Q: one n contact, three on MP14's 1.0 um drain
dff::ncon 12.14
foreach y {1.535 1.875 2.215} { ul::con pdiffc 12.055 $y }

# li1 in the band
# CLKN halves down or up to their met1 tracks; CLK pads
ul::rect locali 0.515 0.425 0.685 1.035
ul::rect locali 5.795 0.425 5.965 1.035
ul::rect locali 1.195 1.545 1.365 2.295
ul::rect locali 5.115 1.545 5.285 2.295
ul::rect locali 1.195 0.705 1.365 1.035
ul::rect locali 5.115 0.705 5.285 1.035
ul::rect locali 9.615 0.705 9.885 1.035
# MB: MN4/MP4 gate, MP3's drain and the MB strap on row y 0.85
ul::rect locali 1.875 0.705 2.045 1.035
ul::rect locali 1.875 0.765 4.945 0.935
ul::rect locali 3.415 0.765 3.585 2.44
# MF: strap to MP5's drain on row y 1.53
ul::rect locali 1.535 1.445 3.065 1.615
ul::rect locali 2.895 1.445 3.065 2.44
# M pad; RESET_B and SET_B second pads, reaching the x 7.13 and x 9.43 tracks
ul::rect locali 4.435 1.365 4.605 1.695
ul::rect locali 7.045 1.445 7.405 1.615
ul::rect locali 9.035 1.365 9.515 1.695
ul::rect locali 9.345 1.365 9.515 1.955
# S: from its strap to a met1 pad over MN12's column; MN8/MP8 gate
ul::rect locali 5.455 1.785 5.965 1.955
ul::rect locali 8.355 1.545 8.525 1.955
# SF: strap to MP11's drain on row y 1.87
ul::rect locali 6.135 1.785 7.665 1.955
ul::rect locali 7.495 1.785 7.665 2.44
# A: MN10/MP10 gate, MN8's and MP9's drains on row y 1.19; MN13/MP13 gate
ul::rect locali 6.475 1.025 6.645 1.375
ul::rect locali 6.475 1.105 8.865 1.275
ul::rect locali 8.015 0.255 8.185 1.275
ul::rect locali 8.695 1.105 8.865 2.44
ul::rect locali 10.915 0.705 11.085 1.035
# QN: strap to MN14/MP14 gate on row y 1.29; that contact sits low, 0.4 um under MP14's 1.0 um drain
ul::rect locali 10.575 1.205 11.885 1.375
ul::rect locali 11.715 0.835 11.885 1.375

# met1
# CLKN on two tracks over the contact rows, y 0.51 and y 2.21, one for each half of the split columns
dff::m1 0.51 0.60 10.14
dff::m1 2.21 1.28 10.14
foreach x {0.60 5.88 10.14} { dff::via $x 0.51 }
foreach x {1.28 5.20 10.14} { dff::via $x 2.21 }
# CLK on y 0.85
dff::m1 0.85 1.28 9.70
foreach x {1.28 5.20 9.70} { dff::via $x 0.85 }
# M on y 1.53
dff::m1 1.53 0.94 4.52
foreach x {0.94 4.52} { dff::via $x 1.53 }
# RESET_B on y 1.87, then y 1.53
dff::m1 1.87 3.84 5.0
dff::jog 5.0 1.53 1.87
dff::m1 1.53 5.0 7.24
dff::via 3.84 1.87
dff::via 7.24 1.53
# SET_B on y 1.19, then y 1.53 to its pad on the x 9.43 track
dff::m1 1.19 2.64 7.70
dff::jog 7.70 1.19 1.53
dff::m1 1.53 7.70 9.43
dff::via 2.64 1.19
dff::via 9.43 1.53
# S on y 1.87
dff::m1 1.87 5.88 8.44
foreach x {5.88 8.44} { dff::via $x 1.87 }
# A on y 1.19, then y 0.85
dff::m1 1.19 8.10 10.50
dff::jog 10.50 0.85 1.19
dff::m1 0.85 10.50 11.00
dff::via 8.10 1.19
dff::via 11.00 0.85

# pins, each over hd track crossings whose met1 pad keeps clear of other nets
# D and Q straps widened outwards onto the x 0.23 and x 12.19 tracks
ul::pin D 0.145 0.255 0.345 2.44
# CLK runs on li1 under its met1 track from the MCN/MCP pad over the MN8 and MN9 columns
ul::pin CLK 8.425 0.765 9.885 0.935
ul::pin SET_B 2.445 1.105 3.075 1.275
ul::pin RESET_B 3.755 1.365 3.995 1.955
ul::pin Q 12.055 0.255 12.275 2.465
