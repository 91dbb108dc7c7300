namespace eval ul {
    variable height 2.72
    variable site 0.46
    variable hvtp_cuts {}
    variable width 0
    # magic 8.3.629's `property` keeps a MASKHINTS_ value for `gds write` but saves it empty, so
    # cells/scripts/layout.tcl writes these lines into the .mag itself
    variable hints
    array set hints {}
}

# um to magic units, on the 5 nm grid
proc ul::u {value} {
    set units [expr {$value * 200.0}]
    set rounded [expr {round($units)}]
    if {abs($units - $rounded) > 1e-6} {
        error "ulvane template: $value um is off the 5 nm grid"
    }
    return $rounded
}

proc ul::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "ulvane template: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values [ul::u $x1] [ul::u $y1] [ul::u $x2] [ul::u $y2]
    paint $layer
}

# 0.17 um contact, lower left at x y: ndiffc pdiffc polycont viali
proc ul::con {type x y} {
    ul::rect $type $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# sizes with a model (library reference, Template, Devices); returns the error text, or ""
proc ul::model_error {model w l} {
    foreach {name value} [list W $w L $l] {
        if {![string is double -strict $value] || $value <= 0} {
            return "$name = '$value' is not a size in um"
        }
        if {[catch {ul::u $value}]} {
            return "$name = $value um is off the 5 nm grid"
        }
    }
    set eps 1e-9
    switch -- $model {
        special_nfet_01v8 {
            if {$w < 0.36 - $eps || $w > 0.42 + $eps || $l < 0.15 - $eps || $l > 0.18 + $eps} {
                return "special_nfet_01v8 W $w / L $l has no model: it covers W 0.36 .. 0.42 and L 0.15 .. 0.18 um"
            }
            if {$w > 0.42 - $eps} {
                return "special_nfet_01v8 W $w: Magic extracts W 0.42 and over as nfet_01v8; draw that"
            }
            # the kit's ngspice setting (ngbehavior hsa) finds no model at the bin's edge, L 0.18
            if {$l > 0.175 + $eps} {
                return "special_nfet_01v8 L $l: under the kit's ngspice setting (hsa) L 0.18 finds no model; draw at most 0.175"
            }
        }
        nfet_01v8 {
            if {$w < 0.42 - $eps} {
                return "nfet_01v8 W $w: below 0.42 um Magic extracts special_nfet_01v8; name that model"
            }
            if {$l < 0.15 - $eps} { return "nfet_01v8 L $l is below 0.15 um" }
        }
        pfet_01v8 {
            if {$w < 0.42 - $eps} { return "pfet_01v8 W $w is below 0.42 um" }
            if {$l < 0.15 - $eps} { return "pfet_01v8 L $l is below 0.15 um" }
        }
        pfet_01v8_hvt {
            if {$w < 0.42 - $eps} {
                return "pfet_01v8_hvt W $w: below 0.42 um Magic extracts special_pfet_01v8_hvt, which has no model"
            }
            if {$l < 0.15 - $eps} { return "pfet_01v8_hvt L $l is below 0.15 um" }
            if {abs($l - 0.5) < $eps} {
                return "pfet_01v8_hvt L 0.5 has no usable model: ngspice stops at ss (BSIM4 parameter check)"
            }
        }
        default {
            return "model '$model' is not one the template draws (nfet_01v8 special_nfet_01v8 pfet_01v8 pfet_01v8_hvt)"
        }
    }
    return ""
}

proc ul::check_device {model w l} {
    set problem [ul::model_error $model $w $l]
    if {$problem ne ""} {
        error "ulvane template: refused: $problem"
    }
}

# paint type of a model
proc ul::fet_type {model} {
    switch -- $model {
        nfet_01v8 - special_nfet_01v8 { return scnfet }
        pfet_01v8 { return scpfet }
        pfet_01v8_hvt { return scpfethvt }
    }
    error "ulvane template: no device type for model '$model'"
}

# model w l of a device in cells.toml
proc ul::device {name} {
    global cell_devices
    foreach d $cell_devices {
        if {[lindex $d 0] eq $name} {
            return [lrange $d 1 3]
        }
    }
    error "ulvane template: device $name is not in cells.toml for this cell"
}

# a channel, lower left at x y, L across and W up; returns its upper right
proc ul::fet {name x y} {
    variable drawn
    lassign [ul::device $name] model w l
    ul::check_device $model $w $l
    ul::rect [ul::fet_type $model] $x $y [expr {$x + $l}] [expr {$y + $w}]
    lappend drawn $name
    return [list [expr {$x + $l}] [expr {$y + $w}]]
}

# rails, nwell, bounding box and lef properties; implants wait for ul::finish
proc ul::frame {} {
    global cell_sites
    variable width
    variable height
    variable site
    variable drawn
    set drawn {}
    if {![string is integer -strict $cell_sites] || $cell_sites < 1} {
        error "ulvane template: cell_sites '$cell_sites' is not a whole number of sites"
    }
    set width [expr {round($cell_sites * $site * 1000) / 1000.0}]
    set w $width
    # nwell at the kit's extents, over the abutment edges as the kit's cells draw it
    ul::rect nwell -0.19 1.305 [expr {$w + 0.19}] 2.91
    # li1 rails and met1 rails, joined by mcon on the 0.46 um pitch (x = 0.145 + 0.46 k)
    ul::rect locali 0 -0.085 $w 0.085
    ul::rect locali 0 2.635 $w 2.805
    ul::rect metal1 0 -0.24 $w 0.24
    ul::rect metal1 0 2.48 $w 2.96
    for {set k 0} {$k < $cell_sites} {incr k} {
        set x [expr {0.145 + $k * $site}]
        ul::con viali $x -0.085
        ul::con viali $x 2.635
    }
    # a pwell mark under VGND's first mcon carries the VNB label, as the kit's cells do
    ul::rect pwell 0.145 -0.085 0.315 0.085
    property FIXED_BBOX "0 0 [ul::u $w] [ul::u $height]"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"
}

# hvtp cut from y 1.25 up to y_top around a standard-Vt pFET (library reference, Template, Layers)
proc ul::hvtp_cut {x1 x2 y_top} {
    variable hvtp_cuts
    lappend hvtp_cuts [list $x1 $x2 $y_top]
}

# npc across the whole width, as the kit draws it: npc stopping short of the side would sit under
# 0.27 um (npc.2) from a neighbour's band
proc ul::npc_band {y1 y2} {
    variable width
    variable hints
    set hints(NPC) "0 [ul::u $y1] [ul::u $width] [ul::u $y2]"
}

# hd track crossings whose 0.17 um mcon fits inside li1 x1 y1 x2 y2, as {x y} in um. The kit's li1 enclosure
# of mcon is 0. Rows y 0.17 and 2.55 are left out: a contact there would put its met1 pad on a rail.
proc ul::pin_sites {x1 y1 x2 y2} {
    foreach value [list $x1 $y1 $x2 $y2] {
        if {![string is double -strict $value]} {
            error "ulvane template: '$value' is not a coordinate in um"
        }
    }
    set left [ul::u $x1]
    set bottom [ul::u $y1]
    set right [ul::u $x2]
    set top [ul::u $y2]
    # 5 nm units: x = 46 + 92 k, y = 34 + 68 j, half a contact 17
    set k_first [expr {max(0, int(ceil(($left + 17 - 46) / 92.0)))}]
    set k_last [expr {int(floor(($right - 17 - 46) / 92.0))}]
    set j_first [expr {max(1, int(ceil(($bottom + 17 - 34) / 68.0)))}]
    set j_last [expr {min(6, int(floor(($top - 17 - 34) / 68.0)))}]
    set sites {}
    for {set k $k_first} {$k <= $k_last} {incr k} {
        for {set j $j_first} {$j <= $j_last} {incr j} {
            lappend sites [list [format %.2f [expr {0.23 + 0.46 * $k}]] [format %.2f [expr {0.17 + 0.34 * $j}]]]
        }
    }
    return $sites
}

# signal pin on li1, numbered by its place in cell_ports: draws the pad and labels it; returns its contact sites
proc ul::pin {name x1 y1 x2 y2} {
    global cell_ports
    set index [lsearch -exact $cell_ports $name]
    if {$index < 0} {
        error "ulvane template: pin $name is not a port of this cell (cells.toml: $cell_ports)"
    }
    set sites [ul::pin_sites $x1 $y1 $x2 $y2]
    if {$sites eq ""} {
        error "ulvane template: pin $name: li1 $x1 $y1 $x2 $y2 holds no 0.17 um mcon centred on an hd track\
crossing (x = 0.23 + 0.46 k, y = 0.17 + 0.34 j, j 1 to 6)"
    }
    set first_supply [lsearch -exact $cell_ports VGND]
    ul::rect locali $x1 $y1 $x2 $y2
    label $name c locali
    port make [expr {$index + 1}]
    if {$index < $first_supply} {
        port class input
    } else {
        port class output
    }
    port use signal
    port shape default
    return $sites
}

proc ul::supply {name layer x1 y1 x2 y2 class use} {
    global cell_ports
    set index [lsearch -exact $cell_ports $name]
    box values [ul::u $x1] [ul::u $y1] [ul::u $x2] [ul::u $y2]
    label $name c $layer
    port make [expr {$index + 1}]
    port class $class
    port use $use
    port shape abutment
}

# hvtp band less its cuts; every strip and gap at least 0.38 um (hvtp.1, hvtp.2)
proc ul::hvtp_band {w cuts} {
    variable height
    set band {}
    set x 0.0
    foreach cut [lsort -real -index 0 $cuts] {
        lassign $cut x1 x2 y_top
        if {$x1 - $x < 0.38 - 1e-9 || $x2 - $x1 < 0.38 - 1e-9} {
            error "ulvane template: HVTP cut $x1 .. $x2 leaves a strip or a gap under 0.38 um (hvtp.1, hvtp.2)"
        }
        if {$height - $y_top < 0.38 - 1e-9 || $y_top - 1.25 < 0.38 - 1e-9} {
            error "ulvane template: HVTP cut up to y $y_top leaves a strip or a gap under 0.38 um (hvtp.1, hvtp.2)"
        }
        lappend band [ul::u $x] [ul::u 1.25] [ul::u $x1] [ul::u $height]
        lappend band [ul::u $x1] [ul::u $y_top] [ul::u $x2] [ul::u $height]
        set x $x2
    }
    if {$w - $x < 0.38 - 1e-9} {
        error "ulvane template: HVTP at the cell's right edge is under 0.38 um wide (hvtp.1)"
    }
    lappend band [ul::u $x] [ul::u 1.25] [ul::u $w] [ul::u $height]
    return [join $band " "]
}

# supplies, implants, every device drawn
proc ul::finish {} {
    global cell_devices cell_name
    variable width
    variable hvtp_cuts
    variable drawn
    set w $width
    ul::supply VGND metal1 0 -0.24 $w 0.24 bidirectional ground
    ul::supply VPWR metal1 0 2.48 $w 2.96 bidirectional power
    ul::supply VNB pwell 0.145 -0.085 0.315 0.085 bidirectional ground
    ul::supply VPB nwell 0.145 2.635 0.315 2.805 bidirectional power
    variable hints
    # implants at the kit's heights
    set hints(NSDM) "0 [ul::u -0.19] [ul::u $w] [ul::u 1.015]"
    set hints(PSDM) "0 [ul::u 1.355] [ul::u $w] [ul::u 2.91]"
    set hints(HVTP) [ul::hvtp_band $w $hvtp_cuts]
    foreach d $cell_devices {
        if {[lsearch -exact $drawn [lindex $d 0]] < 0} {
            error "ulvane template: device [lindex $d 0] of cells.toml is not drawn in $cell_name"
        }
    }
}
