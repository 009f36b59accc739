# mux4 layout

# Scratch folder for generated device views
set root [pwd]
set scratch $root/build/layout/mux4_devices
file delete -force $scratch
file mkdir $scratch
addpath $scratch
set wires {}
puts "mux4: generating devices"

# Internal units of 5 nm
proc u {microns} {expr {round($microns * 200)}}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc pad {layer x y hx hy} {
    rect $layer [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
}

# Via stacks, each metal widened along its own wire direction
proc via1 {x y} {
    pad via1 $x $y 26 26
    pad m1 $x $y 26 36
    pad m2 $x $y 36 28
}

proc via2 {x y} {
    pad via2 $x $y 28 28
    pad m2 $x $y 38 28
    pad m3 $x $y 33 33
}

# Wires: m1 and m3 vertical, m2 horizontal; m1 and m2 at their minimum width, which keeps
# the capacitance of the long runs down, widened at the vias only
proc wire1 {x y1 y2} {rect m1 [expr {$x-14}] $y1 [expr {$x+14}] $y2}
proc wire2 {y x1 x2} {rect m2 [expr {min($x1,$x2)-36}] [expr {$y-14}] [expr {max($x1,$x2)+36}] [expr {$y+14}]}
proc wire3 {x y1 y2} {rect m3 [expr {$x-33}] [expr {min($y1,$y2)-33}] [expr {$x+33}] [expr {max($y1,$y2)+33}]}

# Generate one device view and read its contacts back from the saved file
proc device_cell {key generator params} {
    global cell scratch
    set name [magic::gencell_makecell $generator {*}$params]
    load $name
    save $scratch/$name
    set layer ""
    set contacts {}
    set handle [open $scratch/$name.mag]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {continue}
        if {$layer eq "viali" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend contacts [list [expr {($x1+$x2)/2}] $y1 $y2]
        }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set cell($key,ring) [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    set cell($key,name) $name

    # Drop the ring's own contacts
    lassign $cell($key,ring) rx1 ry1 rx2 ry2
    set inner {}
    foreach contact $contacts {
        if {[lindex $contact 0] != $rx1 && [lindex $contact 0] != $rx2} {lappend inner $contact}
    }

    # Split a resistor's heads (bottom first), or a transistor's columns (the common span) from its gate
    if {[string match *res* $generator]} {
        set cell($key,columns) [lsort -integer -index 1 $inner]
        set cell($key,gates) {}
        return
    }
    set spans {}
    foreach contact $inner {dict incr spans [lrange $contact 1 2]}
    set best ""
    dict for {span count} $spans {
        if {$best eq "" || $count > [dict get $spans $best]} {set best $span}
    }
    set columns {}
    set gates {}
    foreach contact $inner {
        lassign $contact x y1 y2
        if {[list $y1 $y2] eq $best} {
            lappend columns [list $x $y1 $y2]
        } else {
            lappend gates [list $x [expr {($y1+$y2)/2}] $y1 $y2]
        }
    }
    set cell($key,columns) [lsort -integer -index 0 $columns]
    set cell($key,gates) [lsort -integer -index 0 $gates]
}

# Device views by type and size, each made once
set ring {guard 1 viagl 100}
proc device_view {type w l} {
    global cell ring
    set w [format %g $w]
    set key ${type}_${w}_${l}
    if {[info exists cell($key,name)]} {return $key}
    if {$type eq "res"} {
        set generator sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
        device_cell $key $generator [concat [list w $w l $l] $ring]
    } elseif {$type eq "stack"} {
        device_cell $key sky130::sky130_fd_pr__nfet_01v8 [concat [list w $w l $l nf 3] $ring]
    } else {
        device_cell $key sky130::sky130_fd_pr__$type [concat [list w $w l $l nf 1 topc 0] $ring]
    }
    return $key
}

# Device table: name, type, W, L, nets (left, right, gate; a resistor's head towards its row's channel, then the other),
# fingers; each finger is drawn as a device of its own, in parallel with the others.
# A stack is three NMOS in series on one diffusion, its nets the two ends and the three gates from the left;
# the generator puts the middle gate's contact on the far side from the other two.
proc device {name type w l nets {fingers 1}} {
    global devices
    set devices($name) [list [device_view $type [expr {$w/double($fingers)}] $l] $type $nets $fingers]
}

# Place a row of devices from x0: the edge y faces the row's channel (up +1, down -1),
# each device aligned there by its ring, gap after each device
proc row {edge direction x0 channel far items} {
    global cell devices placed
    set x $x0
    set reach 0
    set list {}
    foreach {name gap} $items {
        set fingers [lindex $devices($name) 3]
        if {$fingers == 1} {
            lappend list $name $name $gap
        } else {
            for {set f 0} {$f < $fingers} {incr f} {
                lappend list $name ${name}_$f [expr {$f < $fingers - 1 ? 0.5 : $gap}]
            }
        }
    }
    foreach {device name gap} $list {
        lassign $devices($device) key type nets
        lassign $cell($key,ring) x1 y1 x2 y2
        set x [expr {$x - $x1}]
        # The generated view has its gate below: flip when the channel is below
        if {$direction > 0} {
            set y [expr {$edge - $y2}]
            box values $x $y $x $y
            getcell $cell($key,name) child 0 0
            set sign 1
        } else {
            set y [expr {$edge + $y2}]
            box values $x $y $x $y
            getcell $cell($key,name) v child 0 0
            set sign -1
        }
        identify $name
        set placed($name) [list $key $type $nets $x $y $sign $channel $far]
        set reach [expr {max($reach, $y2-$y1)}]
        set x [expr {$x + $x2 + [u $gap]}]
    }
    return [list [expr {$edge - $direction*$reach}] $x]
}

# Channel tracks: slot k lies (0.42 k + 0.45) um from the edge, each slot a list of nets
proc channel {name edge direction slots} {
    global track
    set k 0
    foreach slot $slots {
        set y [expr {$edge + $direction*([u 0.45] + $k*[u 0.42])}]
        foreach net $slot {set track($name,$net) $y}
        incr k
    }
    return [expr {$edge + $direction*([u 0.45] + $k*[u 0.42] + [u 0.2])}]
}

proc mark {channel net x} {
    global points
    lappend points($channel,$net) $x
}

# m1 stub from one contact to its net's track, with its via
proc stub {channel net x y} {
    global track
    if {![info exists track($channel,$net)]} {error "no track for $net in $channel"}
    set yt $track($channel,$net)
    wire1 $x $y $yt
    via1 $x $yt
    mark $channel $net $x
    lappend ::wires [list m1 $net $x [expr {min($y,$yt)-50}] [expr {max($y,$yt)+50}] 80]
}

# Hook every placed device to its tracks: columns and ring towards the row's channel, gate away
proc hook {name} {
    global placed cell
    lassign $placed($name) key type nets x y sign channel far
    lassign $cell($key,ring) x1 y1 x2 y2
    if {$type eq "res"} {
        lassign $nets near away
        set heads $cell($key,columns)
        lassign [lindex $heads 1] cx hy1 hy2
        stub $channel $near [expr {$x+$cx}] [expr {$y+$sign*($hy1+$hy2)/2}]
        lassign [lindex $heads 0] cx hy1 hy2
        stub $far $away [expr {$x+$cx}] [expr {$y+$sign*($hy1+$hy2)/2}]
        set tie vss
    } elseif {$type eq "stack"} {
        lassign $nets left right first middle last
        foreach column [list [lindex $cell($key,columns) 0] [lindex $cell($key,columns) end]] net [list $left $right] {
            lassign $column cx cy1 cy2
            stub $channel $net [expr {$x+$cx}] [expr {$y+$sign*($cy1+$cy2)/2}]
        }
        foreach pad $cell($key,gates) net [list $first $middle $last] side [list $far $channel $far] {
            lassign $pad gx gy
            stub $side $net [expr {$x+$gx}] [expr {$y+$sign*$gy}]
        }
        set tie vss
    } else {
        lassign $nets left right gate
        foreach column $cell($key,columns) net [list $left $right] {
            lassign $column cx cy1 cy2
            stub $channel $net [expr {$x+$cx}] [expr {$y+$sign*($cy1+$cy2)/2}]
        }
        lassign [lindex $cell($key,gates) 0] gx gy
        stub $far $gate [expr {$x+$gx}] [expr {$y+$sign*$gy}]
        set tie [expr {[string match pfet* $type] ? "vdd" : "vss"}]
    }
    # Tie the guard ring through its left side
    stub $channel $tie [expr {$x+$x1}] $y
}

# m3 riser joining one net's tracks in several channels at x
proc riser {net x channels} {
    global track
    set ys {}
    foreach channel $channels {
        set yt $track($channel,$net)
        via2 $x $yt
        mark $channel $net $x
        lappend ys $yt
    }
    wire3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    lappend ::wires [list m3 $net $x [expr {[tcl::mathfunc::min {*}$ys]-48}] [expr {[tcl::mathfunc::max {*}$ys]+48}] 126]
}

# Join close wires of one net; stop on wires of two nets that meet
proc crossings {} {
    set found 0
    foreach a $::wires {
        lassign $a layer net x y1 y2 pitch
        foreach b $::wires {
            lassign $b layer2 net2 x2 y3 y4
            # Join two wires of one net that come too close to clear each other
            if {$layer eq "m1" && $layer2 eq "m1" && $net eq $net2 && $x < $x2 && $x2-$x < $pitch && $y1 < $y4 && $y3 < $y2} {
                set low [expr {max($y1,$y3)+50}]
                set high [expr {min($y2,$y4)-50}]
                set half [expr {max(abs($high-$low)/2, 36)}]
                rect m1 [expr {$x-26}] [expr {($low+$high)/2-$half}] [expr {$x2+26}] [expr {($low+$high)/2+$half}]
            }
            if {$layer eq $layer2 && $net < $net2 && abs($x-$x2) < $pitch && $y1 < $y4 && $y3 < $y2} {
                puts "mux4: $layer wires of $net and $net2 meet at x = [expr {$x/200.0}] um"
                incr found
            }
        }
    }
    if {$found} {error "$found crossings"}
}

# Draw every track from its first to its last point
proc tracks {} {
    global points track
    foreach key [array names points] {
        set xs [lsort -integer -unique $points($key)]
        set y $track($key)
        wire2 $y [lindex $xs 0] [lindex $xs end]

        # Fill the notch between two via pads that nearly meet
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < [u 0.6]} {rect m2 $a [expr {$y-28}] $b [expr {$y+28}]}
        }
    }
}

