# LATCH AND TAIL SIZES (um)
set latch_nmos_w 1.5
set latch_nmos_l 1.0
set latch_pmos_w 2.0
set latch_pmos_l 1.0
set tail_nmos_w 1.2
set tail_nmos_l 0.15
set tail_pmos_w 2.4
set tail_pmos_l 0.2

# OUTPUT
set out_dir build/layout
file mkdir $out_dir

# SLICE FLOORPLAN
set pitch 12.52                        ;# column pitch: two MIM columns and the storage-node channel
set band 5.14                          ;# two cells, one MIM row
set bands 8
set mid [expr {$pitch / 2.0}]
set bl_x 4.98
set blb_x [expr {$pitch - $bl_x}]

drc off
units internal
cellname rename (UNNAMED) column_slice
load column_slice

# DRAWING HELPERS
# Every shape goes through one placement: a shift, and a half turn for the
# odd cell of a band. Boxes are set in internal units, which keeps the log short.
box 0um 0um 1um 1um
set scale [lindex [box values] 2]
set origin_x 0.0
set origin_y 0.0
set turned 0

proc place {x y turn} {
    global origin_x origin_y turned
    set origin_x $x
    set origin_y $y
    set turned $turn
}

proc corners {x1 y1 x2 y2} {
    global origin_x origin_y turned scale
    set sign [expr {$turned ? -1 : 1}]
    set xs [lmap x [list $x1 $x2] {expr {round(($origin_x + $sign * $x) * $scale)}}]
    set ys [lmap y [list $y1 $y2] {expr {round(($origin_y + $sign * $y) * $scale)}}]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc rect {layer x1 y1 x2 y2} {
    box values {*}[corners $x1 $y1 $x2 $y2]
    paint $layer
}

proc clear {layer x1 y1 x2 y2} {
    box values {*}[corners $x1 $y1 $x2 $y2]
    erase $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values {*}[corners $x1 $y1 $x2 $y2]
    label $name c $layer
    port make
}

# rectangle by its centre and half sizes
proc pad {layer x y dx dy} {
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Pads that take the extra surround across (x) or along (y) the strip.
proc mcon_at {x y {dir x}} {
    if {$dir eq "x"} {
        pad m1 $x $y 0.145 0.115
    } else {
        pad m1 $x $y 0.115 0.145
    }
    pad li $x $y 0.085 0.085
    pad mcon $x $y 0.085 0.085
}

proc via1_at {x y {dir x}} {
    lassign [expr {$dir eq "x" ? {0.16 0.13} : {0.13 0.16}}] dx dy
    pad m1 $x $y $dx $dy
    pad m2 $x $y $dx $dy
    pad via1 $x $y 0.13 0.13
}

proc via2_at {x y {dir x}} {
    if {$dir eq "x"} {
        pad m2 $x $y 0.185 0.14
    } else {
        pad m2 $x $y 0.14 0.185
    }
    pad m3 $x $y 0.165 0.165
    pad via2 $x $y 0.14 0.14
}

proc via3_at {x y} {
    pad m3 $x $y 0.19 0.16
    pad m4 $x $y 0.165 0.165
    pad via3 $x $y 0.16 0.16
}

# diffusion contact's mcon and via1 in one spot
proc stack_m2 {x y {dir x}} {
    mcon_at $x $y $dir
    via1_at $x $y $dir
}

# poly contact with its li pad and mcon
proc gate_contact {x y} {
    pad poly $x $y 0.165 0.135
    pad li $x $y 0.085 0.165
    pad pc $x $y 0.085 0.085
    mcon_at $x $y
}

array set device_layers {
    n    {ndiff nfet ndc}
    p    {pdiff pfet pdc}
    plvt {pdiff pfetlvt pdc}
    mvn  {mvndiff mvnfet mvndc}
}

# A diffusion strip along x from x0 with its bottom at y0 and width w, and
# its gates of the listed lengths. Returns the contact centres, followed by
# the left edge of each gate. Poly gets its end caps only.
proc strip {kind x0 y0 w lengths} {
    global device_layers
    lassign $device_layers($kind) diff fet cont
    set contacts {}
    set gates {}
    set x [expr {$x0 + 0.145}]
    lappend contacts $x
    foreach length $lengths {
        set gate [expr {$x + 0.14}]
        lappend gates $gate
        set x [expr {$gate + $length + 0.14}]
        lappend contacts $x
    }
    set x1 [expr {$x + 0.145}]
    set y1 [expr {$y0 + $w}]
    rect $diff $x0 $y0 $x1 $y1
    foreach gate $gates length $lengths {
        rect $fet $gate $y0 [expr {$gate + $length}] $y1
        rect poly $gate [expr {$y0 - 0.13}] [expr {$gate + $length}] [expr {$y1 + 0.13}]
    }
    foreach contact $contacts {
        rect li [expr {$contact - 0.085}] [expr {$y0 - 0.02}] [expr {$contact + 0.085}] [expr {$y1 + 0.02}]
        rect $cont [expr {$contact - 0.085}] [expr {$y0 + 0.06}] [expr {$contact + 0.085}] [expr {$y1 - 0.06}]
    }
    return [list $contacts $gates]
}

# strip placed by the centre of its contact number index
proc strip_at {kind centre index y0 w lengths} {
    set offset 0.145
    for {set i 0} {$i < $index} {incr i} {
        set offset [expr {$offset + 0.28 + [lindex $lengths $i]}]
    }
    return [strip $kind [expr {$centre - $offset}] $y0 $w $lengths]
}

# a tap row from x1 to x2, contacted about every micron, with its first metal strip
proc tap_row {kind x1 x2 y0} {
    lassign [expr {$kind eq "p" ? {psd psc} : {nsd nsc}}] diff cont
    set y [expr {$y0 + 0.205}]
    rect $diff $x1 $y0 $x2 [expr {$y0 + 0.41}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y - 0.145}] [expr {$x2 - 0.05}] [expr {$y + 0.145}]
    set count [expr {int($x2 - $x1 - 0.41) + 1}]
    set step [expr {($x2 - $x1 - 0.41) / ($count - 1)}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x1 + 0.205 + $i * $step}]
        pad $cont $x $y 0.085 0.085
        pad mcon $x $y 0.085 0.085
    }
    return $y
}

