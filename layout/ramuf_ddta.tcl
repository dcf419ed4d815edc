# ============================================================================
# ramuf_ddta.tcl    DDTA layout from the kit's device generators
# ============================================================================

snap internal
drc off

# shapes
proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum [expr {min($x0, $x1)}]] [format %.3fum [expr {min($y0, $y1)}]] \
        [format %.3fum [expr {max($x0, $x1)}]] [format %.3fum [expr {max($y0, $y1)}]]
    paint $layer
}

proc wire {layer width x0 y0 x1 y1} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

# cut boxes: width, height, upper metal and its margin
array set cut {
    via1 {0.28 0.32 {}     0}
    via2 {0.28 0.37 metal3 0.025}
    via3 {0.32 0.38 metal4 0.005}
}

proc via {type x y} {
    lassign $::cut($type) width height upper margin
    if {$upper ne ""} {
        rect $upper [expr {$x - $width/2 - $margin}] [expr {$y - $height/2 - $margin}] \
            [expr {$x + $width/2 + $margin}] [expr {$y + $height/2 + $margin}]
    }
    rect $type [expr {$x - $width/2}] [expr {$y - $height/2}] [expr {$x + $width/2}] [expr {$y + $height/2}]
}

# Pad metal3 between via2 and via3: a bare landing is under the 0.24 um2 minimum area.
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        if {$level == 3 && $low < 3} {
            rect metal3 [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
        }
        via via$level $x $y
    }
}

proc track {y x0 x1} {
    wire metal3 0.46 $x0 $y $x1 $y
}

proc drop {x y0 y1} {
    wire metal2 0.28 $x $y0 $x $y1
    via via2 $x $y1
}

proc pin {layer name x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.1 0 0 0 c $layer
    port make
}

# The dnwell lies 1.03 beyond the hole and its nwell ring 0.4 beyond the dnwell.
proc deep_well {x0 y0 x1 y1} {
    rect dnwell [expr {$x0 - 1.03}] [expr {$y0 - 1.03}] [expr {$x1 + 1.03}] [expr {$y1 + 1.03}]
    rect nwell  [expr {$x0 - 1.43}] [expr {$y0 - 1.43}] [expr {$x1 + 1.43}] [expr {$y1 + 1.43}]
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    erase nwell
}

# devices
proc place {type name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set scale [cif scale out]
    lassign [box values] x0 y0 x1 y1
    set half_width  [expr {($x1 - $x0) * $scale / 2.0}]
    set half_height [expr {($y1 - $y0) * $scale / 2.0}]
    move to [format %.3fum [expr {$x - $half_width}]] [format %.3fum [expr {$y - $half_height}]]
    select clear
    return [list $half_width $half_height]
}

# Offsets are from Magic's cell box, which for an nfet is its pwell, 0.055 beyond the GDS box.
proc mos {type name x y flip args} {
    set size [dict merge {nf 1} $args]
    dict with size {}
    if {$nf > 1 && $l < 0.26} {
        error "$name: fingers under 0.26 um get gate contacts on both sides"
    }
    lassign [place $type $name $x $y topc 1 botc 0 viagb 100 {*}$args] half_width half_height
    set sign 1
    if {$flip} {
        select cell $name
        upsidedown
        select clear
        set sign -1
    }
    set pad [expr {[string match *pfet* $type] ? 0.78 : 0.775}]
    set pitch [expr {$l + 0.29}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$x + ($i - $nf/2.0) * $pitch}]
    }
    set near [expr {$y - $sign * ($half_height - 0.74)}]
    return [dict create x $x y $y half_width $half_width sign $sign w $w l $l pitch $pitch \
        stripes $stripes guard [expr {$y - $sign * ($half_height - 0.265)}] \
        gate [expr {$y + $sign * ($half_height - $pad)}] near $near far [expr {$near + $sign * $w}]]
}

# Run the guard metal1 to the tap ends, so that guards shared by two cells join, and make it
# a via landing along its length, so that a via beside a source bridge leaves no notch.
proc mos_tie {device} {
    dict with device {}
    rect metal1 [expr {$x - $half_width + 0.15}] [expr {$guard - 0.16}] \
        [expr {$x + $half_width - 0.15}] [expr {$guard + 0.16}]
    foreach {source drain} $stripes {
        rect metal1 [expr {$source - 0.115}] $guard [expr {$source + 0.115}] $near
    }
}

proc mos_gate {device} {
    dict with device {}
    set first [lindex $stripes 0]
    set half [expr {max($l - 0.04, 0.29) / 2}]
    set edge [expr {$gate - $sign * 0.115}]
    rect metal1 [expr {$first - 0.14}] $edge [expr {[lindex $stripes end] - $pitch/2 + $half}] \
        [expr {$gate + $sign * 0.115}]
    rect via1 [expr {$first - 0.14}] $edge [expr {$first + 0.14}] [expr {$edge + $sign * 0.32}]
    return [list $first [expr {$edge + $sign * 0.16}]]
}

# Bars narrower than 0.32 leave their end cuts short of the 0.085 enclosure. With both
# terminals routed, give one the guard half (part near) and the other the gate half (part far);
# half bars need w of 0.9 and l of 0.17 or more.
proc mos_strap {device parity {part full}} {
    dict with device {}
    if {$part ne "full" && ($w < 0.9 || $l < 0.17)} {
        error "mos_strap: half bars need w >= 0.9 and l >= 0.17"
    }
    set chosen {}
    foreach {even odd} $stripes {
        lappend chosen [expr {$parity ? $odd : $even}]
    }
    set chosen [lsearch -all -inline -not $chosen {}]
    set middle [expr {($near + $far) / 2}]
    set low  [expr {$part eq "far"  ? $middle + $sign * 0.07 : $near + $sign * 0.1}]
    set high [expr {$part eq "near" ? $middle - $sign * 0.07 : $far - $sign * 0.1}]
    foreach stripe $chosen {
        rect via1 [expr {$stripe - 0.16}] $low [expr {$stripe + 0.16}] $high
    }
    if {[llength $chosen] > 1} {
        set across [expr {($low + $high) / 2}]
        rect metal2 [lindex $chosen 0] [expr {$across - 0.14}] [lindex $chosen end] [expr {$across + 0.14}]
    }
    return [list [lindex $chosen end] [expr {$part eq "near" ? $low : $high}]]
}

proc res {name x y l nx} {
    place sky130_fd_pr__res_high_po_1p41 $name $x $y l $l nx $nx viagl 100
    set bodies {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend bodies [expr {$x + ($i - ($nx - 1) / 2.0) * 1.89}]
    }
    return [dict create bodies $bodies top [expr {$y + $l/2 + 1.0}] bottom [expr {$y - $l/2 - 1.0}] \
        guard [expr {[lindex $bodies 0] - 1.27}]]
}

proc mim {name x y w l} {
    lassign [place sky130_fd_pr__cap_mim_m3_1 $name $x $y w $w l $l] half_width half_height
    return [dict create top [expr {$y + $half_height}] plate [expr {$y + $half_height - 0.395}] \
        strip [expr {$x + $half_width - 1.2}]]
}

proc mos_guard {device} {
    dict with device {}
    rect metal1 [expr {$x - $half_width + 0.15}] [expr {$guard - 0.16}] \
        [expr {$x + $half_width - 0.15}] [expr {$guard + 0.16}]
}

# A dummy ties both terminals to its guard and its gate to the guard-side terminal.
proc mos_dummy {device} {
    mos_tie $device
    dict with device {}
    lassign $stripes source drain
    rect metal1 [expr {$drain - 0.115}] $guard [expr {$drain + 0.115}] $near
    rect metal1 [expr {$source - 0.115}] $far $x [expr {$gate + $sign * 0.115}]
}

proc climb {x y0 y1} {
    wire metal2 0.28 $x $y0 $x $y1
    stack $x $y1 2 4
}

# Both halves and the switch share one ring: the well is the ring's outline.
proc pseudo_resistor {suffix x y flip} {
    set half   [mos sky130_fd_pr__pfet_01v8 xmry${suffix}a $x                  $y $flip w 0.42 l 0.5]
    set other  [mos sky130_fd_pr__pfet_01v8 xmry${suffix}b [expr {$x + 1.93}]  $y $flip w 0.42 l 0.5]
    set switch [mos sky130_fd_pr__pfet_01v8_lvt xmsy${suffix}  [expr {$x + 3.785}] $y $flip w 0.42 l 0.35]
    mos_tie $half
    mos_guard $other
    mos_tie $switch
    dict with half {}
    set middle [expr {($near + $far) / 2}]
    set diode  [lindex [dict get $half stripes] 1]
    lassign [dict get $other stripes] source drain
    set closing [lindex [dict get $switch stripes] 1]
    set reset   [dict get $switch x]

    # middle node: both gates, one drain and one source
    rect metal1 [expr {$x - 0.23}] [expr {$gate - 0.115}] [expr {[dict get $other x] + 0.23}] \
        [expr {$gate + 0.115}]
    foreach stripe [list $diode $source] {
        rect metal1 [expr {$stripe - 0.115}] $far [expr {$stripe + 0.115}] $gate
    }

    # gate side to the plate stack
    set plate [expr {$reset + 1.0}]
    via via1 $drain $middle
    via via1 $closing $middle
    wire metal2 0.28 $drain $middle $plate $middle
    stack $plate $middle 2 4

    via via1 $reset $gate
    set input [expr {$x - 0.55}]
    stack $input $guard 1 3
    return [dict create input $input guard $guard plate $plate middle $middle reset $reset gate $gate \
        sign $sign]
}

proc gate_bar {device x0 x1} {
    set gate [dict get $device gate]
    rect metal1 $x0 [expr {$gate - 0.115}] $x1 [expr {$gate + 0.115}]
}