# Port label on a track, just left of its first point
proc port {net channel} {
    global points track
    set x [expr {[tcl::mathfunc::min {*}$points($channel,$net)] - 31}]
    box values $x $track($channel,$net) $x $track($channel,$net)
    label $net c m2
}

# Ring width, centre line to centre line
proc ringwidth {key} {
    global cell
    lassign $cell($key,ring) x1 y1 x2 y2
    expr {$x2 - $x1}
}

# Tallest ring among devices
proc reach {names} {
    global cell devices
    set height 0
    foreach name $names {
        lassign $cell([lindex $devices($name) 0],ring) x1 y1 x2 y2
        set height [expr {max($height, $y2-$y1)}]
    }
    return $height
}

# Net names of one half: the complement half swaps each pair
proc half_names {h} {
    set true {xs da db nda ot yt yb s q}
    set complement {xsb db da ndb ob yb yt sb qb}
    expr {$h eq "T" ? $true : $complement}
}

# Devices of one half
proc half_devices {h} {
    lassign [half_names $h] x a abar n o y ybar out q

    # Units: slot switch, data switch and cascode on one diffusion
    for {set i 0} {$i < 4} {incr i} {
        device MU$h$i stack 2 0.15 [list vss $x p$i $q$i c$i]
    }

    # Summing node load
    device ML$h pfet_01v8 2 0.5 [list vdd $x vbp]
    device RL$h res 0.69 6 [list $x vdd]

    # Restoring stage: input device with its diode, cross-coupled and bleed loads, mirror, amplifier
    device MAI$h nfet_01v8 1 0.15 [list at $a $x]
    device MBL$h nfet_01v8 3 0.5 [list vss $a vtail]
    device MAL$h pfet_01v8 4.5 0.15 [list vdd $a $a]
    device MAX$h pfet_01v8 0.9 0.15 [list vdd $a $abar]
    device MM$h pfet_01v8 3 0.15 [list vdd $n $a]
    device MND$h nfet_01v8 1.5 0.15 [list vss $n $n]
    device MOP$h pfet_01v8 6 0.15 [list vdd $o $abar]
    device MON$h nfet_01v8 3 0.15 [list vss $o $n]

    # Inverter, latch half, output
    device MIP$h pfet_01v8 6 0.15 [list vdd $y $o]
    device MIN$h nfet_01v8 3 0.15 [list vss $y $o]
    device MKP$h pfet_01v8 2 0.15 [list vdd $y $ybar]
    device MKN$h nfet_01v8 1.4 0.15 [list vss $y $ybar]
    device MSP$h pfet_01v8 10.9 0.15 [list vdd $out $y]
    device MSN$h nfet_01v8 4.5 0.15 [list vss $out $y]

    # Feedback across the inverter
    device RF$h res 0.35 5 [list $o $y]
}