# ARRAY CELL
# Drawn for the even row in band coordinates. The odd row's cell is the same
# drawing turned by half a turn about the band centre, so it sits on the right
# MIM and on BLB and both lines see the same surroundings.
proc cell {row} {
    global pitch

    # storage capacitor, top plate on the storage node
    rect mimcap 0.42 0.42 4.72 4.72
    rect m4 0.615 0.615 4.525 4.525
    rect mimcc 0.62 0.62 4.52 4.52

    # wordline
    rect m1 0 0.35 $pitch 0.65
    pin wl$row m1 0 0.35 0.3 0.65

    # access device, drain on the bitline and source on the storage node
    strip mvn 4.835 1.30 0.42 {1.0}
    rect poly 5.12 0.335 6.12 1.30
    gate_contact 5.62 0.50
    stack_m2 4.98 1.51
    stack_m2 6.26 1.51

    # Storage node up to the top plate. The island of third metal keeps 1.34 um
    # from every MIM, which is why the channel between the MIM columns is there.
    clear m3 5.66 0.79 6.86 2.23
    rect m3 6.06 1.19 6.46 1.83
    via2_at 6.26 1.51
    via3_at 6.26 1.51
    rect m4 4.50 1.26 6.43 1.76
}

proc array_band {y0 index} {
    global pitch band mid
    place 0 $y0 0
    cell [expr {2 * $index}]
    place $pitch [expr {$y0 + $band}] 1
    cell [expr {2 * $index + 1}]
    place 0 0 0

    # substrate tap at the band centre, up to the plate
    set y [expr {$y0 + $band / 2.0}]
    pad mvpsd $mid $y 0.205 0.205
    pad li $mid $y 0.085 0.165
    pad mvpsc $mid $y 0.085 0.085
    stack_m2 $mid $y
    via2_at $mid $y
}

