# Sampler bank layout

file mkdir build/layout
cd build/layout

# Remove the cells of an earlier run
# Magic loads a saved cell of the same name and paints over it, so stale tracks would stay.
file delete {*}[glob -nocomplain *.mag]

# Convert internal units to microns
# Every coordinate in this script is in Magic's internal unit of 5 nm.
proc um {value} { return [format %.3fum [expr {$value / 200.0}]] }

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Stack a via1 between metal1 and metal2 pads
proc via1_pad {x y} {
    rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect metal2 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

# Read a saved cell's rectangles by layer
proc read_rects {file} {
    set rects [dict create]
    set layer ""
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    return $rects
}

# Find the extent of the painted layers
proc bounds {rects} {
    set box {}
    dict for {layer list} $rects {
        if {$layer in {checkpaint properties}} { continue }
        foreach r $list {
            if {$box eq {}} { set box $r; continue }
            lassign $box a b c d
            lassign $r x1 y1 x2 y2
            set box [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
        }
    }
    return $box
}

# Draw one transistor variant with its guard ring and via pads
# The pads are added in the device cell so that the bank only holds metal2 and up. Every
# source and drain strip gets a via at its bottom, the gate a via at its top contact and the
# ring a via at its lower left corner.
proc device_cell {model w l nf} {
    global geometry
    set name [string map {. p} "${model}_${w}_${l}_${nf}"]
    if {[info exists geometry($name)]} { return $name }
    load $name
    set full sky130_fd_pr__$model
    set parameters [dict merge [sky130::${full}_defaults] [list w $w l $l nf $nf topc 1 botc 0]]
    sky130::${full}_draw $parameters
    save $name
    set rects [read_rects $name.mag]

    # Pad each source and drain strip
    set gates [lsort -integer -index 0 [dict get $rects polycont]]
    set strips {}
    foreach r [dict get $rects viali] {
        if {$r ni $gates} { lappend strips $r }
    }
    set strips [lsort -integer -index 0 $strips]
    set pads {}
    foreach r $strips {
        lassign $r x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        set y [expr {$y1 - 12 + 32}]
        via1_pad $x $y
        lappend pads $x
    }
    set stripy [expr {[lindex $strips 0 1] - 12 + 32}]

    # Join the gates with a bar
    set left [lindex $gates 0 0]
    set right [lindex $gates end 2]
    set bottom [expr {[lindex $gates 0 1] - 6}]
    set gatex [expr {$right - 20}]
    set gatey [expr {$bottom + 32}]
    rect metal1 [expr {$left - 12}] $bottom [expr {$right + 12}] [expr {$bottom + 64}]
    via1_pad $gatex $gatey

    # Tie the ring at its lower left corner
    if {[dict exists $rects psubdiffcont]} { set ring psubdiffcont } else { set ring nsubdiffcont }
    set side [lsort -integer -index 0 [dict get $rects $ring]]
    set floor [lsort -integer -index 1 [dict get $rects $ring]]
    set tiex [expr {[lindex $side 0 0] + 17}]
    set tiey [expr {[lindex $floor 0 1] + 17}]
    rect viali [expr {$tiex - 17}] [expr {$tiey - 17}] [expr {$tiex + 17}] [expr {$tiey + 17}]
    via1_pad $tiex $tiey

    save $name
    set geometry($name) [dict create pads $pads stripy $stripy gatex $gatex gatey $gatey \
        tiex $tiex tiey $tiey bbox [bounds [read_rects $name.mag]] \
        body [expr {[string match p* $model] ? "VDD" : "VSS"}]]
    return $name
}

# Draw the hold capacitor once
proc capacitor_cell {} {
    global geometry
    set name hold_cap
    load $name
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 15.65 l 15.65}]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    save $name
    set rects [read_rects $name.mag]
    lassign [lindex [dict get $rects mimcapcontact] 0] tx1 ty1 tx2 ty2
    lassign [lindex [dict get $rects via3] 0] bx1 by1 bx2 by2
    set geometry($name) [dict create top [list $tx1 $ty1 $tx2 $ty2] \
        plate [list [expr {$bx1 - 16}] [expr {$by1 - 16}] [expr {$bx2 + 16}] [expr {$by2 + 16}]] \
        bbox [bounds $rects]]
    return $name
}

