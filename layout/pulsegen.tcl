# Pulse generator layout

# Each slot is a slice of four columns, a PMOS above its NMOS on one gate line. PMOS sources
# and drains meet metal 2 tracks in the top channel, NMOS ones in the bottom channel, and the
# gates meet the clock and local tracks in the middle channel. Metal 3 risers over the columns
# join a slice's local nets across the channels. Every device has its own guard ring, tied to
# its rail. endb and nand switch in opposite directions at the end of a pulse, so their risers
# stand two columns apart and a rail or another net lies between their tracks.

# Scratch folder for the generated device views
set root [pwd]
set scratch $root/build/layout/pulsegen_devices
file delete -force $scratch
file mkdir $scratch
addpath $scratch
puts "pulsegen: generating devices"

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

# Wires: m1 and m3 vertical, m2 horizontal
proc wire1 {x y1 y2} {rect m1 [expr {$x-23}] $y1 [expr {$x+23}] $y2}
proc wire2 {y x1 x2} {rect m2 [expr {min($x1,$x2)-36}] [expr {$y-28}] [expr {max($x1,$x2)+36}] [expr {$y+28}]}
proc wire3 {x y1 y2} {rect m3 [expr {$x-33}] [expr {min($y1,$y2)-33}] [expr {$x+33}] [expr {max($y1,$y2)+33}]}

# Generate one device view; read back its ring, its source and drain strips and its gate contact
proc device_view {type w} {
    global view scratch
    set key ${type}_$w
    if {[info exists view($key,name)]} {return $key}

    # PMOS gate contact below the channel, NMOS above, so each pair's gates face each other
    set gate [expr {$type eq "pfet_01v8" ? {topc 0 botc 1} : {topc 1 botc 0}}]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l 0.15 nf 1 {*}$gate guard 1 viagl 100]
    load $name
    save $scratch/$name
    set view($key,name) $name
    set layer ""
    set handle [open $scratch/$name.mag]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {continue}
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set view($key,ring) [list $x1 $y1 $x2 $y2]
        }
        if {$layer eq "viali" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set xc [expr {($x1+$x2)/2}]
            if {$xc == 0} {set view($key,gate) [expr {($y1+$y2)/2}]}
            if {$xc == 44} {set view($key,strip) [list $y1 $y2]}
        }
    }
    close $handle
    foreach part {ring gate strip} {
        if {![info exists view($key,$part)]} {error "no $part found in $name"}
    }
    return $key
}

# Place a device with its ring's inner edge (towards the middle channel) at y edge; return its far ring edge
proc place {type w xc edge} {
    global view
    set key [device_view $type $w]
    lassign $view($key,ring) x1 y1 x2 y2
    set y [expr {$type eq "pfet_01v8" ? $edge - $y1 : $edge - $y2}]
    box values $xc $y $xc $y
    getcell $view($key,name) child 0 0
    return [list $key $y]
}

# Track y of a net in a channel
proc track {channel net} {
    global slot
    if {![info exists slot($channel,$net)]} {error "no track for $net in $channel"}
    return $slot($channel,$net)
}

# Note a point on a track, so that the track reaches it
proc mark {channel net x} {
    global points
    lappend points($channel,$net) $x
}

# m1 stub from (x, y) to a net's track, with its via
proc stub {channel net x y} {
    set yt [track $channel $net]
    wire1 $x $y $yt
    via1 $x $yt
    mark $channel $net $x
}