proc draw_array {y0} {
    global pitch band bands
    set top [expr {$y0 + $bands * $band}]

    # plate of every MIM, on vss
    rect m3 0 $y0 $pitch $top
    for {set i 0} {$i < $bands} {incr i} {
        array_band [expr {$y0 + $i * $band}] $i
    }
    return $top
}

# LATCH PAIR
# Cross-quad with end dummies. The lower row is [blb] D [blb] B [tail] A [bl] D [bl]
# and the upper row [bl] D [bl] A [tail] B [blb] D [blb], where A drives bl with its
# gate on blb and B the reverse. Each device has one finger in each row, so both
# centroids fall on the slice centre, and each line carries two dummies and two
# row ends. A dummy has its gate and both sides on its own line, which leaves it
# out of LVS. The lower row's lines cross over to the far bitline, below the row
# for blb and in the gap between the rows for bl, in runs of equal length; the
# upper row's gate contacts take two levels for the same reason, with bl on the
# outer one so that each line has one outer run.
proc latch_pair {kind y0 w length} {
    global bl_x blb_x mid
    set finger [expr {$w / 2.0}]
    set lengths [list $length $length $length $length]
    set low2 [expr {$y0 + 0.15}]
    set low1 [expr {$low2 + 0.45}]
    set r2 [expr {$low1 + 0.33}]
    set r1 [expr {$r2 + $finger + 0.6}]
    set high1 [expr {$r1 + $finger + 0.33}]
    set high2 [expr {$high1 + 0.45}]
    set c2 [expr {$r2 + $finger / 2.0}]
    set c1 [expr {$r1 + $finger / 2.0}]
    set gap [expr {$r2 + $finger + 0.3}]

    lassign [strip_at $kind $mid 2 $r2 $finger $lengths] contacts gates
    strip_at $kind $mid 2 $r1 $finger $lengths
    lassign $contacts x0 x1 x2 x3 x4
    set centres [lmap g $gates {expr {$g + $length / 2.0}}]
    lassign $gates g0 g1 g2 g3
    lassign $centres d0 d1 d2 d3

    # lower row gates: left dummy to blb, B to bl, A to blb, right dummy to bl
    foreach g $gates d $centres {
        rect poly $g [expr {$low1 - 0.135}] [expr {$g + $length}] $r2
        gate_contact $d $low1
    }
    rect m1 [expr {$x0 - 0.13}] [expr {$low1 - 0.13}] [expr {$d0 + 0.145}] [expr {$low1 + 0.13}]
    rect m1 [expr {$bl_x - 0.16}] [expr {$low1 - 0.13}] [expr {$d1 + 0.145}] [expr {$low1 + 0.13}]
    via1_at $bl_x $low1
    rect m1 [expr {$d2 - 0.145}] [expr {$low1 - 0.13}] [expr {$blb_x + 0.16}] [expr {$low1 + 0.13}]
    via1_at $blb_x $low1
    rect m1 [expr {$d3 - 0.145}] [expr {$low1 - 0.13}] [expr {$x4 + 0.13}] [expr {$low1 + 0.13}]
    rect m1 [expr {$x4 - 0.13}] $low1 [expr {$x4 + 0.13}] $c2

    # upper row gates: A and the right dummy to blb on the first level, B and the left dummy to bl on the second
    foreach g [list $g1 $g3] {
        rect poly $g [expr {$r1 + $finger}] [expr {$g + $length}] [expr {$high1 + 0.135}]
    }
    gate_contact $d1 $high1
    gate_contact $d3 $high1
    rect m1 [expr {$d1 - 0.145}] [expr {$high1 - 0.13}] [expr {$d3 + 0.145}] [expr {$high1 + 0.13}]
    via1_at $blb_x $high1
    foreach g [list $g0 $g2] {
        rect poly $g [expr {$r1 + $finger}] [expr {$g + $length}] [expr {$high2 + 0.135}]
    }
    gate_contact $d0 $high2
    gate_contact $d2 $high2
    rect m1 [expr {$d0 - 0.145}] [expr {$high2 - 0.13}] [expr {$d2 + 0.145}] [expr {$high2 + 0.13}]
    via1_at $bl_x $high2

    # upper row drains straight up to their lines
    foreach x $contacts {
        mcon_at $x $c1
        mcon_at $x $c2
    }
    rect m1 [expr {min($x0, $bl_x) - 0.145}] [expr {$c1 - 0.115}] [expr {max($x1, $bl_x) + 0.145}] [expr {$c1 + 0.115}]
    via1_at $bl_x $c1
    rect m1 [expr {min($x3, $blb_x) - 0.145}] [expr {$c1 - 0.115}] [expr {max($x4, $blb_x) + 0.145}] [expr {$c1 + 0.115}]
    via1_at $blb_x $c1

    # lower row: blb under the row, bl through the gap
    rect m1 [expr {$x0 - 0.145}] [expr {$c2 - 0.115}] [expr {$x1 + 0.145}] [expr {$c2 + 0.115}]
    rect m1 [expr {$x0 - 0.13}] [expr {$low2 - 0.13}] [expr {$x0 + 0.13}] $c2
    rect m1 [expr {$x0 - 0.13}] [expr {$low2 - 0.13}] [expr {$blb_x + 0.16}] [expr {$low2 + 0.13}]
    via1_at $blb_x $low2
    rect m1 [expr {$x3 - 0.145}] [expr {$c2 - 0.115}] [expr {$x4 + 0.145}] [expr {$c2 + 0.115}]
    rect m1 [expr {$x4 - 0.13}] $c2 [expr {$x4 + 0.13}] [expr {$gap + 0.13}]
    rect m1 [expr {$bl_x - 0.16}] [expr {$gap - 0.13}] [expr {$x4 + 0.13}] [expr {$gap + 0.13}]
    via1_at $bl_x $gap

    # tail in the middle of both rows
    via1_at $x2 $c1 y
    via1_at $x2 $c2 y
    rect m2 [expr {$x2 - 0.13}] $c2 [expr {$x2 + 0.13}] $c1

    return [list [expr {$high2 + 0.165}] $c2 $c1]
}