# List the trim DAC devices
# Each entry gives name, model, width, length, fingers and the nets of the even strips, the
# gate and the odd strips. The sinks are unit W=1 L=1 fingers, one for each copy that the
# schematic's m gives.
proc dac_devices {} {
    set devices {}
    foreach bit {0 1 2 3 4 5} {
        lappend devices [list d$bit nfet_01v8 1 1 [expr {1 << $bit}] VSS NBT s$bit]
    }
    foreach bit {0 1 2 3 4 5} width {0.5 1 2 4 8 16} {
        lappend devices [list c$bit nfet_01v8_lvt $width 0.5 1 s$bit VCAS c$bit]
    }
    foreach bit {0 1 2 3 4 5} width {0.42 0.42 0.42 0.42 1 2} {
        lappend devices [list kb$bit nfet_01v8_lvt $width 0.15 1 c$bit q$bit dac]
        lappend devices [list kd$bit nfet_01v8_lvt $width 0.15 1 c$bit qb$bit dump]
    }
    lappend devices {sp nfet_01v8_lvt 2 0.15 1 dac qb6 sp}
    lappend devices {ep nfet_01v8_lvt 2 0.15 1 sp EN WP}
    lappend devices {sn nfet_01v8_lvt 2 0.15 1 dac q6 sn}
    lappend devices {en nfet_01v8_lvt 2 0.15 1 sn EN WN}
    lappend devices {ed nfet_01v8_lvt 1 0.15 1 dac ENB dump}

    # Add the code latches
    foreach bit {0 1 2 3 4 5 6} {
        lappend devices [list tn$bit nfet_01v8 0.42 0.15 1 B$bit CK q$bit]
        lappend devices [list tp$bit pfet_01v8 0.42 0.15 1 B$bit CKB q$bit]
        lappend devices [list in$bit nfet_01v8 0.42 0.15 1 VSS q$bit qb$bit]
        lappend devices [list ip$bit pfet_01v8 0.84 0.15 1 VDD q$bit qb$bit]
    }

    # Add the always-on dump inverter
    lappend devices {dh pfet_01v8 8 0.15 1 VDD VSS dh}
    lappend devices {dp pfet_01v8_lvt 3 0.5 1 dh dump dump}
    lappend devices {dn nfet_01v8_lvt 16 0.5 1 dump dump dl}
    lappend devices {dl nfet_01v8 8 0.15 1 dl VDD VSS}
    return $devices
}

# List the path's devices, DAC first
proc path_devices {} {
    set devices [dac_devices]

    # Add the loads and buffers
    foreach side {p n} bus {WP WN} {
        lappend devices [list lh$side pfet_01v8 8 0.15 1 VDD ENB lh$side]
        lappend devices [list lp$side pfet_01v8_lvt 3 0.5 1 lh$side $bus $bus]
        lappend devices [list ln$side nfet_01v8_lvt 16 0.5 1 $bus $bus ll$side]
        lappend devices [list ll$side nfet_01v8 8 0.15 1 ll$side EN VSS]
    }
    foreach side {p n} bus {WP WN} hold {cp cn} {
        lappend devices [list bh$side pfet_01v8 8 0.15 1 VDD ENB bh$side]
        lappend devices [list bp$side pfet_01v8_lvt 3 0.5 1 bh$side $hold $bus]
        lappend devices [list bn$side nfet_01v8_lvt 16 0.5 1 $bus $hold bl$side]
        lappend devices [list bl$side nfet_01v8 8 0.15 1 bl$side EN VSS]
    }

    # Put the samplers next to the pins, which keeps the input and phase tracks short
    lappend devices {snp nfet_01v8_lvt 5 0.15 1 INP P cp}
    lappend devices {spp pfet_01v8_lvt 5 0.35 1 INP PB cp}
    lappend devices {snn nfet_01v8_lvt 5 0.15 1 INN P cn}
    lappend devices {spn pfet_01v8_lvt 5 0.35 1 INN PB cn}
    return $devices
}

set ports {INP INN P PB EN ENB CK CKB B0 B1 B2 B3 B4 B5 B6 NBT VCAS WP WN VDD VSS}
set shields {S0 S1 S2}