# m3 riser joining one net's tracks in several channels at x
proc riser {net x channels} {
    set ys {}
    foreach channel $channels {
        set yt [track $channel $net]
        via2 $x $yt
        mark $channel $net $x
        lappend ys $yt
    }
    wire3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# Draw, and leave Magic with a failure code on any error or DRC error
if {[catch {
    # Devices of one slice by column: gate net, PMOS width and strip nets, NMOS width and strip nets
    set columns {
        {end   5 {vdd endb}  2.5 {vss endb}}
        {start 2 {vdd nand}  2.35 {stack nand}}
        {endb  7 {nand vdd}  2.35 {stack vss}}
        {nand 10 {vdd p}     3   {vss p}}
    }
    set phases {ck0 ck90 ck180 ck270}

    # Rows: PMOS rings start 3.2 um above the NMOS rings, which leaves the middle channel between them
    set pedge [u 1.6]
    set nedge [u -1.6]
    set pitch [u 2.08]
    set slice [expr {4*$pitch + [u 1.6]}]
    set spacing [u 0.5]
    set xleft [u 2.0]

    # Channel tracks, 0.42 um apart, counted away from the rows
    set tallest 0
    foreach column $columns {
        set key [device_view pfet_01v8 [lindex $column 1]]
        lassign $view($key,ring) x1 y1 x2 y2
        set tallest [expr {max($tallest, $y2-$y1)}]
    }
    set top [expr {$pedge + $tallest + [u 0.45]}]
    foreach net {p endb vdd nand} k {0 1 2 3} {set slot(top,$net) [expr {$top + $k*$spacing}]}
    foreach net {endb ck0 ck90 ck180 ck270 nand} k {0 1 2 3 4 5} {set slot(middle,$net) [expr {$pedge - [u 0.35] - $k*$spacing}]}
    set lowest 0
    foreach column $columns {
        set key [device_view nfet_01v8 [lindex $column 3]]
        lassign $view($key,ring) x1 y1 x2 y2
        set lowest [expr {max($lowest, $y2-$y1)}]
    }
    set bottom [expr {$nedge - $lowest - [u 0.45]}]
    foreach net {stack nand vss endb p} k {0 1 2 3 4} {set slot(bottom,$net) [expr {$bottom - $k*$spacing}]}
    if {$slot(middle,ck270) - [u 0.3] < $nedge} {error "middle channel too narrow"}

    # Top cell, opened once every device view exists
    load pulsegen
    units internal
    snap internal
    box values 0 0 0 0

    puts "pulsegen: placing and wiring four slices"
    for {set i 0} {$i < 4} {incr i} {
        set x0 [expr {$xleft + $i*$slice}]

        # Nets of this slice's columns, and its local tracks' points
        set nets [dict create end [lindex $phases [expr {($i+1)%4}]] start [lindex $phases $i] \
            endb endb nand nand p p stack stack vdd vdd vss vss]
        foreach {channel net} {top endb top nand top p middle endb middle nand bottom stack bottom endb bottom nand bottom p} {
            set points($channel,$net) {}
        }

        # Place each column and hook its strips, rings and gates to the tracks
        set c 0
        foreach column $columns {
            lassign $column gate wp pnets wn nnets
            set xc [expr {$x0 + $c*$pitch}]
            lassign [place pfet_01v8 $wp $xc $pedge] pkey py
            lassign [place nfet_01v8 $wn $xc $nedge] nkey ny

            # Sources and drains outwards, ring ties through the ring's left side
            lassign $view($pkey,strip) s1 s2
            foreach net $pnets dx {-44 44} {stub top [dict get $nets $net] [expr {$xc+$dx}] [expr {$py+$s2}]}
            lassign $view($pkey,ring) x1 y1 x2 y2
            stub top vdd [expr {$xc+$x1}] [expr {$py+$y2-[u 0.1]}]
            lassign $view($nkey,strip) s1 s2
            foreach net $nnets dx {-44 44} {stub bottom [dict get $nets $net] [expr {$xc+$dx}] [expr {$ny+$s1}]}
            lassign $view($nkey,ring) x1 y1 x2 y2
            stub bottom vss [expr {$xc+$x1}] [expr {$ny+$y1+[u 0.1]}]

            # Gate line from the PMOS gate contact to the NMOS one, on its track
            set net [dict get $nets $gate]
            wire1 $xc [expr {$py+$view($pkey,gate)}] [expr {$ny+$view($nkey,gate)}]
            via1 $xc [track middle $net]
            mark middle $net $xc
            incr c
        }

        # Risers: endb between the first two columns, nand between the last two, p right of the slice
        riser endb [expr {$x0 + $pitch/2}] {top middle bottom}
        riser nand [expr {$x0 + 5*$pitch/2}] {top middle bottom}
        set xp [expr {$x0 + 3*$pitch + [u 1.5]}]
        riser p $xp {top bottom}

        # Local tracks of this slice, each from its first to its last point
        foreach {channel net} {top endb top nand top p middle endb middle nand bottom stack bottom endb bottom nand bottom p} {
            set xs $points($channel,$net)
            wire2 $slot($channel,$net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        }

        # Output port on its top track, at the riser
        box values $xp $slot(top,p) $xp $slot(top,p)
        label p$i c m2
    }

    # Shared rails and clocks from the left edge, where their ports are
    foreach {channel net} {top vdd bottom vss middle ck0 middle ck90 middle ck180 middle ck270} {
        set xs [concat [list [u 0.5]] $points($channel,$net)]
        wire2 $slot($channel,$net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        box values [u 0.5] $slot($channel,$net) [u 0.5] $slot($channel,$net)
        label $net c m2
    }

    # One well over the whole PMOS row
    rect nwell [expr {$xleft - [u 1.06]}] [expr {$pedge - [u 0.27]}] [expr {$xleft + 3*$slice + 3*$pitch + [u 1.06]}] [expr {$pedge + $tallest + [u 0.27]}]

    # Write the GDS first: the DRC run below changes the CIF output style
    select top cell
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2-$x1)/200.0}]
    set height [expr {($y2-$y1)/200.0}]
    puts [format "pulsegen: %.2f x %.2f um, %.1f um2" $width $height [expr {$width*$height}]]
    file mkdir $root/build/layout
    cif ostyle gdsii
    gds write $root/build/layout/pulsegen.gds
    puts "pulsegen: wrote build/layout/pulsegen.gds"

    # Check the full rules in Magic
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    puts "pulsegen: Magic DRC errors = $errors"
    if {$errors > 0} {
        foreach {why boxes} [drc listall why] {
            set places [lmap b $boxes {format "(%.2f %.2f)" [expr {[lindex $b 0]/200.0}] [expr {[lindex $b 1]/200.0}]}]
            puts "pulsegen: [llength $boxes] x $why at [lrange [lsort -unique $places] 0 5]"
        }
        error "$errors DRC errors"
    }
} problem]} {
    puts "pulsegen: failed: $problem"
    file delete -force $root/build/layout/pulsegen.gds
    exit 1
}
quit -noprompt