# The gate bar runs over every finger and any further x given, and each drain is
# joined up to it: no gate via, so a drop can leave from the first stripe.
proc mos_diode {device args} {
    dict with device {}
    set half [expr {max($l - 0.04, 0.29) / 2}]
    set drains {}
    foreach {source drain} $stripes {
        if {$drain ne ""} {
            lappend drains $drain
        }
    }
    set ends [list [expr {[lindex $stripes 0] + $pitch / 2 - $half}] \
        [expr {[lindex $stripes end] - $pitch / 2 + $half}] [expr {[lindex $drains end] + 0.115}] {*}$args]
    gate_bar $device [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
    foreach drain $drains {
        rect metal1 [expr {$drain - 0.115}] $far [expr {$drain + 0.115}] $gate
    }
}

# Cell boxes in a row overlap by 0.53 where devices of one height share a ring, and by 0.03
# where heights differ, which keeps the two rings' taps 0.33 apart.
proc advance {edge_name l nf overlap} {
    upvar $edge_name edge
    set width [expr {$nf * ($l + 0.29) + 1.67}]
    set centre [expr {$edge - $overlap + $width / 2}]
    set edge [expr {$edge - $overlap + $width}]
    return $centre
}

# a device whose guard lies on a row's tie line
proc mos_row {type name x line flip args} {
    set w [dict get $args w]
    set half_height [expr {($w + ([string match *pfet* $type] ? 1.84 : 1.79)) / 2}]
    set y [expr {$flip ? $line - $half_height + 0.265 : $line + $half_height - 0.265}]
    mos sky130_fd_pr__$type $name $x $y $flip {*}$args
}

# right end of a device's gate contacts
proc gate_end {device} {
    dict with device {}
    expr {[lindex $stripes end] - $pitch / 2 + max($l - 0.04, 0.29) / 2}
}

# one guard metal1 from the first device of a row to the last, over ring gaps
proc tie_line {first last} {
    set guard [dict get $first guard]
    rect metal1 [expr {[dict get $first x] - [dict get $first half_width] + 0.15}] [expr {$guard - 0.16}] \
        [expr {[dict get $last x] + [dict get $last half_width] - 0.15}] [expr {$guard + 0.16}]
}

# drain of one device to the source of the next, across their ring
proc bridge {lower upper} {
    set middle [expr {([dict get $lower near] + [dict get $lower far]) / 2}]
    rect metal1 [expr {[lindex [dict get $lower stripes] end] - 0.115}] [expr {$middle - 0.2}] \
        [expr {[lindex [dict get $upper stripes] 0] + 0.115}] [expr {$middle + 0.2}]
}

# Drains of a split pair, F fingers and O fingers on their halves, out to the
# sources of their cascodes; `pairs` holds side, half, first, last, cascode.
proc drains_to_cascodes {row_name pairs} {
    upvar $row_name row
    foreach {side part first last cascode} $pairs {
        foreach name [list $first $last] {
            mos_strap $row($name) 1 $part
        }
        set device $row($first)
        set middle [expr {([dict get $device near] + [dict get $device far]) / 2}]
        set y [expr {([dict get $device $part] + $middle) / 2}]
        mos_strap $cascode 0 $part
        wire metal2 0.28 [lindex [dict get $device stripes] 1] $y [lindex [dict get $cascode stripes] 0] $y
    }
}

# Drop from (x, y) onto the net's track, and let the track reach x.
proc land {net x y} {
    global channel ends
    drop $x $y $channel($net)
    lappend ends($net) $x
}

proc draw_follower {} {
    # floor plan
    set sinks 24.8
    set pair  33.0
    set loads 43.8
    set vdd   46.58

    set channel(lower,VBN)    27.4
    set channel(lower,OUT)    28.2
    set channel(lower,tail)   29.0
    set channel(upper,INN)    36.8
    set channel(upper,INP)    37.6
    set channel(upper,gatep)  38.4
    set channel(upper,mirror) 39.2
    set channel(upper,OUT)    40.0

    # devices
    set cc  [mim xcc 11.43 10.7 21 21]
    set rz  [res xrz 27.815 26.4 22 4]
    set m7a [mos sky130_fd_pr__nfet_01v8     xm7a  5.93  $sinks 0 w 2   l 2]
    set m7b [mos sky130_fd_pr__nfet_01v8     xm7b  9.36  $sinks 0 w 2   l 2]
    set m7c [mos sky130_fd_pr__nfet_01v8     xm7c 12.79  $sinks 0 w 2   l 2]
    set m8b [mos sky130_fd_pr__nfet_01v8     xm8b 16.22  $sinks 0 w 2   l 2]
    set m8a [mos sky130_fd_pr__nfet_01v8     xm8a 19.65  $sinks 0 w 2   l 2]
    set m1  [mos sky130_fd_pr__nfet_01v8_lvt xm1   5.8   $pair  0 w 5   l 1   nf 4]
    set m2  [mos sky130_fd_pr__nfet_01v8_lvt xm2  12.1   $pair  0 w 5   l 1   nf 4]
    set m3  [mos sky130_fd_pr__pfet_01v8_lvt xm3   4.6   $loads 1 w 4   l 1   nf 4]
    set m4  [mos sky130_fd_pr__pfet_01v8_lvt xm4  10.9   $loads 1 w 4   l 1   nf 4]
    set m6  [mos sky130_fd_pr__pfet_01v8_lvt xm6  17.49  $loads 1 w 4.5 l 0.5 nf 6]

    # Tail bias: its mirror in the corner over the Miller resistor, the tail and its diode in
    # a column beyond it, gates facing. The mirror's well keeps 4.5 from the pair's deep n-well.
    set m10 [mos sky130_fd_pr__pfet_01v8_lvt xm10 25.8   43.925 1 w 4 l 2]
    set m9  [mos sky130_fd_pr__pfet_01v8_lvt xm9  29.23  43.925 1 w 4 l 2]
    set m5a [mos sky130_fd_pr__nfet_01v8     xm5a 34.61  5.13   0 w 8 l 2]
    set m11 [mos sky130_fd_pr__nfet_01v8     xm11 34.61  14.95  1 w 8 l 2]
    set vss [dict get $m7a guard]

    # wells
    deep_well 1.94 29.16 19.4 36.84
    rect nwell 0.51 36.84 20.83 46.97

    # sources on the body
    foreach device [list $m1 $m2 $m3 $m4 $m6 $m7a $m7b $m7c $m8b $m9 $m10 $m5a $m11] {
        mos_tie $device
    }
    mos_guard $m8a

    # gates
    foreach {device side net} [list $m7a lower VBN $m7b lower VBN $m7c lower VBN $m8b lower VBN $m8a lower VBN \
            $m1 upper INN $m2 upper INP $m3 upper mirror $m4 upper mirror $m6 upper gatep] {
        lassign [mos_gate $device] x y
        drop $x $y $channel($side,$net)
    }

    # drains
    foreach {device side net} [list $m7a lower OUT $m7b lower OUT $m7c lower OUT \
            $m1 upper mirror $m2 upper gatep $m3 upper mirror $m4 upper gatep] {
        lassign [mos_strap $device 1] x y
        drop $x $y $channel($side,$net)
        lappend drops($net) $x
    }
    lassign [mos_strap $m6 1] out_x y
    drop $out_x $y $channel(upper,OUT)

    # pair body to the tail
    foreach device [list $m1 $m2] {
        set x [dict get $device x]
        via via1 $x [dict get $device guard]
        drop $x [dict get $device guard] $channel(lower,tail)
    }

    # Miller resistor
    lassign [dict get $rz bodies] body1 body2 body3 body4
    set top    [dict get $rz top]
    set bottom [dict get $rz bottom]
    wire metal1 0.5 $body1 $bottom $body2 $bottom
    wire metal1 0.5 $body2 $top    $body3 $top
    wire metal1 0.5 $body3 $bottom $body4 $bottom
    stack $body1 $top 1 3
    stack $body4 $top 1 4

    # zero to the top plate, clear of the bottom plate's metal4 strip
    set above [expr {[dict get $cc top] + 0.7}]
    wire metal4 0.5 $body4 $top   $body4 $above
    wire metal4 0.5 $body4 $above 18.0   $above
    wire metal4 0.5 18.0   $above 18.0   [expr {[dict get $cc plate] - 0.5}]

    # output to the bottom plate
    set strip [dict get $cc strip]
    set landing [expr {[dict get $cc plate] - 1.3}]
    wire metal2 0.28 $strip $channel(upper,OUT) $strip $landing
    foreach y [list $channel(lower,OUT) $channel(upper,OUT) $landing] {
        via via2 $strip $y
    }

    # VBN pair into the mirror's diode bar. XM8A's drain leaves on metal1, as the output's
    # riser to the bottom plate passes over it on metal2.
    bridge $m8b $m8a
    set x [lindex [dict get $m8a stripes] 1]
    set middle [expr {([dict get $m8a near] + [dict get $m8a far]) / 2}]
    set feed_x 22.5
    rect metal1 [expr {$x - 0.115}] [expr {$middle - 0.2}] [expr {$feed_x + 0.14}] [expr {$middle + 0.2}]
    via via1 $feed_x $middle
    mos_diode $m9 [expr {$feed_x - 0.14}]
    via via1 $feed_x [dict get $m9 gate]
    wire metal2 0.28 $feed_x $middle $feed_x [dict get $m9 gate]

    # mirror output down to the two gates of the column, the diode's drain on its bar
    mos_diode $m11
    foreach device [list $m5a $m11] {
        lassign [mos_gate $device] gate_x gate_y($device)
    }
    wire metal2 0.28 $gate_x $gate_y($m5a) $gate_x $gate_y($m11)
    lassign [mos_strap $m10 1] x y
    wire metal2 0.28 $x $y $x $gate_y($m11)
    wire metal2 0.28 $x $gate_y($m11) $gate_x $gate_y($m11)

    # tail drain up to the tail track
    lassign [mos_strap $m5a 1] tail_x
    wire metal2 0.28 $tail_x [expr {[dict get $m5a near] + 0.1}] $tail_x $channel(lower,tail)
    via via2 $tail_x $channel(lower,tail)

    # column guards: the lower on metal4 to the shared one, that on metal3 to the VSS rail
    set x [dict get $m11 x]
    foreach device [list $m5a $m11] {
        stack $x [dict get $device guard] 1 4
    }
    wire metal4 0.5 $x [dict get $m5a guard] $x [dict get $m11 guard]
    wire metal3 0.6 $x [dict get $m11 guard] $x $vss

    # tracks
    track $channel(lower,VBN)    0.5 [lindex [dict get $m8a stripes] 0]
    track $channel(lower,OUT)    [lindex [dict get $m7a stripes] 1] $strip
    track $channel(lower,tail)   [dict get $m1 x] $tail_x
    track $channel(upper,INN)    0.5 [lindex [dict get $m1 stripes] 0]
    track $channel(upper,INP)    0.5 [lindex [dict get $m2 stripes] 0]
    track $channel(upper,gatep)  [tcl::mathfunc::min {*}$drops(gatep)] $body1
    track $channel(upper,mirror) [lindex [dict get $m3 stripes] 0] [lindex [dict get $m4 stripes] 0]
    track $channel(upper,OUT)    $out_x $strip

    # rails
    wire metal3 1.0 2.0 $vdd 30.5 $vdd
    wire metal3 1.0 0.5 $vss [dict get $m11 x] $vss
    foreach device [list $m3 $m4 $m6 $m9 $m10] {
        stack [dict get $device x] [dict get $device guard] 1 3
    }
    foreach device [list $m7a $m7b $m7c $m8b] {
        stack [dict get $device x] $vss 1 3
    }
    stack [dict get $rz guard] $vss 1 3

    # ports
    pin metal3 VDD 2.0 [expr {$vdd - 0.5}] 3.0 [expr {$vdd + 0.5}]
    pin metal3 VSS 0.5 [expr {$vss - 0.5}] 1.5 [expr {$vss + 0.5}]
    foreach net {VBN INP INN} side {lower upper upper} {
        pin metal3 $net 0.5 [expr {$channel($side,$net) - 0.23}] 1.0 [expr {$channel($side,$net) + 0.23}]
    }
    pin metal3 OUT [expr {$strip - 0.5}] [expr {$channel(upper,OUT) - 0.23}] $strip [expr {$channel(upper,OUT) + 0.23}]

    # The cell is written before it is saved: saving under a path renames it.
}

proc draw_input {} {
    # floor plan
    set vss         0.5
    set left        1.0
    set gap         1.2
    set unit_width  17.52
    set unit_height 16.06

    # Keep other metal3 1.2 from a bottom plate and 1.34 from its capm (capm.2b, capm.11):
    # that sets the gap, the wells' distance from the plates and the risers'.
    set well_y(lower) [expr {$vss + 3.4}]
    set array_bottom  [expr {$well_y(lower) + 1.7}]
    set row_y(lower)  [expr {$array_bottom + $unit_height / 2}]
    set row_y(upper)  [expr {$row_y(lower) + $unit_height + $gap}]
    set array_top     [expr {$row_y(upper) + $unit_height / 2}]
    set well_y(upper) [expr {$array_top + 1.7}]
    set vdd           [expr {$well_y(upper) + 3.4}]

    set column_x(left)  [expr {$left + $unit_width / 2}]
    set column_x(right) [expr {$column_x(left) + $unit_width + $gap}]
    set riser(G1)       [expr {$column_x(right) + $unit_width / 2 + 1.45}]
    set riser(G2)       [expr {$riser(G1) + 0.8}]
    set block           [expr {$riser(G2) + 0.8}]
    set width           [expr {$block + 22.5}]

    foreach {row sign} {upper 1 lower -1} {
        set near_y($row)  [expr {$well_y($row) + $sign * 1.0}]
        set reset_y($row) [expr {$well_y($row) + $sign * 1.6}]
        set far_y($row)   [expr {$well_y($row) + $sign * 2.0}]
        set input_y($row) [expr {$well_y($row) + $sign * 2.3}]
    }

    set channel(G2)  [expr {$vss + 7.3}]
    set channel(G1)  [expr {$vss + 8.2}]
    set channel(O1)  [expr {$vss + 9.1}]
    set channel(FV)  [expr {$vss + 10.0}]
    set channel(VBN) [expr {$vss + 10.9}]
    set channel(VBA) [expr {$vdd - 9.0}]
    set channel(D5)  [expr {$vdd - 8.2}]
    set channel(VBP) [expr {$vdd - 7.4}]

    # input capacitors
    foreach {name side level} {xcy1 left upper  xcy2 right upper  xcyf left lower  xcy3 right lower} {
        mim $name $column_x($side) $row_y($level) 15.66 15.66
    }

    # pseudo-resistors
    foreach {suffix side level flip} {1 left upper 0  2 right upper 0  f left lower 1  3 right lower 1} {
        set resistor($suffix) [pseudo_resistor $suffix [expr {$column_x($side) - 2.5}] $well_y($level) $flip]
    }

    # pair in common centroid, tail and VBN diode
    set pair_y [expr {$vss + 3.13}]
    set x [expr {$block + 1.215}]
    foreach name {dummy_left m1a m2a m2b m1b dummy_right} {
        set $name [mos sky130_fd_pr__nfet_01v8_lvt x$name $x $pair_y 0 w 5 l 1]
        set x [expr {$x + 2.43}]
    }
    # Keep the tail and the diode off their neighbours' rings: a ring shared by devices of
    # different heights gets two offset rows of tap contacts, under the licon spacing.
    set m3  [mos sky130_fd_pr__nfet_01v8 xm3  [expr {$x + 0.5}]  [expr {$vss + 2.63}] 0 w 4 l 1]
    set mb3 [mos sky130_fd_pr__nfet_01v8 xmb3 [expr {$x + 3.93}] [expr {$vss + 1.63}] 0 w 2 l 2]

    # VBP mirror and the cascode in its own well
    set x [expr {$block + 1.715}]
    foreach name {mb2 mb1 m5} {
        set $name [mos sky130_fd_pr__pfet_01v8 x$name $x [expr {$vdd - 2.655}] 1 w 4 l 2]
        set x [expr {$x + 3.43}]
    }
    set mc5 [mos sky130_fd_pr__pfet_01v8_lvt xmc5 [expr {$x + 1.545}] [expr {$vdd - 3.155}] 1 w 5 l 0.5 nf 2]

    # sources on the body
    foreach device [list $m3 $mb3 $mb2 $mb1 $m5 $mc5] {
        mos_tie $device
    }
    foreach device [list $m1a $m2a $m2b $m1b] {
        mos_guard $device
    }
    mos_dummy $dummy_left
    mos_dummy $dummy_right

    # pair sources to the tail drain
    set tail [expr {$vss + 1.5}]
    foreach device [list $m1a $m2a $m2b $m1b] {
        mos_strap $device 0 near
    }
    lassign [mos_strap $m3 1 near] tail_drain
    wire metal2 0.28 [lindex [dict get $m1a stripes] 0] $tail $tail_drain $tail

    # pair gates and drains
    foreach {device net} [list $m1a G1 $m2a G2 $m2b G2 $m1b G1] {
        lassign [mos_gate $device] x y
        climb $x $y $channel($net)
    }
    foreach {device net} [list $m1a O1 $m2a FV $m2b FV $m1b O1] {
        lassign [mos_strap $device 1 far] x y
        drop $x $y $channel($net)
    }

    # tail gate and VBN diode
    lassign [mos_gate $m3] x y
    drop $x $y $channel(FV)
    lassign [mos_gate $mb3] x y
    drop $x $y $channel(VBN)
    lassign [mos_strap $mb3 1] x y
    drop $x $y $channel(VBN)

    # VBP mirror
    foreach device [list $mb2 $mb1 $m5] {
        lassign [mos_gate $device] x y
        drop $x $y $channel(VBP)
    }
    foreach {device net} [list $mb1 VBP $m5 D5] {
        lassign [mos_strap $device 1] x y
        drop $x $y $channel($net)
    }

    # VBN copy down to the diode
    lassign [mos_strap $mb2 1] vbn_x y
    drop $vbn_x $y $channel(VBN)

    # cascode: gate, sources and the drain down to the tail gate
    lassign [mos_gate $mc5] x y
    drop $x $y $channel(VBA)
    lassign [mos_strap $mc5 0 near] source_x y
    drop $source_x $y $channel(D5)
    lassign [mos_strap $mc5 1 far] fv_x y
    drop $fv_x $y $channel(FV)

    # pseudo-resistors to plates, reset and inputs
    foreach suffix {1 2 f 3} {
        set unit $resistor($suffix)
        dict with unit {}
        set row [expr {$sign > 0 ? "upper" : "lower"}]
        wire metal3 0.5 $input $guard $input [expr {$guard - $sign * 1.0}]
        wire metal4 0.5 $plate $middle $plate [expr {$guard - $sign * 1.5}]
        wire metal2 0.28 $reset $gate $reset $reset_y($row)
    }
    wire metal2 0.28 [dict get $resistor(1) reset] $reset_y(upper) [dict get $resistor(2) reset] $reset_y(upper)
    wire metal2 0.28 [dict get $resistor(f) reset] $reset_y(lower) [dict get $resistor(3) reset] $reset_y(lower)
    wire metal2 0.4  0.2 $reset_y(lower) 0.2 $reset_y(upper)
    wire metal2 0.28 0.2 $reset_y(upper) [dict get $resistor(1) reset] $reset_y(upper)
    wire metal2 0.28 0.2 $reset_y(lower) [dict get $resistor(f) reset] $reset_y(lower)

    # Y2 and Y3 over their wells to the left edge
    foreach {suffix row} {2 upper 3 lower} {
        set x [dict get $resistor($suffix) input]
        wire metal3 0.5 $x [dict get $resistor($suffix) guard] $x $input_y($row)
        track $input_y($row) 0.23 $x
    }

    # gates: far tracks from the left column, near tracks from the right
    foreach {suffix row net reach} {1 upper G1 far  2 upper G2 near  f lower G2 far  3 lower G1 near} {
        set x [dict get $resistor($suffix) plate]
        set y [set ${reach}_y($row)]
        wire metal4 0.5 $x [dict get $resistor($suffix) middle] $x $y
        wire metal4 0.5 $x $y $riser($net) $y
        via via3 $riser($net) $y
    }
    wire metal3 0.46 $riser(G1) $far_y(upper)  $riser(G1) $near_y(lower)
    wire metal3 0.46 $riser(G2) $near_y(upper) $riser(G2) $far_y(lower)
    foreach {net last} [list G1 $m1b G2 $m2b] {
        wire metal4 0.5 $riser($net) $channel($net) [lindex [dict get $last stripes] 0] $channel($net)
        via via3 $riser($net) $channel($net)
    }

    # tracks
    set edge [expr {$width - 0.23}]
    track $channel(O1)  [lindex [dict get $m1a stripes] 1] $edge
    track $channel(FV)  [lindex [dict get $m2a stripes] 1] [lindex [dict get $m3 stripes] 0]
    track $channel(VBN) $vbn_x $edge
    track $channel(VBP) [lindex [dict get $mb2 stripes] 0] $edge
    track $channel(D5)  [lindex [dict get $m5 stripes] 1] $source_x
    track $channel(VBA) [lindex [dict get $mc5 stripes] 0] $edge

    # rails
    rect metal3 0 [expr {$vss - 0.5}] $width [expr {$vss + 0.5}]
    rect metal3 0 [expr {$vdd - 0.5}] $width [expr {$vdd + 0.5}]
    foreach device [list $dummy_left $m1a $m2a $m2b $m1b $dummy_right $m3 $mb3] {
        stack [dict get $device x] $vss 1 3
    }
    foreach device [list $mb2 $mb1 $m5] {
        stack [dict get $device x] $vdd 1 3
    }

    # ports
    pin metal3 VDD 0 [expr {$vdd - 0.5}] 1.0 [expr {$vdd + 0.5}]
    pin metal3 VSS 0 [expr {$vss - 0.5}] 1.0 [expr {$vss + 0.5}]
    pin metal3 Y2 0 [expr {$input_y(upper) - 0.23}] 0.5 [expr {$input_y(upper) + 0.23}]
    pin metal3 Y3 0 [expr {$input_y(lower) - 0.23}] 0.5 [expr {$input_y(lower) + 0.23}]
    foreach {net row} {Y1 upper YF lower} {
        pin metal3 $net 0 [expr {$row_y($row) - 0.5}] [expr {$left + 0.2}] [expr {$row_y($row) + 0.5}]
    }
    set middle [expr {($row_y(upper) + $row_y(lower)) / 2}]
    pin metal2 RSTN 0 [expr {$middle - 0.5}] 0.4 [expr {$middle + 0.5}]
    foreach net {VBP VBA VBN O1} {
        pin metal3 $net [expr {$width - 0.5}] [expr {$channel($net) - 0.23}] $width [expr {$channel($net) + 0.23}]
    }

    # The cell is written before it is saved: saving under a path renames it.
}

proc draw_classab {} {
    # floor plan
    set vss   0.5
    set vdd   41.0
    set width 30.5

    # Keep other metal3 1.34 from the capm: Magic counts the Z track as unrelated metal3
    # although it joins the bottom plate. The plate's right margin lies over M6's drain.
    set cap_x 22.995
    set cap_y 22.1
    set cap_half_width  7.18
    set cap_half_height 6.45

    set riser(G9)  9.3
    set riser(O1)  9.9
    set riser(VBA) 10.5
    set riser(VBB) 11.1

    set channel(NA)    7.0
    set channel(VBB,n) 7.8
    set channel(G9,n)  8.6
    set channel(VBN)   9.4
    set channel(O1,n)  10.2
    set channel(VBA,n) 11.0
    set channel(Z)     30.0
    set channel(G9)    30.8
    set channel(O1)    31.6
    set channel(VBA)   32.4
    set channel(PA)    33.2
    set channel(VBB)   34.0
    set channel(VBP)   34.8

    # Miller capacitor and nulling resistor
    set cc [mim xcc $cap_x $cap_y 12.5 12.5]
    set rz [res xrz 4.615 15.355 25 4]

    # output pair and the class-AB control, each row one orientation
    set upper [expr {$vdd - 1.905}]
    set ma  [mos sky130_fd_pr__pfet_01v8_lvt xma  2.025  $upper 1 w 2.5 l 0.5 nf 2]
    set mf  [mos sky130_fd_pr__pfet_01v8     xmf  6.93   [expr {$vdd - 2.655}] 1 w 4 l 2]
    set m9  [mos sky130_fd_pr__pfet_01v8_lvt xm9  13.3   $upper 1 w 2.5 l 0.5 nf 4]
    set md1 [mos sky130_fd_pr__pfet_01v8_lvt xmd1 16.415 $upper 1 w 2.5 l 0.5]
    set md2 [mos sky130_fd_pr__pfet_01v8_lvt xmd2 22.5   $upper 1 w 2.5 l 0.5 nf 2]

    set md5b [mos sky130_fd_pr__nfet_01v8     xmd5b 14.18 [expr {$vss + 1.63}]  0 w 2   l 2]
    set md5a [mos sky130_fd_pr__nfet_01v8     xmd5a 17.61 [expr {$vss + 1.63}]  0 w 2   l 2]
    set mb   [mos sky130_fd_pr__nfet_01v8_lvt xmb   20.79 [expr {$vss + 1.88}]  0 w 2.5 l 0.5]
    set md4  [mos sky130_fd_pr__nfet_01v8_lvt xmd4  22.72 [expr {$vss + 1.88}]  0 w 2.5 l 0.5]
    set md3  [mos sky130_fd_pr__nfet_01v8     xmd3  25.4  [expr {$vss + 1.13}]  0 w 1   l 1]
    set m6   [mos sky130_fd_pr__nfet_01v8     xm6   28.33 [expr {$vss + 2.63}]  0 w 4   l 1]

    # NMOS stack feed: its long-channel mirror above the VDD rail, the VBN pair in the free
    # column between the risers and the Miller capacitor. The mirror's well keeps 1.27 from
    # the private wells of MA and MD2 below it, which lifts it out of the row.
    set feed [expr {$vdd + 1.85 + 2.655}]
    set md8  [mos sky130_fd_pr__pfet_01v8_lvt xmd8  8.56  $feed 0 w 4 l 2 nf 5]
    set md6  [mos sky130_fd_pr__pfet_01v8_lvt xmd6  21.65 $feed 0 w 4 l 2 nf 5]
    set md7b [mos sky130_fd_pr__nfet_01v8     xmd7b 13.58 14.23 0 w 2 l 2]
    set md7a [mos sky130_fd_pr__nfet_01v8     xmd7a 13.58 18.05 1 w 2 l 2]

    # one VDD well under the feed and the output row
    rect nwell [expr {[dict get $mf x] + 1.98}] [expr {$vdd - 4.075}] \
        [expr {[dict get $m9 x] - 2.415}] [expr {$vdd + 0.265}]

    # sources on the body
    foreach device [list $ma $mf $m9 $md1 $md8 $md6 $md2 $md5b $m6 $md3 $md7b] {
        mos_tie $device
    }
    mos_guard $md7a
    foreach device [list $md5a $mb $md4] {
        mos_guard $device
    }

    # diodes and shared gates
    mos_diode $md1
    mos_diode $md2
    mos_diode $md4 [expr {[dict get $mb x] - 0.23}]
    mos_diode $md3
    lassign [mos_gate $md5b] x y
    drop $x $y $channel(VBN)
    gate_bar $md5b [dict get $md5b x] [expr {[dict get $md5a x] + 0.98}]

    # series VBN units
    set middle [expr {([dict get $md5a near] + [dict get $md5a far]) / 2}]
    rect metal1 [expr {[lindex [dict get $md5b stripes] 1] - 0.115}] [expr {$middle - 0.2}] \
        [expr {[lindex [dict get $md5a stripes] 0] + 0.115}] [expr {$middle + 0.2}]
    lassign [mos_strap $md5a 1] x y
    drop $x $y $channel(VBA,n)

    # lower row drains and gates
    foreach {device parity net} [list $mb 0 O1,n $mb 1 G9,n $md4 0 NA $md4 1 VBB,n $md3 1 NA] {
        lassign [mos_strap $device $parity] x y
        drop $x $y $channel($net)
    }
    lassign [mos_gate $m6] x y
    drop $x $y $channel(O1,n)

    # output up to the bottom plate, beside its capm
    lassign [mos_strap $m6 1] strip y
    set landing [expr {$cap_y - $cap_half_height + 1.0}]
    drop $strip $y $landing

    # upper row
    foreach {device net} [list $ma VBA $mf VBP $m9 G9] {
        lassign [mos_gate $device] x y
        drop $x $y $channel($net)
    }
    foreach {device parity part net} [list $ma 1 far O1 $ma 0 near G9 $mf 1 full G9 $m9 1 full Z \
            $md1 1 full PA $md6 1 full VBB $md2 1 far VBA $md2 0 near PA] {
        lassign [mos_strap $device $parity $part] x y
        drop $x $y $channel($net)
    }

    # nulling resistor: G9 end up to its track, zero end to the top plate
    lassign [dict get $rz bodies] body1 body2 body3 body4
    set top    [dict get $rz top]
    set bottom [dict get $rz bottom]
    wire metal1 0.5 $body1 $bottom $body2 $bottom
    wire metal1 0.5 $body2 $top    $body3 $top
    wire metal1 0.5 $body3 $bottom $body4 $bottom
    via via1 $body1 $top
    drop $body1 $top $channel(G9)
    stack $body4 $top 1 4
    wire metal4 0.5 $body4 $top $body4 $cap_y
    wire metal4 0.5 $body4 $cap_y [expr {$cap_x - $cap_half_width + 1.0}] $cap_y

    # output into the top of the bottom plate
    wire metal3 0.5 $strip $channel(Z) $strip [expr {[dict get $cc top] - 0.3}]

    # feed mirror: MD8's diode bar over both gates
    mos_diode $md8 [gate_end $md6]

    # VBN pair: gates joined over the rings and down to VBN, guard down to the VSS rail on metal4
    lassign [mos_gate $md7b] x y
    drop $x $y $channel(VBN)
    lassign [mos_gate $md7a] x top
    wire metal2 0.28 $x $y $x $top
    set x [dict get $md7b x]
    stack $x [dict get $md7b guard] 1 4
    wire metal4 0.5 $x [dict get $md7b guard] $x $vss
    via via3 $x $vss

    # N7 from MD7B's drain round MD7A's drain to its source, PF past M9 up to the feed bar
    lassign [mos_strap $md7b 1] drain_x drain_y
    lassign [mos_strap $md7a 0 far] source_x source_y
    set n7 [expr {$source_y + 0.2}]
    wire metal2 0.28 $drain_x $drain_y $drain_x $n7
    wire metal2 0.28 $drain_x $n7 $source_x $n7
    lassign [mos_strap $md7a 1 near] drain_x drain_y
    set bend [expr {[dict get $md7a guard] + 1.0}]
    set pf_x 15.9
    via via1 $pf_x [dict get $md8 gate]
    wire metal2 0.28 $drain_x $drain_y $drain_x $bend
    wire metal2 0.28 $drain_x $bend $pf_x $bend
    wire metal2 0.28 $pf_x $bend $pf_x [dict get $md8 gate]

    # risers between the channels
    foreach net {G9 O1 VBA VBB} {
        wire metal2 0.28 $riser($net) $channel($net,n) $riser($net) $channel($net)
        via via2 $riser($net) $channel($net,n)
        via via2 $riser($net) $channel($net)
    }

    # tracks
    set edge [expr {$width - 0.23}]
    track $channel(NA)    [lindex [dict get $md4 stripes] 0] [lindex [dict get $md3 stripes] 1]
    track $channel(VBB,n) $riser(VBB)                        [lindex [dict get $md4 stripes] 1]
    track $channel(G9,n)  $riser(G9)                         [lindex [dict get $mb stripes] 1]
    track $channel(VBN)   0.23                               [lindex [dict get $md5b stripes] 0]
    track $channel(O1,n)  $riser(O1)                         [lindex [dict get $m6 stripes] 0]
    track $channel(VBA,n) $riser(VBA)                        [lindex [dict get $md5a stripes] 1]
    track $channel(Z)     [lindex [dict get $m9 stripes] 3]  $edge
    track $channel(G9)    $body1                             [lindex [dict get $m9 stripes] 0]
    track $channel(O1)    0.23                               $riser(O1)
    track $channel(VBA)   0.23                               [dict get $md2 x]
    track $channel(PA)    [lindex [dict get $md1 stripes] 1] [lindex [dict get $md2 stripes] 2]
    track $channel(VBB)   $riser(VBB)                        [lindex [dict get $md6 stripes] end]
    track $channel(VBP)   0.23                               [lindex [dict get $mf stripes] 0]

    # rails
    rect metal3 0 [expr {$vss - 0.5}] $width [expr {$vss + 0.5}]
    rect metal3 0 [expr {$vdd - 0.5}] $width [expr {$vdd + 0.5}]
    foreach device [list $md5b $md5a $mb $md4 $md3 $m6] {
        stack [dict get $device x] $vss 1 3
    }
    stack [dict get $rz guard] $vss 1 3
    foreach device [list $mf $m9 $md1] {
        stack [dict get $device x] $vdd 1 3
    }
    foreach x {4.0 10.5 20.0 25.5} {
        wire metal3 0.6 $x $vdd $x [dict get $md8 guard]
        stack $x [dict get $md8 guard] 1 3
    }

    # ports
    pin metal3 VDD 0 [expr {$vdd - 0.5}] 1.0 [expr {$vdd + 0.5}]
    pin metal3 VSS 0 [expr {$vss - 0.5}] 1.0 [expr {$vss + 0.5}]
    foreach net {VBP VBA O1 VBN} {
        pin metal3 $net 0 [expr {$channel($net) - 0.23}] 0.5 [expr {$channel($net) + 0.23}]
    }
    pin metal3 Z [expr {$width - 0.5}] [expr {$channel(Z) - 0.23}] $width [expr {$channel(Z) + 0.23}]

    # The cell is written before it is saved: saving under a path renames it.
}

# ----------------------------------------------------------------------------
# Tap trees
# ----------------------------------------------------------------------------
# A tree switch is a transmission gate in one column on the unit pitch: the NMOS with its gate
# contact up and the PMOS flipped above it. Metal2 takes the left stripe at -0.22, the right
# stripe at +0.22, the NMOS gate at +0.65 and the PMOS gate at +1.08. A PMOS of L=0.35 has its
# stripes at +-0.32, which leaves no room for the NMOS gate line beside it: gate tracks lie on
# the NMOS side of the PMOS row.

proc column_x {i} {
    expr {67.0 + ($i + 3) * 1.89}
}

# Level l of a tree splits on bit 4 - l, the most significant at the taps: switch j joins
# node j of level l - 1 to node j mod 2^(4-l). Reversing j's 5 - l bits gives its place in
# an in-order row, slot 2^l p + 2^(l-1) - 1, where every node joins neighbours.
proc tree_slot {level j} {
    set place 0
    for {set bit 0} {$bit < 5 - $level} {incr bit} {
        set place [expr {($place << 1) | (($j >> $bit) & 1)}]
    }
    expr {(1 << $level) * $place + (1 << ($level - 1)) - 1}
}

# tap strip along y with its contacts and metal1
proc tie_strip {kind x0 x1 y} {
    lassign [expr {$kind eq "ptap" ? "psd psc" : "nsd nsc"}] diff contact
    rect $contact [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
    rect $diff    $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect li       $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect mcon     [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
    rect metal1   [expr {$x0 + 0.24}] [expr {$y - 0.115}] [expr {$x1 - 0.24}] [expr {$y + 0.115}]
}

# heights in a group from its ptap strip: gate contacts, the edge of the NMOS side, ntap
# strip, well
proc group_rows {base wn wp} {
    set gate_n [expr {$base + 0.71 + $wn}]
    set gate_p [expr {$gate_n + 0.75}]
    set ntap   [expr {$gate_p + 0.755 + $wp}]
    dict create base $base gate_n $gate_n gate_p $gate_p edge [expr {$gate_n + 0.375}] ntap $ntap \
        well [expr {$gate_p - 0.18}] top [expr {$ntap + 0.385}]
}

# One column's NMOS and PMOS with their gate jogs and stripe vias; returns the stripe centres
# and the stripes' inner ends. With inner set, the right stripes take their vias at the inner
# ends, so that a tap line on the left stripes and the node line on the right overlap only
# across the gates.
proc gate_column {name x rows types wn wp {inner 0}} {
    lassign $types ntype ptype lp
    set gate_n [dict get $rows gate_n]
    set gate_p [dict get $rows gate_p]
    place sky130_fd_pr__$ntype ${name}n $x [expr {$gate_n - $wn / 2 - 0.12}] \
        w $wn l 0.15 nf 1 guard 0 topc 1 botc 0
    place sky130_fd_pr__$ptype ${name}p $x [expr {$gate_p + $wp / 2 + 0.225}] \
        w $wp l $lp nf 1 guard 0 topc 1 botc 0
    select cell ${name}p
    upsidedown
    select clear
    rect metal1 [expr {$x - 0.155}] [expr {$gate_n - 0.115}] [expr {$x + 0.79}] [expr {$gate_n + 0.115}]
    rect metal1 [expr {$x - 0.155}] [expr {$gate_p - 0.115}] [expr {$x + 1.22}] [expr {$gate_p + 0.115}]
    via via1 [expr {$x + 0.65}] $gate_n
    via via1 [expr {$x + 1.08}] $gate_p
    set stripe_n [expr {$gate_n - 0.275 - $wn / 2}]
    set stripe_p [expr {$gate_p + 0.32 + $wp / 2}]
    set top_n    [expr {$stripe_n + max(0.0, $wn / 2 - 0.45)}]
    set bottom_p [expr {$stripe_p - max(0.0, $wp / 2 - 0.45)}]
    set offset [expr {($lp + 0.29) / 2}]
    via via1 [expr {$x + 0.22}] [expr {$inner ? $top_n : $stripe_n}]
    via via1 [expr {$x + $offset}] [expr {$inner ? $bottom_p : $stripe_p}]
    list $stripe_n $stripe_p $offset $top_n $bottom_p
}

# metal2 line over all the heights given
proc column_line {x args} {
    wire metal2 0.28 $x [tcl::mathfunc::min {*}$args] $x [tcl::mathfunc::max {*}$args]
}

# a column line onto its track: key is tree,group,net
proc tree_land {key x y args} {
    global tree_ends tree_y
    column_line $x $y {*}$args
    via via2 $x $y
    lappend tree_ends($key) $x
    set tree_y($key) $y
}

proc draw_vtoi {} {
    global channel ends tree_ends tree_y vtoi
    set width 147.0
    set vss   0.5

    # ------------------------------------------------------------------------
    # Floor plan
    # ------------------------------------------------------------------------
    # switch and inverter devices: NMOS, PMOS, PMOS length, NMOS width, PMOS width
    set kind(force)    {nfet_01v8_lvt pfet_01v8_lvt 0.35 16.0 16.0}
    set kind(sense)    {nfet_01v8_lvt pfet_01v8_lvt 0.35 0.42 0.42}
    set kind(inverter) {nfet_01v8     pfet_01v8     0.15 0.42 0.84}

    # The sense tree lies below the string as a level-0 group beside the taps and a group of
    # levels 1 to 4 below it. Its lower gate tracks run down towards the VSS rail; between
    # the groups lie the upper nodes, the sixteen level-0 nodes and the gate tracks of bit 4.
    # The force tree is one band above the string, level 0 at the taps and levels 1 to 4
    # with the inverters to their left.
    lassign [lrange $kind(sense) 3 4] wn wp
    set sense_edge [expr {max(7.63, 1.5 + 0.71 + $wn + 0.375)}]
    set rows(sense,1) [group_rows [expr {$sense_edge - 1.085 - $wn}] $wn $wp]
    set rows(sense,0) [group_rows [expr {$sense_edge + 18.1}] $wn $wp]
    set rset_y [expr {max([dict get $rows(sense,0) top] + 0.5, 18.06) + 4.345}]
    lassign [lrange $kind(force) 3 4] wn wp
    set rows(force,0) [group_rows [expr {$rset_y + 4.345 + 0.585}] $wn $wp]
    set tracks_top [dict get $rows(force,0) top]

    # everything above the trees moves up with them
    set lift [expr {ceil(max(0.0, $tracks_top + 1.8 - 40.8) * 10) / 10.0}]
    set vtoi(lift) $lift
    set vdd      [expr {95.5 + $lift}]
    set ground   [expr {40.8 + $lift}]
    set supply   [expr {86.4 + $lift}]
    set cap_y    [expr {78.6 + $lift}]
    set cascodes [expr {$supply - 5.84}]
    set jog      [expr {81.0 + $lift}]

    # Where a rising and a falling drop share an x, the falling one's track lies higher:
    # diode_fb over gate_p, diode_z over diode_fb, turn over Z and diode_z. FB is F in the
    # DDTA, so XM1A's gate lands on F's track. Z's track, which F follows, lies nearest F,
    # and O's further off.
    array set channel {
        F        51.2
        en_n     52.0
        Z        52.8
        vbp_on   52.8
        O        53.6
        gate_p   54.4
        diode_fb 55.2
        diode_z  56.0
        turn     56.8
        gate_n   57.6
        bias_a   58.4
        bias_b   59.2
        VBN      60.0
        VBP      60.8
        EN       61.6
        sense    62.4
        VCM      63.2
        vbn_tail 64.0
        pd_f     64.8
        pd_z     65.6
        dump     66.4
        z_pair   67.2
    }
    foreach net [array names channel] {
        set channel($net) [expr {$channel($net) + $lift}]
    }

    # Tree tracks: gate tracks on the NMOS side, node tracks over the PMOS rows. Every force
    # level-0 node crosses to the left part, so each takes a track of its own. The force gate
    # tracks lie just under the gates, which keeps the gate lines short beside the tap straps.
    set edge [dict get $rows(force,0) edge]
    set k 0
    foreach name {T0 t0_n T1 t1_n T2 t2_n T3 t3_n T4 t4_n} {
        set track(force,0,$name) [expr {[dict get $rows(force,0) gate_n] - 0.6 - 0.8 * $k}]
        incr k
    }
    set k 0
    foreach name {node1 node2 node3 root} {
        set track(force,0,$name) [expr {$edge + 0.5 + 0.8 * $k}]
        set track(sense,1,$name) [expr {$sense_edge + 0.5 + 0.8 * $k}]
        incr k
    }
    for {set j 0} {$j < 16} {incr j} {
        set track(force,0,node0_$j) [expr {$edge + 0.5 + 0.8 * ($j + 4)}]
        set track(sense,1,node0_$j) [expr {$sense_edge + 0.5 + 0.8 * ($j + 4)}]
    }
    set track(sense,0,T4)   [expr {$sense_edge + 16.5}]
    set track(sense,0,t4_n) [expr {$sense_edge + 17.3}]
    foreach name {T0 t0_n T1 t1_n T2 t2_n T3 t3_n} k {0 1 2 3 4 5 6 7} {
        set track(sense,1,$name) [expr {$sense_edge - 0.5 - 0.8 * $k}]
    }

    # ------------------------------------------------------------------------
    # Rset
    # ------------------------------------------------------------------------
    # 68 units in series between two dummies. F sits on a bottom head, so odd taps lie on top
    # junctions and even ones on bottom junctions; r68 is the last unit's bottom head.
    set rset [res xrset 67.0 $rset_y 3.225 70]
    set bodies [dict get $rset bodies]
    set head(top)    [dict get $rset top]
    set head(bottom) [dict get $rset bottom]
    for {set k 1} {$k < 68} {incr k} {
        set y [expr {$k % 2 ? $head(top) : $head(bottom)}]
        wire metal1 0.5 [lindex $bodies $k] $y [lindex $bodies [expr {$k + 1}]] $y
    }
    wire metal1 0.5 [lindex $bodies 68] $head(bottom) [expr {[column_x 31] - 0.22}] $head(bottom)

    # dummies and the guard to VSS, the right one onto the trees' VSS line
    set vss_x  134.3
    set vdd_x  136.9
    set rset_guard [dict get $rset guard]
    foreach y [list $head(top) $head(bottom)] {
        wire metal1 0.5 $rset_guard $y [lindex $bodies 0] $y
    }
    set last [lindex $bodies 69]
    wire metal1 0.5 $last $head(bottom) $last $head(top)
    wire metal1 0.5 $last $head(bottom) $vss_x $head(bottom)
    via via1 $vss_x $head(bottom)
    via via1 $rset_guard $head(bottom)
    drop $rset_guard $head(bottom) $vss

    # F rises on metal4, further off the substrate than metal2
    set x [lindex $bodies 1]
    stack $x $head(bottom) 1 4
    wire metal4 0.3 $x $head(bottom) $x $channel(F)
    via via3 $x $channel(F)
    lappend ends(F) $x

    # ------------------------------------------------------------------------
    # Tap trees
    # ------------------------------------------------------------------------
    # Level 0: each tap's strap on the left stripes of both trees, the pair's node on the right.
    # Both stop at the gates, as a tap line beside its node line over the whole switch put
    # 8 fF between them on every tap.
    foreach tree {force sense} prefix {fa sa} {
        lassign $kind($tree) ntype ptype lp wn wp
        set rows_here $rows($tree,0)
        for {set i 0} {$i < 32} {incr i} {
            set x [column_x $i]
            set stripes($tree,$i) [gate_column x${prefix}0_$i $x $rows_here [list $ntype $ptype $lp] $wn $wp 1]
            lassign $stripes($tree,$i) stripe_n stripe_p offset top_n bottom_p
            via via1 [expr {$x - $offset}] $bottom_p
            via via1 [expr {$x - 0.22}] $stripe_n
            lassign [expr {$i >= 16 ? "T4 t4_n" : "t4_n T4"}] gate_n gate_p
            tree_land $tree,0,$gate_n [expr {$x + 0.65}] $track($tree,0,$gate_n) [dict get $rows_here gate_n]
            tree_land $tree,0,$gate_p [expr {$x + 1.08}] $track($tree,0,$gate_p) [dict get $rows_here gate_p]
            set group [expr {$tree eq "force" ? 0 : 1}]
            tree_land $tree,$group,${prefix}0_[expr {$i % 16}] [expr {$x + 0.22}] \
                $track($tree,$group,node0_[expr {$i % 16}]) $top_n $bottom_p
        }
    }
    for {set i 0} {$i < 32} {incr i} {
        set k [expr {37 + $i}]
        set x [expr {[column_x $i] - 0.22}]
        via via1 $x [expr {$k % 2 ? $head(top) : $head(bottom)}]
        column_line $x {*}[lrange $stripes(force,$i) 0 0] {*}[lrange $stripes(force,$i) 4 4] \
            {*}[lrange $stripes(sense,$i) 0 0] {*}[lrange $stripes(sense,$i) 4 4]
    }

    # Levels 1 to 4: the force tree's slots are columns -32 to -1, the sense tree's its
    # level-0 columns. The input takes the left stripe, whose line rises to the sense tree's
    # level-0 nodes clear of the lines coming down from level 0.
    foreach tree {force sense} prefix {fa sa} root {VCM sense} group {0 1} shift {-32 0} {
        lassign $kind($tree) ntype ptype lp wn wp
        set rows_here $rows($tree,$group)
        for {set level 1} {$level <= 4} {incr level} {
            set nodes [expr {16 >> $level}]
            for {set j 0} {$j < 2 * $nodes} {incr j} {
                set x [column_x [expr {[tree_slot $level $j] + $shift}]]
                set pair [gate_column x${prefix}${level}_$j $x $rows_here [list $ntype $ptype $lp] $wn $wp]
                lassign $pair stripe_n stripe_p offset
                via via1 [expr {$x - $offset}] $stripe_p
                via via1 [expr {$x - 0.22}] $stripe_n
                set input  ${prefix}[expr {$level - 1}]_$j
                set output [expr {$level == 4 ? $root : "${prefix}${level}_[expr {$j % $nodes}]"}]
                set class  [expr {$level == 4 ? "root" : "node$level"}]
                set from   [expr {$level == 1 ? "node0_$j" : "node[expr {$level - 1}]"}]
                tree_land $tree,$group,$input [expr {$x - 0.22}] $track($tree,$group,$from) $stripe_n $stripe_p
                tree_land $tree,$group,$output [expr {$x + 0.22}] $track($tree,$group,$class) $stripe_n $stripe_p
                set bit [expr {4 - $level}]
                lassign [expr {$j >= $nodes ? "T$bit t${bit}_n" : "t${bit}_n T$bit"}] gate_n gate_p
                tree_land $tree,$group,$gate_n [expr {$x + 0.65}] $track($tree,$group,$gate_n) \
                    [dict get $rows_here gate_n]
                tree_land $tree,$group,$gate_p [expr {$x + 1.08}] $track($tree,$group,$gate_p) \
                    [dict get $rows_here gate_p]
            }
        }
    }

    # inverters in the force band's free slots and left of it
    lassign $kind(inverter) ntype ptype lp wn wp
    set rows_here $rows(force,0)
    foreach bit {0 1 2 3 4} column {-1 -17 -33 -34 -35} {
        set x [column_x $column]
        lassign [gate_column xminv$bit $x $rows_here [list $ntype $ptype $lp] $wn $wp] stripe_n stripe_p
        rect metal1 [expr {$x - 0.335}] [dict get $rows_here base] [expr {$x - 0.105}] $stripe_n
        rect metal1 [expr {$x - 0.335}] $stripe_p [expr {$x - 0.105}] [dict get $rows_here ntap]
        tree_land force,0,t${bit}_n [expr {$x + 0.22}] $track(force,0,t${bit}_n) $stripe_n $stripe_p
        tree_land force,0,T$bit [expr {$x + 0.65}] $track(force,0,T$bit) [dict get $rows_here gate_n]
        tree_land force,0,T$bit [expr {$x + 1.08}] $track(force,0,T$bit) [dict get $rows_here gate_p]
    }

    # tie strips and wells, VSS and VDD lines at the right end
    foreach tree {force sense sense} group {0 0 1} left {-35 0 0} {
        set rows_here $rows($tree,$group)
        set x0 [expr {[column_x $left] - 1.0}]
        tie_strip ptap $x0 [expr {$vss_x + 0.3}] [dict get $rows_here base]
        tie_strip ntap $x0 [expr {$vdd_x + 0.3}] [dict get $rows_here ntap]
        rect nwell [expr {$x0 - 0.4}] [dict get $rows_here well] [expr {$vdd_x + 0.6}] [dict get $rows_here top]
        via via1 $vss_x [dict get $rows_here base]
        via via1 $vdd_x [dict get $rows_here ntap]
    }
    # The force switches reach 16 um from their tap strips, past the 15 um latch-up limit: a tap
    # strip in li runs between every two columns, ntap up from the PMOS and ptap down from the
    # NMOS, the latter short of the gate contacts.
    set rows_here $rows(force,0)
    set well_low [expr {[dict get $rows_here gate_p] + 0.32}]
    set well_high [dict get $rows_here ntap]
    set substrate_low [dict get $rows_here base]
    set substrate_high [expr {[dict get $rows_here gate_n] - 0.575}]
    for {set i -35} {$i < 32} {incr i} {
        set x [expr {[column_x $i] + 0.945}]
        foreach {contact diffusion y0 y1} [list nsc nsd $well_low $well_high psc psd $substrate_low $substrate_high] {
            rect $contact   [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
            rect $diffusion [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
            rect li         [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
        }
    }
    column_line $vss_x $vss [dict get $rows(force,0) base]
    via via2 $vss_x $vss
    set vdd_top [expr {$tracks_top + 0.3}]
    column_line $vdd_x [dict get $rows(sense,1) ntap] $vdd_top
    stack $vdd_x $vdd_top 2 4

    # gate lines from the force band down to the sense groups
    set x 61.6
    foreach net {T4 t4_n T0 t0_n T1 t1_n T2 t2_n T3 t3_n} group {0 0 1 1 1 1 1 1 1 1} {
        wire metal4 0.3 $x $tree_y(sense,$group,$net) $x $tree_y(force,0,$net)
        via via3 $x $tree_y(sense,$group,$net)
        via via3 $x $tree_y(force,0,$net)
        lappend tree_ends(sense,$group,$net) $x
        lappend tree_ends(force,0,$net) $x
        set x [expr {$x - 0.8}]
    }

    # trim bits and VCM at the right edge
    foreach net {T0 T1 T2 T3 T4 VCM} {
        set key force,0,$net
        lappend tree_ends($key) [expr {$width - 0.23}]
        set vtoi($net) $tree_y($key)
        pin metal3 $net [expr {$width - 0.5}] [expr {$tree_y($key) - 0.23}] $width [expr {$tree_y($key) + 0.23}]
    }

    # sense and VCM up to the loop pair B
    foreach net {sense VCM} x {53.6 63.2} key {sense,1,sense force,0,VCM} {
        wire metal4 0.3 $x $tree_y($key) $x $channel($net)
        via via3 $x $tree_y($key)
        via via3 $x $channel($net)
        lappend tree_ends($key) $x
        lappend ends($net) $x
    }

    foreach key [lsort [array names tree_ends]] {
        track $tree_y($key) [tcl::mathfunc::min {*}$tree_ends($key)] [tcl::mathfunc::max {*}$tree_ends($key)]
    }

    # ------------------------------------------------------------------------
    # Rows of the loop
    # ------------------------------------------------------------------------
    # lower row: Rset sinks interdigitated between dummies and their cascodes, class-AB stack
    # between dummies, loop pairs about their tails, fold, enable
    set edge 4.5
    set sink(xmsd0) [mos_row nfet_01v8_lvt xmsd0 [advance edge 2 1 0] $ground 0 w 8 l 2]
    foreach name {xm28a xm29a xm29b xm28b xmsd1} {
        set sink($name) [mos_row nfet_01v8_lvt $name [advance edge 2 1 0.53] $ground 0 w 8 l 2]
    }
    set m31 [mos_row nfet_01v8_lvt xm31 [advance edge 0.5 1 0.53] $ground 0 w 8 l 0.5]
    set m30 [mos_row nfet_01v8_lvt xm30 [advance edge 0.5 1 0.53] $ground 0 w 8 l 0.5]
    set sink(xmsd2) [mos_row nfet_01v8_lvt xmsd2 [advance edge 2 1 0.53] $ground 0 w 8 l 2]
    set m21 [mos_row nfet_01v8_lvt xm21 [advance edge 2   4 0.53] $ground 0 w 8 l 2 nf 4]
    set sink(xmsd3) [mos_row nfet_01v8_lvt xmsd3 [advance edge 2 1 0.53] $ground 0 w 8 l 2]
    set m22 [mos_row nfet_01v8_lvt xm22 [advance edge 1   4 0.03] $ground 0 w 2 l 1 nf 4]
    set m17 [mos_row nfet_01v8_lvt xm17 [advance edge 1   1 0.53] $ground 0 w 2 l 1]
    set m1a [mos_row nfet_01v8_lvt xm1a [advance edge 1   1 0.03] $ground 0 w 8 l 1]
    set m2a [mos_row nfet_01v8_lvt xm2a [advance edge 1   1 0.53] $ground 0 w 8 l 1]
    set m3a [mos_row nfet_01v8     xm3a [advance edge 2   2 0.03] $ground 0 w 8 l 2   nf 2]
    set m45 [mos_row nfet_01v8     xm45 [advance edge 2   2 0.53] $ground 0 w 8 l 2   nf 2]
    set m3b [mos_row nfet_01v8     xm3b [advance edge 2   2 0.53] $ground 0 w 8 l 2   nf 2]
    set m2b [mos_row nfet_01v8_lvt xm2b [advance edge 1   1 0.03] $ground 0 w 8 l 1]
    set m1b [mos_row nfet_01v8_lvt xm1b [advance edge 1   1 0.53] $ground 0 w 8 l 1]
    set m20 [mos_row nfet_01v8     xm20 [advance edge 2   2 0.03] $ground 0 w 8 l 2   nf 2]
    set m12 [mos_row nfet_01v8_lvt xm12 [advance edge 1   1 0.03] $ground 0 w 3 l 1]
    set m13 [mos_row nfet_01v8_lvt xm13 [advance edge 0.5 2 0.03] $ground 0 w 8 l 0.5 nf 2]
    set m14 [mos_row nfet_01v8_lvt xm14 [advance edge 1   2 0.03] $ground 0 w 3 l 1 nf 2]
    set m15 [mos_row nfet_01v8     xm15 [advance edge 0.5 4 0.03] $ground 0 w 8 l 0.5 nf 4]

    # enable group: the taller XM43, the other PMOS, the NMOS, each well kind 0.4 apart
    set m43 [mos_row pfet_01v8 xm43 [advance edge 0.15 1 -0.4] $ground 0 w 0.84 l 0.15]
    foreach name {xm35 xm36 xm38 xm39 xm40} overlap {0.03 0.53 0.53 0.53 0.53} {
        set enable($name) [mos_row pfet_01v8 $name [advance edge 0.15 1 $overlap] $ground 0 w 0.42 l 0.15]
    }
    foreach name {xm44 xm34 xm37 xm41 xm42} overlap {-0.4 0.53 0.53 0.53 0.53} {
        set enable($name) [mos_row nfet_01v8 $name [advance edge 0.15 1 $overlap] $ground 0 w 0.42 l 0.15]
    }

    # fold of the PMOS loop pair
    set m50a [mos_row nfet_01v8_lvt xm50a [advance edge 1 1 0.03] $ground 0 w 4 l 1]
    set m50b [mos_row nfet_01v8_lvt xm50b [advance edge 1 1 0.53] $ground 0 w 4 l 1]
    set m51a [mos_row nfet_01v8_lvt xm51a [advance edge 1 1 0.53] $ground 0 w 4 l 1]
    set m51b [mos_row nfet_01v8_lvt xm51b [advance edge 1 1 0.53] $ground 0 w 4 l 1]

    # lower row ties
    foreach device [list $sink(xm28a) $sink(xm29a) $sink(xm29b) $sink(xm28b) $m21 $m3a $m45 $m3b $m20 \
            $m12 $m14 $m43] {
        mos_tie $device
    }
    foreach name {xmsd0 xmsd1 xmsd2 xmsd3} {
        mos_dummy $sink($name)
    }
    foreach name {xm35 xm36 xm38 xm39 xm40 xm44 xm37 xm41 xm42} {
        mos_tie $enable($name)
    }
    foreach device [list $m50a $m50b $m51a $m51b] {
        mos_tie $device
    }
    foreach {first last} [list $sink(xmsd0) $m15 $m43 $enable(xm40) $enable(xm44) $m51b] {
        tie_line $first $last
    }
    # The force band leaves one way down, left of it; the enable group's VSS comes from
    # XC3's plate strip.
    rect metal1 2.46 [expr {$ground - 0.16}] [dict get $sink(xmsd0) x] [expr {$ground + 0.16}]
    via via1 2.6 $ground
    drop 2.6 $ground $vss

    # The enable PMOS tie line takes VDD from the force tree's ntap strip below: a riser to the
    # rail would cross XC3's VSS strap.
    set x [dict get $m43 x]
    set ntap [dict get $rows(force,0) ntap]
    via via1 $x $ground
    via via1 $x $ntap
    column_line $x $ntap $ground

    # lower row gates
    foreach {device net} [list $sink(xm28a) gate_n $m30 VBN $m31 VBN $m1a F $m2a Z $m1b VCM $m2b sense \
            $m3a vbn_tail $m20 vbn_tail $m12 turn $m13 VBN $m14 turn $m15 VBN $m43 EN $enable(xm35) EN \
            $enable(xm44) EN $enable(xm37) en_n] {
        lassign [mos_gate $device] x y
        land $net $x $y
    }
    gate_bar $sink(xm28a) [dict get $sink(xm28a) x] [gate_end $sink(xm28b)]
    gate_bar $m3a [dict get $m3a x] [gate_end $m3b]
    mos_diode $m45
    gate_bar $enable(xm35) [dict get $enable(xm35) x] [gate_end $enable(xm40)]
    gate_bar $enable(xm44) [dict get $enable(xm44) x] [gate_end $enable(xm34)]
    gate_bar $enable(xm37) [dict get $enable(xm37) x] [gate_end $enable(xm42)]

    # fold diodes and their copies
    foreach {diode copy net out} [list $m50a $m50b pd_f diode_z $m51a $m51b pd_z diode_fb] {
        mos_diode $diode [gate_end $copy]
        lassign [mos_gate $diode] x y
        land $net $x $y
        lassign [mos_strap $copy 1] x y
        land $out $x $y
    }

    # lower row drains
    foreach {device parity part net} [list $m30 1 far F $m31 1 far O $m17 0 full gate_n \
            $m17 1 full gate_p $m1a 1 far diode_fb $m2a 1 far diode_z $m1b 1 far diode_fb \
            $m2b 1 far diode_z $m20 1 full bias_a \
            $m13 1 far turn $m15 1 far gate_n $m43 1 full en_n] {
        lassign [mos_strap $device $parity $part] x y
        land $net $x $y
    }
    # A strap on a 0.42 um column is shorter than one via: each takes a single via1.
    foreach {name stripe net} {xm35 1 vbp_on xm36 1 gate_p xm38 1 diode_fb xm39 1 diode_z
            xm40 1 bias_a xm44 1 en_n xm34 0 vbp_on xm34 1 VBP xm37 1 gate_n xm41 1 turn
            xm42 1 bias_b} {
        set device $enable($name)
        set x [lindex [dict get $device stripes] $stripe]
        set y [expr {([dict get $device near] + [dict get $device far]) / 2}]
        via via1 $x $y
        land $net $x $y
    }

    # sink drains: F fingers on the near half, O fingers on the far half, out to the cascodes
    drains_to_cascodes sink [list f near xm28a xm28b $m30 o far xm29a xm29b $m31]

    # cascode sources
    bridge $m12 $m13
    mos_strap $m13 0 near

    # stack_n, bias_b
    mos_diode $m21
    lassign [mos_strap $m21 1] stack_x
    mos_diode $m22 [gate_end $m17]
    mos_strap $m22 0 near
    set y [expr {[dict get $m22 near] + 0.5}]
    wire metal2 0.28 $stack_x $y [lindex [dict get $m22 stripes] 0] $y
    set x [expr {([lindex [dict get $m22 stripes] 1] + [lindex [dict get $m22 stripes] 2]) / 2}]
    via via1 $x [dict get $m22 gate]
    land bias_b $x [dict get $m22 gate]

    # tails and pull_down
    foreach device [list $m1a $m2a $m2b $m1b] {
        mos_strap $device 0 near
    }
    mos_strap $m3a 1
    mos_strap $m3b 1
    mos_strap $m14 1
    mos_strap $m15 0 near
    set y [expr {$ground + 1.5}]
    wire metal2 0.28 [lindex [dict get $m1a stripes] 0] $y [lindex [dict get $m3a stripes] 1] $y
    wire metal2 0.28 [lindex [dict get $m3b stripes] 1] $y [lindex [dict get $m1b stripes] 0] $y
    wire metal2 0.28 [lindex [dict get $m14 stripes] 1] $y [lindex [dict get $m15 stripes] 0] $y

    # upper row: Rset mirror interdigitated between dummies and its cascodes, class-AB stack
    # between dummies, loop amplifier loads over their cascodes
    set edge 0.6
    set mirror(xmmd0) [mos_row pfet_01v8_lvt xmmd0 [advance edge 2 1 0] $supply 1 w 16 l 2]
    foreach name {xm24a xm25a xm25b xm24b xmmd1} {
        set mirror($name) [mos_row pfet_01v8_lvt $name [advance edge 2 1 0.53] $supply 1 w 16 l 2]
    }
    set m27 [mos_row pfet_01v8_hvt xm27 [advance edge 0.5 1 0.53] $supply 1 w 16 l 0.5]
    set m26 [mos_row pfet_01v8_hvt xm26 [advance edge 0.5 1 0.53] $supply 1 w 16 l 0.5]
    set mirror(xmmd2) [mos_row pfet_01v8_lvt xmmd2 [advance edge 2 1 0.53] $supply 1 w 16 l 2]
    set m18 [mos_row pfet_01v8_lvt xm18 [advance edge 2   4 0.53] $supply 1 w 16 l 2 nf 4]
    set mirror(xmmd3) [mos_row pfet_01v8_lvt xmmd3 [advance edge 2 1 0.53] $supply 1 w 16 l 2]
    set m19 [mos_row pfet_01v8_lvt xm19 [advance edge 0.5 4 0.03] $supply 1 w 8 l 0.5 nf 4]
    set m16 [mos_row pfet_01v8_lvt xm16 [advance edge 0.5 1 0.53] $supply 1 w 8 l 0.5]
    set m8  [mos_row pfet_01v8_lvt xm8  [advance edge 1   2 0.03] $supply 1 w 4 l 1 nf 2]
    set m4  [mos_row pfet_01v8_lvt xm4  [advance edge 1   2 0.53] $supply 1 w 4 l 1 nf 2]
    set m6  [mos_row pfet_01v8_lvt xm6  [advance edge 1   2 0.53] $supply 1 w 4 l 1 nf 2]
    set m10 [mos_row pfet_01v8_lvt xm10 [advance edge 1   1 0.03] $supply 1 w 4 l 1]
    set m23 [mos_row pfet_01v8     xm23 [advance edge 2   1 0.03] $supply 1 w 4 l 2]
    set m46 [mos_row pfet_01v8     xm46 [advance edge 2   1 0.53] $supply 1 w 4 l 2]
    set m47  [mos_row pfet_01v8     xm47  [advance edge 2   1 0.53] $supply 1 w 4  l 2]
    set m48a [mos_row pfet_01v8_lvt xm48a [advance edge 0.5 1 0.03] $supply 1 w 8  l 0.5]
    set m48b [mos_row pfet_01v8_lvt xm48b [advance edge 0.5 1 0.53] $supply 1 w 8  l 0.5]
    foreach name {xm49a xm49b xm49c xm49d} overlap {0.03 0.53 0.53 0.53} {
        set switch($name) [mos_row pfet_01v8_lvt $name [advance edge 0.5 1 $overlap] $supply 1 w 16 l 0.5]
    }

    # XM9's outer source lies under XM8's drain.
    set edge [expr {[dict get $m8 x] + 0.79 - 1.625}]
    set m9  [mos_row pfet_01v8 xm9  [advance edge 0.5 2 0]    $cascodes 1 w 4 l 0.5 nf 2]
    set m5  [mos_row pfet_01v8 xm5  [advance edge 0.5 2 0.53] $cascodes 1 w 4 l 0.5 nf 2]
    set m7  [mos_row pfet_01v8 xm7  [advance edge 0.5 2 0.53] $cascodes 1 w 4 l 0.5 nf 2]
    set m11 [mos_row pfet_01v8 xm11 [advance edge 0.5 1 0.53] $cascodes 1 w 4 l 0.5]

    # Fill the notch between the stack's well and the cascodes': it is under the nwell spacing.
    rect nwell [expr {[dict get $m16 x] + 1.0}] [expr {$supply + 0.265 - 9.84}] \
        [expr {[dict get $m9 x] - 1.4}] [expr {$cascodes + 0.4}]

    # upper row ties
    foreach device [list $mirror(xm24a) $mirror(xm25a) $mirror(xm25b) $mirror(xm24b) $m18 $m8 $m4 $m6 \
            $m10 $m23 $m46 $m47] {
        mos_tie $device
    }
    foreach name {xmmd0 xmmd1 xmmd2 xmmd3} {
        mos_dummy $mirror($name)
    }
    tie_line $m9 $m11
    tie_line $mirror(xmmd0) $switch(xm49d)

    # VDD strap, stacked off XM18's centre, which is its drain
    rect metal3 [expr {[dict get $mirror(xmmd0) x] - [dict get $mirror(xmmd0) half_width]}] [expr {$supply - 0.5}] \
        [expr {[dict get $m46 x] + [dict get $m46 half_width]}] [expr {$supply + 0.5}]
    foreach x [list [dict get $mirror(xmmd0) x] [dict get $mirror(xm25a) x] [dict get $mirror(xmmd1) x] \
            [expr {[dict get $m18 x] - 2.0}] [dict get $m16 x] [dict get $m10 x] [dict get $m23 x] [dict get $m46 x]] {
        stack $x $supply 1 3
    }

    # straps up to the rail
    foreach x {21.5 46.5} {
        wire metal3 1.0 $x $supply $x $vdd
    }

    # upper row gates
    foreach {device net} [list $mirror(xm24a) gate_p $m26 VBP $m27 VBP $m8 diode_fb $m9 VBP \
            $m23 vbp_on] {
        lassign [mos_gate $device] x y
        land $net $x $y
    }
    gate_bar $mirror(xm24a) [dict get $mirror(xm24a) x] [gate_end $mirror(xm24b)]
    gate_bar $m8 [dict get $m8 x] [gate_end $m4]
    gate_bar $m9 [dict get $m9 x] [gate_end $m11]
    gate_bar $m23 [dict get $m23 x] [gate_end $m47]

    # PMOS loop pair: F, Z on its own track, the switch on the tails' bias
    foreach {device net} [list $m48a F $m48b z_pair $switch(xm49a) vbn_tail] {
        lassign [mos_gate $device] x y
        land $net $x $y
    }
    gate_bar $switch(xm49a) [dict get $switch(xm49a) x] [gate_end $switch(xm49d)]
    foreach {device net} [list $m48a pd_f $m48b pd_z $switch(xm49a) dump $switch(xm49b) dump \
            $switch(xm49c) dump $switch(xm49d) dump] {
        lassign [mos_strap $device 1 far] x y
        land $net $x $y
    }

    # ptail across the group's guard halves
    mos_strap $m47 1 near
    foreach device [list $m48a $m48b $switch(xm49a) $switch(xm49b) $switch(xm49c) $switch(xm49d)] {
        mos_strap $device 0 near
    }
    set y [expr {$supply - 1.5}]
    wire metal2 0.28 [lindex [dict get $m47 stripes] 1] $y [lindex [dict get $switch(xm49d) stripes] 0] $y

    # Z's own track leaves Z's over metal4, clear of vbp_on on Z's height
    set x 58.0
    wire metal4 0.3 $x $channel(Z) $x $channel(z_pair)
    via via3 $x $channel(Z)
    via via3 $x $channel(z_pair)
    lappend ends(Z) $x
    lappend ends(z_pair) $x

    # diode_z leaves its bar beyond XM10, clear of the cascodes
    set x [expr {[dict get $m10 x] + 1.17}]
    gate_bar $m6 [expr {[lindex [dict get $m6 stripes] 0] - 0.14}] [expr {$x + 0.14}]
    via via1 $x [dict get $m10 gate]
    land diode_z $x [dict get $m10 gate]

    # upper row drains
    foreach {device parity part net} [list $m26 1 far F $m27 1 far O $m16 0 near gate_p \
            $m16 1 far gate_n $m19 1 far bias_a $m9 1 far gate_p $m5 1 far diode_fb \
            $m7 1 far diode_z $m11 1 full turn $m23 1 full bias_b $m46 1 full vbn_tail] {
        lassign [mos_strap $device $parity $part] x y
        land $net $x $y
    }

    # mirror drains as the sinks'
    drains_to_cascodes mirror [list f near xm24a xm24b $m26 o far xm25a xm25b $m27]

    # cascode sources
    foreach {load lower} [list $m8 $m9 $m4 $m5 $m6 $m7 $m10 $m11] {
        lassign [mos_strap $load 1] drain_x drain_y
        set source_x [lindex [dict get $lower stripes] 0]
        set source_y [lindex [mos_strap $lower 0 near] 1]
        wire metal2 0.28 $drain_x $drain_y $drain_x $jog
        wire metal2 0.28 $drain_x $jog $source_x $jog
        wire metal2 0.28 $source_x $jog $source_x $source_y
    }

    # stack_p, bias_a
    mos_diode $m18
    lassign [mos_strap $m18 1] stack_x
    mos_diode $m19 [gate_end $m16]
    mos_strap $m19 0 near
    set y [expr {$supply - 2.5}]
    wire metal2 0.28 $stack_x $y [lindex [dict get $m19 stripes] 0] $y

    # Compensation: each 48 um resistor is two 24 um units joined at their bottom heads, its
    # gate end and its plate end on top heads, beside the two plates.
    set plate_size 21.2
    set half [expr {$plate_size / 2}]
    set centre(c2) [expr {$width - 0.5 - $half - 0.93}]
    set centre(c3) [expr {$centre(c2) - $plate_size - 3.06}]
    set comp [res xrcomp [expr {$centre(c3) - $half - 5.55}] $cap_y 24 4]
    mim xc3 $centre(c3) $cap_y $plate_size $plate_size
    set c2 [mim xc2 $centre(c2) $cap_y $plate_size $plate_size]
    lassign [dict get $comp bodies] comp_p end_p end_n comp_n
    set top    [dict get $comp top]
    set bottom [dict get $comp bottom]
    foreach {x0 x1} [list $comp_p $end_p $end_n $comp_n] {
        wire metal1 0.5 $x0 $bottom $x1 $bottom
    }
    foreach {x net} [list $end_p gate_p $end_n gate_n] {
        via via1 $x $top
        land $net $x $top
    }
    foreach x [list $comp_p $comp_n] {
        stack $x $top 1 4
    }
    wire metal4 0.5 $comp_n $top $centre(c3) $top
    wire metal4 0.5 $centre(c3) $top $centre(c3) [expr {$cap_y + $half - 0.9}]
    set over [expr {$top + 1.0}]
    wire metal4 0.5 $comp_p $top $comp_p $over
    wire metal4 0.5 $comp_p $over $centre(c2) $over
    wire metal4 0.5 $centre(c2) $over $centre(c2) [expr {$cap_y + $half - 0.9}]

    # Each bottom plate's metal4 strip lies 0.26 inside its cell box: XC3's runs down to VSS,
    # which the resistors' guard joins below the plate, and XC2's up to VDD.
    foreach cap {c3 c2} {
        set strip($cap) [expr {$centre($cap) + $half + 0.67}]
    }
    # The guard's stack sits on its left side, above the channel tracks that pass under the resistor.
    set under [expr {$cap_y - 11.4}]
    wire metal4 0.48 $strip(c3) [expr {$cap_y - $half}] $strip(c3) $vss
    via via3 $strip(c3) $vss
    via via3 $strip(c3) $channel(dump)
    lappend ends(dump) $strip(c3)
    set x [dict get $comp guard]
    stack $x $under 1 4
    wire metal4 0.5 $x $under $strip(c3) $under
    wire metal4 0.48 $strip(c2) [expr {$cap_y + $half}] $strip(c2) $vdd
    via via3 $strip(c2) $vdd

    # XC2's strip also feeds the trees' VDD line, XC3's the enable group's tie line
    wire metal4 0.48 $strip(c2) [expr {$cap_y - $half}] $strip(c2) $vdd_top
    wire metal4 0.48 $strip(c2) $vdd_top $vdd_x $vdd_top
    set x [dict get $enable(xm42) x]
    stack $x $ground 1 4
    wire metal4 0.48 $strip(c3) $ground $x $ground

    # lead capacitor under the string's far end: O into its top plate, Z into its bottom plate's strip
    set lead   13.7
    set lead_x 24.0
    set c1 [mim xc1 $lead_x 10.0 $lead $lead]
    set plate(c1) [expr {$lead_x + $lead / 2 - 1.23}]
    set strip(c1) [expr {$lead_x + $lead / 2 + 0.67}]
    foreach {net x wire_width reach} [list O $plate(c1) 0.5 0.5 Z $strip(c1) 0.48 0.2] {
        wire metal4 $wire_width $x $channel($net) $x [expr {[dict get $c1 plate] - $reach}]
        via via3 $x $channel($net)
        lappend ends($net) $x
    }

    # rails
    rect metal3 0 [expr {$vss - 0.5}] $width [expr {$vss + 0.5}]
    rect metal3 0 [expr {$vdd - 0.5}] $width [expr {$vdd + 0.5}]

    # ports
    pin metal3 VDD 0 [expr {$vdd - 0.5}] 1.0 [expr {$vdd + 0.5}]
    pin metal3 VSS 0 [expr {$vss - 0.5}] 1.0 [expr {$vss + 0.5}]
    foreach net {F O Z VBN VBP EN} {
        lappend ends($net) 0.23
        pin metal3 $net 0 [expr {$channel($net) - 0.23}] 0.5 [expr {$channel($net) + 0.23}]
    }

    # tracks
    foreach net [lsort [array names ends]] {
        track $channel($net) [tcl::mathfunc::min {*}$ends($net)] [tcl::mathfunc::max {*}$ends($net)]
    }

    # The cell is written before it is saved: saving under a path renames it.
}

proc draw_bias {} {
    # floor plan: sinks and inverter NMOS on one guard line, inverter PMOS above
    # the channel with their gates facing it
    set sink_y 3.0
    set sink_pitch 5.72
    set vss 0.37
    set vdd 18.4
    set channel(IBIAS) 7.0
    set channel(IB_BS) 7.8
    set channel(IB_HP) 8.6
    set channel(IB_BP) 9.4
    set channel(IB_LP) 10.2
    set channel(IB_AP) 11.0
    set channel(RST_N) 11.8
    set channel(RSTB)  12.6
    set channel(RSTN)  13.4

    # the reference and its five copies in one row, one orientation
    set x 4.0
    foreach {name net} {xmref IBIAS xmbs IB_BS xmhp IB_HP xmbp IB_BP xmlp IB_LP xmap IB_AP} {
        set sink($name) [mos sky130_fd_pr__nfet_01v8 $name $x $sink_y 0 w 4 l 2 nf 2]
        set sink_net($name) $net
        set x [expr {$x + $sink_pitch}]
    }

    # reset buffer
    set m1n [mos sky130_fd_pr__nfet_01v8 xmi1n 38.0 1.21  0 w 0.42 l 0.15]
    set m2n [mos sky130_fd_pr__nfet_01v8 xmi2n 41.0 1.42  0 w 0.84 l 0.15]
    set m1p [mos sky130_fd_pr__pfet_01v8 xmi1p 38.0 15.56 1 w 0.84 l 0.15]
    set m2p [mos sky130_fd_pr__pfet_01v8 xmi2p 42.1 15.98 1 w 1.68 l 0.15]
    rect nwell 36.9 14.0 43.2 [expr {15.98 + 0.84 + 0.92}]

    # sources on the body, gates and drains to the channel
    foreach name [array names sink] {
        mos_tie $sink($name)
        lassign [mos_gate $sink($name)] x y
        drop $x $y $channel(IBIAS)
        lassign [mos_strap $sink($name) 1] x y
        drop $x $y $channel($sink_net($name))
    }
    foreach {device gate drain} [list $m1n RST_N RSTB $m2n RSTB RSTN $m1p RST_N RSTB $m2p RSTB RSTN] {
        mos_tie $device
        lassign [mos_gate $device] x y
        drop $x $y $channel($gate)
        set x [lindex [dict get $device stripes] 1]
        set y [expr {([dict get $device near] + [dict get $device far]) / 2}]
        via via1 $x $y
        drop $x $y $channel($drain)
    }

    # tracks, from the left edge where they are ports
    track $channel(IBIAS) 0.5 [lindex [dict get $sink(xmap) stripes] 0]
    foreach name {xmbs xmhp xmbp xmlp xmap} {
        track $channel($sink_net($name)) 0.5 [dict get $sink($name) x]
    }
    track $channel(RST_N) 0.5 [lindex [dict get $m1p stripes] 0]
    track $channel(RSTB) [lindex [dict get $m1n stripes] 1] [lindex [dict get $m2p stripes] 0]
    track $channel(RSTN) 0.5 [lindex [dict get $m2p stripes] 1]

    # rails
    rect metal3 0 [expr {$vss - 0.5}] 43.2 [expr {$vss + 0.5}]
    rect metal3 0 [expr {$vdd - 0.5}] 43.2 [expr {$vdd + 0.5}]
    foreach device [list $sink(xmref) $sink(xmbs) $sink(xmhp) $sink(xmbp) $sink(xmlp) $sink(xmap) $m1n $m2n] {
        stack [dict get $device x] $vss 1 3
    }
    foreach device [list $m1p $m2p] {
        set x [dict get $device x]
        stack $x [dict get $device guard] 1 3
        wire metal3 0.5 $x [dict get $device guard] $x $vdd
    }

    # ports
    pin metal3 VSS 0 [expr {$vss - 0.5}] 1.0 [expr {$vss + 0.5}]
    pin metal3 VDD 0 [expr {$vdd - 0.5}] 1.0 [expr {$vdd + 0.5}]
    foreach net {IBIAS IB_BS IB_HP IB_BP IB_LP IB_AP RST_N RSTN} {
        pin metal3 $net 0.5 [expr {$channel($net) - 0.23}] 1.0 [expr {$channel($net) + 0.23}]
    }
}

# ============================================================================
# Leaves
# ============================================================================

foreach leaf {follower input classab vtoi} {
    load ramuf_ddta_$leaf -silent
    draw_$leaf
}

# ============================================================================
# DDTA
# ============================================================================

load ramuf_ddta -silent

# A leaf's origin goes to (x, y): its Magic box reaches past the GDS one where
# a well overhangs, so the lower-left corner would shift it.
proc leaf {cell x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
}

# metal3 stub, metal4 line, metal5 line
proc stub {y x0 x1} {
    rect metal3 $x0 [expr {$y - 0.23}] $x1 [expr {$y + 0.23}]
}

proc line {x y0 y1} {
    rect metal4 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
}

proc bus {y x0 x1} {
    rect metal5 $x0 [expr {$y - 0.8}] $x1 [expr {$y + 0.8}]
}

proc strap {x y0 y1} {
    rect metal4 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] $y1
}

# supply rail of a leaf up to a metal5 strap
proc tap_strap {x y} {
    via via3 $x $y
    via4 $x $y
}

proc via4 {x y} {
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# stub from a leaf's edge port to a line, with its via
proc join {y x0 x1} {
    stub $y $x0 $x1
    via via3 $x1 $y
}

# floor plan: the V-to-I along the bottom, input, class-AB and follower above,
# with a channel on the left and one between each pair of upper leaves
set lift         $vtoi(lift)
set channel_left 12.0
set row          [expr {102.0 + $lift}]
set vi_x         $channel_left
set in_x         $channel_left
set ab_x         [expr {$in_x + 62.79 + 8.0}]
set fo_x         [expr {$ab_x + 30.5 + 8.0}]
set vi_right     [expr {$vi_x + 147.0}]
set right        [expr {max($fo_x + 37.0, $vi_right + 0.5)}]
set top          [expr {$row + 47.08}]

leaf ramuf_ddta_vtoi     $vi_x 0
leaf ramuf_ddta_input    $in_x $row
leaf ramuf_ddta_classab  $ab_x $row
leaf ramuf_ddta_follower $fo_x $row

# leaf port heights
set in_right [expr {$in_x + 62.79}]
set ab_right [expr {$ab_x + 30.5}]

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
# VSS on metal4 at x 1 and VDD at x 3 in the left channel
strap 1.0 0.0 [expr {$row + 1.3}]
strap 3.0 [expr {95.0 + $lift}] [expr {$row + 44.82}]
join 0.5 $vi_x 1.0
join [expr {95.5 + $lift}] $vi_x 3.0
rect metal3 1.0 0.0 $vi_x 1.0
rect metal3 3.0 [expr {95.0 + $lift}] $vi_x [expr {96.0 + $lift}]
rect metal3 1.0 $row $in_x [expr {$row + 1.0}]
via via3 1.0 [expr {$row + 0.5}]
rect metal3 3.0 [expr {$row + 43.52}] $in_x [expr {$row + 44.52}]
via via3 3.0 [expr {$row + 44.02}]

# VSS rails of the upper leaves
rect metal3 $in_right $row $ab_x [expr {$row + 1.0}]
rect metal3 $ab_right $row 119.7 [expr {$row + 1.0}]
via via3 119.5 [expr {$row + 0.5}]
strap 119.5 $row [expr {$row + 23.67}]
rect metal3 119.3 [expr {$row + 22.67}] $fo_x [expr {$row + 23.67}]
via via3 119.5 [expr {$row + 23.17}]

# VDD rails of the upper leaves
rect metal3 $in_right [expr {$row + 43.52}] 78.2 [expr {$row + 44.52}]
via via3 78.0 [expr {$row + 44.02}]
strap 78.0 [expr {$row + 40.5}] [expr {$row + 44.52}]
rect metal3 77.8 [expr {$row + 40.5}] $ab_x [expr {$row + 41.5}]
via via3 78.0 [expr {$row + 41.0}]
rect metal3 $ab_right [expr {$row + 40.5}] 114.7 [expr {$row + 41.5}]
via via3 114.5 [expr {$row + 41.0}]
strap 114.5 [expr {$row + 40.5}] [expr {$row + 47.08}]
rect metal3 114.3 [expr {$row + 46.08}] [expr {$fo_x + 1.5}] [expr {$row + 47.08}]
via via3 114.5 [expr {$row + 46.58}]

# Metal5 straps over the upper leaves' rails, so that no leaf hangs on the rails of another
set strap_vss [expr {$row + 0.5}]
set strap_vdd [expr {$row + 44.02}]
bus $strap_vss 0.5 120.0
bus $strap_vdd 2.5 115.0
foreach x {1.0 119.5} {
    via4 $x $strap_vss
}
foreach x {3.0 78.0 114.5} {
    via4 $x $strap_vdd
}
foreach offset {6.0 20.0 34.0 48.0 60.0} {
    tap_strap [expr {$in_x + $offset}] $strap_vss
    tap_strap [expr {$in_x + $offset}] $strap_vdd
}
foreach offset {3.0 15.0 27.0} {
    tap_strap [expr {$ab_x + $offset}] $strap_vss
}

# ----------------------------------------------------------------------------
# Between input and class-AB
# ----------------------------------------------------------------------------
set o1_x    76.0
set vba_x   77.5
set vbp_x   79.0
set vbn_x   80.5
set gap_vbn [expr {$row - 3.6}]
set gap_vbp [expr {$row - 2.6}]

line $o1_x  [expr {$row + 9.6}]  [expr {$row + 31.6}]
join [expr {$row + 9.6}]  $in_right $o1_x
join [expr {$row + 31.6}] $ab_x     $o1_x

line $vba_x [expr {$row + 32.4}] [expr {$row + 35.02}]
join [expr {$row + 35.02}] $in_right $vba_x
join [expr {$row + 32.4}]  $ab_x     $vba_x

line $vbp_x $gap_vbp [expr {$row + 36.62}]
join [expr {$row + 36.62}] $in_right $vbp_x
join [expr {$row + 34.8}]  $ab_x     $vbp_x

line $vbn_x $gap_vbn [expr {$row + 11.4}]
join [expr {$row + 11.4}] $in_right $vbn_x
join [expr {$row + 9.4}]  $ab_x     $vbn_x

# ----------------------------------------------------------------------------
# VBN and VBP down to the V-to-I
# ----------------------------------------------------------------------------
join $gap_vbn 8.0 $vbn_x
via via3 8.0 $gap_vbn
line 8.0 [expr {60.0 + $lift}] $gap_vbn
join [expr {60.0 + $lift}] $vi_x 8.0

join $gap_vbp 10.0 $vbp_x
via via3 10.0 $gap_vbp
line 10.0 [expr {60.8 + $lift}] $gap_vbp
join [expr {60.8 + $lift}] $vi_x 10.0

# VBN under the class-AB to the follower, clear of its Miller capacitor
stub $gap_vbn $vbn_x 117.5
via via3 117.5 $gap_vbn
line 117.5 $gap_vbn [expr {$row + 27.4}]
join [expr {$row + 27.4}] [expr {$fo_x + 0.27}] 117.5

# ----------------------------------------------------------------------------
# Z to the follower, the V-to-I and the feedback input
# ----------------------------------------------------------------------------
# The bus runs in the gap under the upper leaves: over the input MIMs it would
# couple z into both gates.
set z_y [expr {$row - 5.2}]
join [expr {$row + 30.0}] $ab_right 116.0
line 116.0 $z_y [expr {$row + 37.6}]
join [expr {$row + 37.6}] [expr {$fo_x + 0.27}] 116.0
via4 116.0 $z_y
bus $z_y 0.0 116.0
via4 6.0 $z_y
line 6.0 [expr {52.8 + $lift}] [expr {$row + 13.63}]
join [expr {52.8 + $lift}] $vi_x 6.0
join [expr {$row + 13.63}] $in_x 6.0

# ----------------------------------------------------------------------------
# W from the follower output to its inverting input
# ----------------------------------------------------------------------------
set w_y  [expr {$row + 40.0}]
set out_x [expr {$fo_x + 21.41}]
join [expr {$row + 36.8}] [expr {$fo_x + 0.27}] 118.5
line 118.5 [expr {$row + 36.8}] $w_y
via4 118.5 $w_y
bus $w_y 118.5 $right
via via3 $out_x $w_y
via4 $out_x $w_y

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# signals on the left and right edges, supplies on the channel lines
pin metal3 O    0.0 [expr {53.37 + $lift}] $vi_x [expr {53.83 + $lift}]
pin metal3 VBP  0.0 [expr {60.57 + $lift}] 10.0 [expr {61.03 + $lift}]
pin metal3 EN   0.0 [expr {61.37 + $lift}] $vi_x [expr {61.83 + $lift}]
pin metal3 Y3   0.0 [expr {$row + 1.37}]  $in_x [expr {$row + 1.83}]
pin metal2 RSTN 0.0 [expr {$row + 21.76}] $in_x [expr {$row + 22.76}]
pin metal3 Y1   0.0 [expr {$row + 30.39}] $in_x [expr {$row + 31.39}]
pin metal3 Y2   0.0 [expr {$row + 42.69}] $in_x [expr {$row + 43.15}]
pin metal5 Z    0.0 [expr {$z_y - 0.8}] 1.6 [expr {$z_y + 0.8}]
pin metal5 W    [expr {$right - 1.6}] [expr {$w_y - 0.8}] $right [expr {$w_y + 0.8}]
foreach net {VCM T0 T1 T2 T3 T4} {
    pin metal3 $net $vi_right [expr {$vtoi($net) - 0.23}] $right [expr {$vtoi($net) + 0.23}]
}
pin metal4 VSS 0.5 0.0 1.5 2.0
pin metal4 VDD 2.5 [expr {$row + 42.5}] 3.5 [expr {$row + 44.52}]

gds write ramuf_ddta.gds

# ============================================================================
# Bias cell
# ============================================================================
# Drawn apart from the DDTA: the filter places it beside the five DDTAs.

load ramuf_bias -silent
draw_bias
gds write ramuf_bias.gds
quit -noprompt