# Axis devices: bias, reset inverters, input pair tail
proc axis_devices {} {
    device RREF res 0.35 8 {vcas vdd}
    device MREFP nfet_01v8 0.6 0.15 {vss rp vdd}
    device MREFD nfet_01v8 0.6 0.15 {rp rd vdd}
    device MREFC nfet_01v8 0.6 0.15 {rd vcas vcas}
    device MBN nfet_01v8 0.5 1 {vss vbp vcas}
    device MBP pfet_01v8 1 0.5 {vdd vbp vbp}
    device MTP pfet_01v8 1 0.5 {vdd vtail vbp}
    device MTN nfet_01v8 2 0.5 {vss vtail vtail}
    for {set i 0} {$i < 4} {incr i} {
        set next p[expr {($i + 1) % 4}]
        device MRN$i nfet_01v8 1 0.15 [list vss c$i $next]
        device MRP$i pfet_01v8 3 0.15 [list vcas c$i $next]
    }
    device MAT nfet_01v8 18 0.5 {vss at vtail}
}

# Placed centre and left ring edge of a device
proc xof {name} {
    global placed
    if {![info exists placed($name)]} {set name ${name}_0}
    lindex $placed($name) 3
}
proc left {name} {
    global placed cell
    if {![info exists placed($name)]} {set name ${name}_0}
    expr {[lindex $placed($name) 3] + [lindex $cell([lindex $placed($name) 0],ring) 0]}
}