# Draw the unit path
# It is one row of devices, the hold capacitors above its right end, and a channel of metal3
# tracks below it, one track a net. Every terminal drops on metal2 (capacitors on metal4).
proc draw_path {} {
    global geometry ports shields tracky pathright half
    set gap 300
    set space 90
    set terminals {}

    # Place the device row
    set cells {}
    foreach device [path_devices] {
        lassign $device name model w l nf
        lappend cells [device_cell $model $w $l $nf]
    }
    set cap [capacitor_cell]
    load sampler_path
    set cursor 0
    set rowtop 0
    foreach device [path_devices] cell $cells {
        lassign $device name model w l nf even gate odd
        set g $geometry($cell)
        lassign [dict get $g bbox] x1 y1 x2 y2
        set ox [expr {$cursor - $x1}]
        set oy [expr {-$y1}]
        box 0 0 0 0
        getcell $cell child 0 0 parent [um $ox] [um $oy]
        set index 0
        foreach x [dict get $g pads] {
            set net [expr {$index % 2 ? $odd : $even}]
            lappend terminals [list $net [expr {$ox + $x}] [expr {$oy + [dict get $g stripy]}] m2]
            incr index
        }
        lappend terminals [list [dict get $g body] [expr {$ox + [dict get $g tiex]}] [expr {$oy + [dict get $g tiey]}] m2]

        # Jog the gate to the gap on the right
        set down [expr {$ox + $x2 + 100}]
        set gy [expr {$oy + [dict get $g gatey]}]
        rect metal2 [expr {$ox + [dict get $g gatex]}] [expr {$gy - 20}] [expr {$down + 20}] [expr {$gy + 20}]
        lappend terminals [list $gate $down $gy m2]

        set rowtop [expr {max($rowtop, $oy + $y2)}]
        set cursor [expr {$ox + $x2 + $gap}]
    }
    set rowright $cursor

    # Place the hold capacitors, dummies at both ends
    lassign [dict get $geometry($cap) bbox] x1 y1 x2 y2
    set cursor [expr {$rowright - 4 * ($x2 - $x1 + 240)}]
    foreach net {VSS cp cn VSS} {
        set ox [expr {$cursor - $x1}]
        set oy [expr {$rowtop + 600 - $y1}]
        box 0 0 0 0
        getcell $cap child 0 0 parent [um $ox] [um $oy]
        lassign [dict get $geometry($cap) top] tx1 ty1 tx2 ty2
        set x [expr {$ox + ($tx1 + $tx2) / 2}]
        rect metal4 [expr {$x - 100}] [expr {$oy + $ty1 - 100}] [expr {$x + 100}] [expr {$oy + $ty1 + 10}]
        lappend terminals [list $net $x [expr {$oy + $ty1}] m4]
        lassign [dict get $geometry($cap) plate] px1 py1 px2 py2
        lappend terminals [list VSS [expr {$ox + ($px1 + $px2) / 2}] [expr {$oy + $py1 + 10}] m4]
        set cursor [expr {$ox + $x2 + 240}]
    }

    # Assign one track a net, ports first
    # Grounded tracks S0 to S2 shield NBT and VCAS from the sign pin above and the write bus
    # below, each of which would otherwise couple 10 to 30 fF a path onto the bias lines.
    set nets {}
    foreach net $ports {
        if {$net eq "NBT"} { lappend nets S0 }
        lappend nets $net
        if {$net eq "NBT"} { lappend nets S1 }
        if {$net eq "VCAS"} { lappend nets S2 }
    }
    foreach terminal $terminals {
        set net [lindex $terminal 0]
        if {$net ni $nets} { lappend nets $net }
    }
    set leftmost [expr {[tcl::mathfunc::min {*}[lmap terminal $terminals {lindex $terminal 1}]] - 60}]
    set y -400
    set pathright [expr {$rowright + 400}]
    foreach net $nets {
        set half($net) [expr {$net in {VDD VSS} ? 160 : 40}]
        set y [expr {$y - $half($net)}]
        set tracky($net) $y
        set y [expr {$y - $half($net) - $space}]
    }

    # Drop every terminal onto its track
    foreach net $nets {
        set y $tracky($net)
        set xs {}
        foreach terminal $terminals {
            lassign $terminal tnet x ty layer
            if {$tnet ne $net} { continue }
            lappend xs $x
            if {$layer eq "m2"} {
                rect metal2 [expr {$x - 20}] [expr {$y - 37}] [expr {$x + 20}] $ty
                rect metal2 [expr {$x - 28}] [expr {$y - 37}] [expr {$x + 28}] [expr {$y + 37}]
                rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
            } else {
                rect metal4 [expr {$x - 48}] [expr {$y - 50}] [expr {$x + 48}] $ty
                rect metal3 [expr {$x - 50}] [expr {$y - 56}] [expr {$x + 50}] [expr {$y + 56}]
                rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
            }
        }
        if {$net in $shields} {
            rect metal3 $leftmost [expr {$y - $half($net)}] $pathright [expr {$y + $half($net)}]
            continue
        }
        set xs [lsort -integer $xs]
        set left [expr {[lindex $xs 0] - 60}]
        set right [expr {$net in $ports ? $pathright : [lindex $xs end] + 60}]
        rect metal3 $left [expr {$y - $half($net)}] $right [expr {$y + $half($net)}]
    }
    save sampler_path
}