# RAIL AND BUS DROPS
set vss_x 0.9                          ;# vss from the plate down to the lowest tap row
set san_x 1.7
set sapb_x 1.7
set eq_x 2.5
set vblp_left_x 3.3
set vblp_right_x [expr {$pitch - $vblp_left_x}]
set vdd_x 11.6

# vertical second metal of a drop column, as wide as its via pads
proc drop {x y1 y2} {
    rect m2 [expr {$x - 0.185}] [expr {min($y1, $y2)}] [expr {$x + 0.185}] [expr {max($y1, $y2)}]
}

proc bus {name y} {
    global pitch
    rect m3 0 [expr {$y - 0.2}] $pitch [expr {$y + 0.2}]
    pin $name m3 0 [expr {$y - 0.2}] 0.3 [expr {$y + 0.2}]
}

# eqi or eqb poly bar with its contact at the drop column
proc gate_bar {x1 x2 y drop_x} {
    rect poly [expr {min($x1, $drop_x - 0.165)}] [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    gate_contact $drop_x $y
    via1_at $drop_x $y
    via2_at $drop_x $y
}

# EQUALIZE ROW
# Pass devices from bl to vblp, bl to blb and blb to vblp, gates down to the
# bar below. Returns the contact row's height and the span of the gates.
proc equalize_row {kind y0 length wide narrow} {
    global bl_x blb_x mid vblp_left_x vblp_right_x
    set y [expr {$y0 + $narrow / 2.0}]
    lassign [strip_at $kind $bl_x 1 $y0 $narrow [list $length]] left left_gate
    lassign [strip_at $kind $blb_x 0 $y0 $narrow [list $length]] right right_gate
    lassign [strip_at $kind [expr {$mid - 0.14 - $length / 2.0}] 0 $y0 $wide [list $length]] middle middle_gate
    foreach g [concat $left_gate $middle_gate $right_gate] {
        rect poly $g [expr {$y0 - 0.28}] [expr {$g + $length}] $y0
    }

    # bl and blb
    stack_m2 $bl_x $y
    stack_m2 $blb_x $y
    mcon_at [lindex $middle 0] $y y
    mcon_at [lindex $middle 1] $y y
    rect m1 [expr {$bl_x - 0.16}] [expr {$y - 0.115}] [expr {[lindex $middle 0] + 0.115}] [expr {$y + 0.115}]
    rect m1 [expr {[lindex $middle 1] - 0.115}] [expr {$y - 0.115}] [expr {$blb_x + 0.16}] [expr {$y + 0.115}]

    # vblp out to the drop columns
    set vleft [lindex $left 0]
    set vright [lindex $right 1]
    mcon_at $vleft $y y
    mcon_at $vright $y y
    rect m1 [expr {$vblp_left_x - 0.16}] [expr {$y - 0.115}] $vleft [expr {$y + 0.115}]
    rect m1 $vright [expr {$y - 0.115}] [expr {$vblp_right_x + 0.16}] [expr {$y + 0.115}]
    via1_at $vblp_left_x $y
    via1_at $vblp_right_x $y
    return [list $y [lindex $left_gate 0] [expr {[lindex $right_gate 0] + $length}]]
}

# TAIL ROW
# Tail equalize: vblp to ntail, ntail to ptail, ptail to vblp, gates up to the
# eqi bar. The ptail contact sits under the slice centre, where ptail leaves
# downwards for the PMOS half.
proc tail_row {top} {
    global mid vblp_left_x vblp_right_x
    set narrow 0.42
    set y [expr {$top - $narrow / 2.0}]
    set short [expr {$top - $narrow}]
    lassign [strip_at n $mid 1 [expr {$top - 0.84}] 0.84 {0.15}] link link_gate
    set ntail [lindex $link 0]
    lassign [strip_at n [expr {$ntail - 0.56}] 1 $short $narrow {0.15}] left left_gate
    lassign [strip_at n [expr {$mid + 0.56}] 0 $short $narrow {0.15}] right right_gate
    foreach g [concat $left_gate $link_gate $right_gate] {
        rect poly $g $top [expr {$g + 0.15}] [expr {$top + 0.28}]
    }

    # ntail and ptail joined in li across the strip gaps
    set liy [expr {$top - 0.30}]
    rect li [expr {[lindex $left 1] - 0.085}] $liy [expr {$ntail + 0.085}] [expr {$liy + 0.18}]
    rect li [expr {$mid - 0.085}] $liy [expr {[lindex $right 0] + 0.085}] [expr {$liy + 0.18}]
    mcon_at $ntail $y y
    stack_m2 $mid $y y

    # vblp out to the drop columns
    set vleft [lindex $left 0]
    set vright [lindex $right 1]
    mcon_at $vleft $y y
    mcon_at $vright $y y
    rect m1 [expr {$vblp_left_x - 0.16}] [expr {$y - 0.115}] $vleft [expr {$y + 0.115}]
    rect m1 $vright [expr {$y - 0.115}] [expr {$vblp_right_x + 0.16}] [expr {$y + 0.115}]
    via1_at $vblp_left_x $y
    via1_at $vblp_right_x $y
    return [list $y [lindex $left_gate 0] [expr {[lindex $right_gate 0] + 0.15}] $ntail [lindex $left 1] $short]
}

# NMOS TAIL
# Below the tail row's left device, ntail shared through li; gate to san.
proc nmos_tail {top link_x ntail_top} {
    global tail_nmos_w tail_nmos_l san_x vss_x pitch
    set bottom [expr {$top - $tail_nmos_w}]
    set y [expr {$bottom + $tail_nmos_w / 2.0}]
    lassign [strip_at n $link_x 1 $bottom $tail_nmos_w [list $tail_nmos_l]] contacts gates
    set gate [lindex $gates 0]
    set gy [expr {$bottom - 0.40}]
    rect li [expr {$link_x - 0.085}] $top [expr {$link_x + 0.085}] $ntail_top
    rect poly $gate [expr {$gy - 0.135}] [expr {$gate + $tail_nmos_l}] $bottom
    gate_contact [expr {$gate + $tail_nmos_l / 2.0}] $gy
    rect m1 [expr {$san_x - 0.16}] [expr {$gy - 0.13}] [expr {$pitch - $san_x + 0.16}] [expr {$gy + 0.13}]
    via1_at $san_x $gy

    # source to vss
    set source [lindex $contacts 0]
    mcon_at $source $y y
    rect m1 [expr {$vss_x - 0.16}] [expr {$y - 0.115}] [expr {$pitch - $vss_x + 0.16}] [expr {$y + 0.115}]
    via1_at $vss_x $y
    return [list $gy $y]
}

# PMOS TAIL
# ptail under the slice centre, vdd taken out above the device so that a short
# device still has room for both, gate to sapb below.
proc pmos_tail {bottom} {
    global tail_pmos_w tail_pmos_l mid sapb_x vdd_x pitch
    set y [expr {$bottom + $tail_pmos_w / 2.0}]
    lassign [strip_at p $mid 0 $bottom $tail_pmos_w [list $tail_pmos_l]] contacts gates
    set gate [lindex $gates 0]
    set gy [expr {$bottom - 0.40}]
    rect poly $gate [expr {$gy - 0.135}] [expr {$gate + $tail_pmos_l}] $bottom
    gate_contact [expr {$gate + $tail_pmos_l / 2.0}] $gy
    rect m1 [expr {$sapb_x - 0.16}] [expr {$gy - 0.13}] [expr {$pitch - $sapb_x + 0.16}] [expr {$gy + 0.13}]
    via1_at $sapb_x $gy
    via2_at $sapb_x $gy

    set top [expr {$bottom + $tail_pmos_w}]
    set high [expr {$top + 0.25}]
    stack_m2 $mid $y y
    set source [lindex $contacts 1]
    rect li [expr {$source - 0.085}] $top [expr {$source + 0.085}] [expr {$high + 0.085}]
    mcon_at $source $high
    rect m1 [expr {$pitch - $vdd_x - 0.16}] [expr {$high - 0.115}] [expr {$vdd_x + 0.16}] [expr {$high + 0.115}]
    via1_at $vdd_x $high
    return [list $gy $high [expr {$high + 0.115}]]
}

# COLUMN SWITCH
# bl to dl and blb to dlb on csl, with the three pins at the bottom edge.
proc column_switch {y0} {
    global bl_x blb_x mid
    set w 1.5
    set bar [expr {$y0 + 0.6}]
    set bottom [expr {$bar + 0.28}]
    set low [expr {$bottom + 0.25}]
    set high [expr {$bottom + $w - 0.25}]
    lassign [strip_at n $bl_x 1 $bottom $w {0.15}] left left_gate
    lassign [strip_at n $blb_x 0 $bottom $w {0.15}] right right_gate
    set g1 [lindex $left_gate 0]
    set g2 [lindex $right_gate 0]
    rect poly $g1 [expr {$bar - 0.165}] [expr {$g2 + 0.15}] [expr {$bar + 0.165}]
    rect poly $g1 [expr {$bar - 0.165}] [expr {$g1 + 0.15}] $bottom
    rect poly $g2 [expr {$bar - 0.165}] [expr {$g2 + 0.15}] $bottom
    gate_contact $mid $bar
    via1_at $mid $bar
    rect m2 [expr {$mid - 0.13}] $y0 [expr {$mid + 0.13}] $bar
    pin csl m2 [expr {$mid - 0.13}] $y0 [expr {$mid + 0.13}] [expr {$y0 + 0.3}]

    stack_m2 $bl_x $high
    stack_m2 $blb_x $high
    set dl_x [expr {$bl_x - 1.18}]
    set dlb_x [expr {$blb_x + 1.18}]
    foreach {contact pin_x name} [list [lindex $left 0] $dl_x dl [lindex $right 1] $dlb_x dlb] {
        mcon_at $contact $low y
        rect m1 [expr {min($contact, $pin_x) - 0.16}] [expr {$low - 0.115}] [expr {max($contact, $pin_x) + 0.16}] [expr {$low + 0.115}]
        via1_at $pin_x $low
        rect m2 [expr {$pin_x - 0.13}] $y0 [expr {$pin_x + 0.13}] $low
        pin $name m2 [expr {$pin_x - 0.13}] $y0 [expr {$pin_x + 0.13}] [expr {$y0 + 0.3}]
    }
    return [list [expr {$bottom + $w}] $high]
}

# SLICE
# Built upwards from the column switch at the bottom edge: a tap row, the
# n-well with the PMOS half, a tap row, the NMOS equalize and tails, the NMOS
# half of the latch under the plate, and the array.
set margin 0.3
lassign [column_switch 0] top switch_y
set tap_low [expr {$top + 0.3}]
set tap_low_y [tap_row p $margin [expr {$pitch - $margin}] $tap_low]
via1_at $vss_x $tap_low_y

# n-well and its tap
set well_bottom [expr {$tap_low + 0.41 + 0.13}]
set tap_vdd [expr {$well_bottom + 0.18}]
set vdd_y [tap_row n $margin [expr {$pitch - $margin}] $tap_vdd]
bus vdd $vdd_y
foreach x [list 10.4 $vdd_x] {
    via1_at $x $vdd_y
    via2_at $x $vdd_y
}

# PMOS half of the latch, then its tail and the PMOS equalize
lassign [latch_pair plvt [expr {$tap_vdd + 0.61}] $latch_pmos_w $latch_pmos_l] top ptail_low ptail_high
# The latch's outer runs are blb below and bl above. The tap row's metal lies
# below, so a vdd strip at the same distance goes above to even out the two lines.
set shield_y [expr {$top - 0.165 + 0.13 + 0.28 + 0.15}]
rect m1 0 [expr {$shield_y - 0.15}] $pitch [expr {$shield_y + 0.15}]
via1_at $vdd_x $shield_y
lassign [pmos_tail [expr {$shield_y + 0.15 + 0.14 + 0.13 + 0.40 + 0.005}]] sapb_y ptail_tail top
bus sapb $sapb_y
drop $vdd_x $vdd_y $ptail_tail
set eqb_y [expr {$top + 0.14 + 0.13}]
lassign [equalize_row p [expr {$eqb_y + 0.28}] 0.2 1.0 0.42] peq_y x1 x2
gate_bar $x1 $x2 $eqb_y $eq_x
bus eqb $eqb_y
set well_top [expr {$eqb_y + 0.28 + 1.0 + 0.18}]
rect nwell 0 $well_bottom $pitch $well_top

# tap row between the halves, with the vss bus
set tap_mid [expr {$well_top + 0.13}]
set vss_y [tap_row p $margin [expr {$pitch - $margin}] $tap_mid]
bus vss $vss_y
via1_at $vss_x $vss_y
via2_at $vss_x $vss_y

# NMOS tail, tail equalize, NMOS equalize
set san_gate_y [expr {$tap_mid + 0.41 + 0.35}]
set tail_top [expr {$san_gate_y + 0.40 + $tail_nmos_w}]
set row_top [expr {$tail_top + 0.5 + 0.42}]
lassign [tail_row $row_top] trow_y x1 x2 ntail_x link_x short
lassign [nmos_tail $tail_top $link_x $short] san_gate_y san_y
bus san $san_y
drop $san_x $san_gate_y $san_y
via2_at $san_x $san_y
set eqi_y [expr {$row_top + 0.28}]
lassign [equalize_row n [expr {$eqi_y + 0.28}] 0.15 1.0 0.42] neq_y x3 x4
gate_bar [expr {min($x1, $x3)}] [expr {max($x2, $x4)}] $eqi_y $eq_x
bus eqi $eqi_y
set vblp_y [expr {$eqi_y + 0.28 + 0.6}]
bus vblp $vblp_y
foreach x [list $vblp_left_x $vblp_right_x] {
    drop $x $peq_y $vblp_y
    via2_at $x $vblp_y
}

# NMOS half of the latch between two vss strips, each 0.335 um from its outer run
set nlatch_base [expr {$eqi_y + 0.28 + 1.0 + 0.13 + 0.85}]
set shield_y [expr {$nlatch_base + 0.02 - 0.335 - 0.15}]
rect m1 0 [expr {$shield_y - 0.15}] $pitch [expr {$shield_y + 0.15}]
via1_at $vss_x $shield_y
lassign [latch_pair n $nlatch_base $latch_nmos_w $latch_nmos_l] top ntail_low ntail_high
set shield_y [expr {$top - 0.165 + 0.13 + 0.335 + 0.15}]
rect m1 0 [expr {$shield_y - 0.15}] $pitch [expr {$shield_y + 0.15}]
foreach x [list $vss_x [expr {$pitch - $vss_x}]] {
    via1_at $x $shield_y
    via2_at $x $shield_y
}

# ntail down from the latch to the tail row, ptail on to the PMOS half
via1_at $mid $eqi_y y
rect m2 [expr {$mid - 0.13}] $eqi_y [expr {$mid + 0.13}] $ntail_low
rect m1 [expr {$ntail_x - 0.115}] [expr {$eqi_y - 0.13}] [expr {$mid + 0.13}] [expr {$eqi_y + 0.13}]
rect m1 [expr {$ntail_x - 0.115}] $trow_y [expr {$ntail_x + 0.115}] $eqi_y
rect m2 [expr {$mid - 0.13}] $ptail_low [expr {$mid + 0.13}] $trow_y

# ARRAY
set array_bottom [expr {$shield_y + 0.6}]
set array_top [draw_array $array_bottom]
rect m3 0 $nlatch_base $pitch $array_bottom
via2_at $vss_x [expr {$nlatch_base + 0.3}]
drop $vss_x $tap_low_y [expr {$nlatch_base + 0.3}]
pin vss m3 0 [expr {$array_top - 1.0}] 0.3 $array_top

# bitlines from the top of the array down to the column switch
foreach {name x} [list bl $bl_x blb $blb_x] {
    rect m2 [expr {$x - 0.15}] $switch_y [expr {$x + 0.15}] $array_top
    pin $name m2 [expr {$x - 0.15}] [expr {$array_top - 0.3}] [expr {$x + 0.15}] $array_top
}

# SAVE
box 0 0 0 0
select clear
property FIXED_BBOX "0 0 [expr {round($pitch * $scale)}] [expr {round($array_top * $scale)}]"
cd $out_dir
save column_slice
gds write column_slice.gds
puts "column_slice: [format %.3f $pitch] x [format %.3f $array_top] um"
quit -noprompt