# Channel slots of one half, each counted from its row
proc half_slots {h} {
    lassign [half_names $h] x a abar n o y ybar out q

    # Units and loads: the axis row's gates sit below it, so the complement side has the pulse tracks nearer the row
    if {$h eq "T"} {
        set axis {vss vdd vcas {c0 rp} {c1 rd} {c2 vbp} {c3 vtail} p0 p1 p2 p3}
    } else {
        set axis {vdd vcas {p0 vtail} p1 p2 p3 c0 c1 c2 c3 {}}
    }
    set middle [list [list ${q}0 ${q}1 ${q}2 ${q}3] vss $a [list $x $y] [list vbp $n] vtail $o vdd]
    set top [list vss vdd vbp vtail $out]

    # Restoring stage: gates, the input devices' drains and the tail in the core between the halves
    set core [list at $a vtail $abar $y vss $n $ybar vdd]
    list $axis $middle $top $core
}

# Draw, and leave Magic with a failure code on any error or DRC error
if {[catch {
    # Device table and top cell
    half_devices T
    half_devices B
    axis_devices
    load mux4
    units internal
    snap internal
    box values 0 0 0 0
    puts "mux4: placing rows"

    set slotsT [half_slots T]
    set slotsB [half_slots B]
    set axisrow {MBN 0.5 MTN 0.5 MREFP 0.5 MREFD 0.5 MREFC 0.5}

    # Unit pitch: room under each unit for its reset pair, the PMOS's drain right under the
    # cascode's gate (so that the two c wires merge) and the NMOS to its left, clear of the slot gate
    set stack [lindex $devices(MUT0) 0]
    set pmos [lindex $devices(MRP0) 0]
    set nmos [lindex $devices(MRN0) 0]
    set offset [expr {[lindex $cell($stack,gates) 2 0] - [lindex $cell($pmos,columns) 1 0]}]
    set pairleft [expr {$offset + [lindex $cell($pmos,ring) 0] - [u 1.0] - [ringwidth $nmos]}]
    set pairright [expr {$offset + [lindex $cell($pmos,ring) 2]}]
    set gap [expr {($pairright - $pairleft + [u 1.0] - [ringwidth $stack])/200.0}]
    foreach h {T B} {
        set list_$h {}
        for {set i 0} {$i < 4} {incr i} {lappend list_$h MU$h$i $gap}
    }

    # Axis row: the reference resistor spans both axis channels at the left end
    set height [reach [concat [dict keys $axisrow] MRN0 MRP0]]
    set edge [expr {$height/2}]
    set rref [reach RREF]
    lassign [row [expr {$rref/2}] 1 0 axisT axisB {RREF 1.0}] dummy x
    lassign [row $edge 1 $x axisT axisB $axisrow] far x

    # Axis channels, the same height on both sides
    set top [channel axisT $edge 1 [lindex $slotsT 0]]
    set bottom [channel axisB [expr {-$edge}] -1 [lindex $slotsB 0]]

    # Rows and channels of each half, mirrored about the axis: units, then the restoring stage
    # in a block of its own right of the loads, its first rows facing each other across the core
    # so that the nets that cross between the halves stay short
    set unitx [expr {$x - $pairleft + [lindex $cell($stack,ring) 0]}]
    set first [list MAI 0.5 MBL 1.0 MAL 0.5 MAX 0.5 MM 0.5 MOP 1.0 MND 0.5 MON 0.5 RF 1.0 MIP 0.5 MKP 1.0 MKN 0.5 MIN 0.5]
    foreach h {T B} sign {1 -1} start [list $top $bottom] slots [list $slotsT $slotsB] {
        # Both first rows share one edge, far enough out for the units and for the core's tracks
        set items {}
        foreach {name gap} $first {lappend items $name$h $gap}
        set core [expr {[u 0.45] + [llength [lindex $slots 3]]*[u 0.42]}]
        # (the feedback resistor may reach into the core beside the tracks, so it sets no edge)
        set upright [lmap {n g} $items {if {$n in [list MAI$h MIP$h MIN$h RF$h]} continue; set n}]
        set unitedge [expr {$sign*max($sign*$start + [reach [dict keys [set list_$h]]], $core + [reach $upright])}]
        lassign [row $unitedge $sign $unitx middle$h axis$h [set list_$h]] dummy x

        # Second row: bias PMOS at the left end, loads beside the summing node
        set second [channel middle$h $unitedge $sign [lindex $slots 1]]
        if {$h eq "T"} {
            row $second [expr {-$sign}] [u 1.0] middle$h top$h {MBP 0.5 MTP 0.5}
        }
        lassign [row $second [expr {-$sign}] [expr {$x + [u 0.5]}] middle$h top$h [list RL$h 1.0 ML$h 0.5]] dummy x
        set blockx [expr {$x + [u 6.0]}]

        # Restoring stage's first row on the units' edge, its gates in the core, except the input
        # device and the inverter, turned to take xs and ot from the middle channel
        set turned [list MAI$h MIP$h MIN$h]
        set core [expr {$unitedge - $sign*[reach $upright]}]
        set x $blockx
        foreach {name gap} $items {
            if {$name in $turned} {
                set x [lindex [row $core [expr {-$sign}] $x core$h middle$h [list $name $gap]] 1]
            } else {
                set x [lindex [row $unitedge $sign $x middle$h core$h [list $name $gap]] 1]
            }
        }
        channel core$h $core [expr {-$sign}] [lindex $slots 3]

        # Outputs beyond the middle channel, each with its gate on the channel's edge; their drains
        # share the top channel with the loads' gates
        foreach name [list MSN$h MSP$h] gap {1.0 0.5} {
            set x [lindex [row [expr {$second + $sign*[reach $name]}] $sign [expr {$x + [u 0.5]}] top$h middle$h [list $name $gap]] 1]
            set x [expr {$x - [u 0.5]}]
        }
        channel top$h [expr {$second + $sign*[reach [list RL$h ML$h MSN$h MSP$h]]}] $sign [lindex $slots 2]
    }

    # Input pair tail on the axis left of the restoring stage, its drain and gate in the core
    set tail [lindex $devices(MAT) 0]
    row [expr {[reach MAT]/2}] 1 [expr {[left MAIT] - [u 2.6] - [ringwidth $tail]}] coreT coreB {MAT 0.5}

    # Reset pairs under their units
    for {set i 0} {$i < 4} {incr i} {
        set pleft [expr {[xof MUT$i] + $offset + [lindex $cell($pmos,ring) 0]}]
        row $edge 1 [expr {$pleft - [u 1.0] - [ringwidth $nmos]}] axisT axisB [list MRN$i 0.5]
        row $edge 1 $pleft axisT axisB [list MRP$i 0.5]
    }

    puts "mux4: wiring"
    foreach name [array names placed] {hook $name}

    # Risers between channels
    set stack [lindex $devices(MUT0) 0]
    lassign [lmap pad $cell($stack,gates) {lindex $pad 0}] slot data cascode
    for {set i 0} {$i < 4} {incr i} {
        riser c$i [expr {[xof MUT$i] + $cascode + [u 0.6]}] {axisT axisB}
        riser p$i [expr {[xof MUT$i] + $slot - [u 0.6]}] {axisT axisB}
    }
    foreach h {T B} other {B T} side {1 -1} {
        lassign [half_names $h] x a abar n o y
        riser $a [expr {[xof MAX$h] + $side*[u 0.6]}] [list middle$h core$h core$other]
        riser $n [expr {[xof MND$h] + [u 0.7]}] [list middle$h core$h]
        riser $y [expr {[xof MKN$h] + $side*[u 0.7]}] [list middle$h core$h core$other]
    }
    riser at [expr {[xof MAT] - [u 1.4]}] {coreT coreB}
    riser vtail [expr {[left MAIT] - [u 0.8]}] {topT coreT coreB topB}
    riser vdd [expr {[left MAIT] - [u 1.5]}] {topT middleT coreT coreB middleB topB}
    riser vss [expr {[left MAIT] - [u 2.2]}] {topT middleT coreT coreB middleB topB}
    riser vbp [expr {[xof MBN] + [u 0.6]}] {topT middleT axisT topB}
    riser vtail [expr {[xof MTN] + [u 0.7]}] {topT middleT axisT axisB}
    riser vcas [expr {[xof MREFC] + [u 0.6]}] {axisT axisB}
    riser vdd [u -1.0] {topT middleT axisT axisB middleB topB}
    riser vss [u -2.0] {middleT axisT middleB}
    crossings
    tracks

    # Ports on metal 2
    foreach net {p0 p1 p2 p3} {port $net axisT}
    foreach net {q0 q1 q2 q3} {port $net middleT}
    foreach net {qb0 qb1 qb2 qb3} {port $net middleB}
    port s topT
    port sb topB
    port vdd middleT
    port vss middleT

    # Write the GDS first: the DRC run below changes the CIF output style
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "mux4: %.2f x %.2f um" [expr {($x2-$x1)/200.0}] [expr {($y2-$y1)/200.0}]]
    file mkdir $root/build/layout
    cif ostyle gdsii
    gds write $root/build/layout/mux4.gds
    puts "mux4: wrote build/layout/mux4.gds"

    # Check the full rules in Magic
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    puts "mux4: Magic DRC errors = $errors"
    if {$errors > 0} {
        foreach {why boxes} [drc listall why] {
            set places [lmap b $boxes {format "(%.2f %.2f)" [expr {[lindex $b 0]/200.0}] [expr {[lindex $b 1]/200.0}]}]
            puts "mux4: [llength $boxes] x $why at [lsort -unique $places]"
        }
        error "$errors DRC errors"
    }
} problem]} {
    puts "mux4: failed: $problem"
    file delete -force $root/build/layout/mux4.gds
    exit 1
}
quit -noprompt