draw_path

# Stack the eight paths
# Paths in the order 0 4 2 6 7 3 5 1 from the top put group A (0 to 3) on rows 0 2 5 7 and
# group B (4 to 7) on rows 1 3 4 6, so both groups have their centroid at the middle of the stack.
set order {0 4 2 6 7 3 5 1}
select top cell
lassign [box values] px1 py1 px2 py2
load sampler_bank
set pathpitch [expr {$py2 - $py1 + 400}]

# Place the spines right of the paths
# A grounded spine stands on each side of NBT, because side by side with INN and VCAS over
# the whole stack it picked up 35 fF and 235 fF from them.
set shared {INP INN - NBT - VCAS VDD VSS CKA CKAB CKB CKBB}
set spinex [dict create]
set shieldx {}
set x [expr {$pathright + 400}]
foreach net $shared {
    if {$net eq "-"} {
        lappend shieldx $x
        incr x 400
        continue
    }
    if {$net in {VDD VSS}} { incr x 240 }
    dict set spinex $net $x
    incr x [expr {$net in {VDD VSS} ? 640 : 400}]
}
set edge [expr {$x + 200}]
set banktop [expr {$py2 + 600}]

# Name a path's port at the bank
proc port_name {net path} {
    switch -regexp -matchvar match -- $net {
        {^B(\d)$} { return TRIM${path}_[lindex $match 1] }
        {^(P|EN)B$} { return [lindex $match 1]${path}B }
        {^(P|EN|WP|WN)$} { return $net$path }
        {^CK$} { return [expr {$path < 4 ? "CKA" : "CKB"}] }
        {^CKB$} { return [expr {$path < 4 ? "CKAB" : "CKBB"}] }
        {^S\d$} { return VSS }
    }
    return $net
}

# Draw a labelled pin
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

set spinebottom {}
set shieldbottom 0
foreach path $order row {0 1 2 3 4 5 6 7} {
    set oy [expr {-$row * $pathpitch}]
    box 0 0 0 0
    getcell sampler_path child 0 0 parent 0um [um $oy]
    foreach net [concat $ports $shields] {
        set name [port_name $net $path]
        set y [expr {$oy + $tracky($net)}]
        if {[dict exists $spinex $name]} {
            set x [dict get $spinex $name]
            set width [expr {max($half($net), 60)}]
            rect metal3 [expr {$pathright - 60}] [expr {$y - $half($net)}] [expr {$x + $width}] [expr {$y + $half($net)}]
            rect metal3 [expr {$x - $width}] [expr {$y - $width}] [expr {$x + $width}] [expr {$y + $width}]
            set cut [expr {max($width - 60, 32)}]
            rect via3 [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
            if {![dict exists $spinebottom $name] || $y < [dict get $spinebottom $name]} {
                dict set spinebottom $name $y
            }
            if {$net in $shields} {
                set shieldbottom [expr {min($shieldbottom, $y)}]
                foreach sx $shieldx {
                    rect metal3 [expr {$sx - 60}] [expr {$y - 60}] [expr {$sx + 60}] [expr {$y + 60}]
                    rect via3 [expr {$sx - 32}] [expr {$y - 32}] [expr {$sx + 32}] [expr {$y + 32}]
                }
            }
        } else {
            rect metal3 [expr {$pathright - 60}] [expr {$y - 40}] [expr {$edge - 80}] [expr {$y + 40}]
            pin $name metal3 [expr {$edge - 80}] [expr {$y - 40}] $edge [expr {$y + 40}]
        }
    }
}

# Draw the spines with their pins at the top edge
dict for {name x} $spinex {
    set width [expr {$name in {VDD VSS} ? 300 : 60}]
    rect metal4 [expr {$x - $width}] [expr {[dict get $spinebottom $name] - 60}] [expr {$x + $width}] [expr {$banktop - 80}]
    pin $name metal4 [expr {$x - $width}] [expr {$banktop - 80}] [expr {$x + $width}] $banktop
}

# Draw the shield spines, tied to VSS through the shield tracks of every path
foreach x $shieldx {
    rect metal4 [expr {$x - 60}] [expr {$shieldbottom - 60}] [expr {$x + 60}] [expr {$banktop - 80}]
}

# Write the bank
save sampler_bank
gds write sampler_bank.gds
puts "sampler_bank written"
quit -noprompt
