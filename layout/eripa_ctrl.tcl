load eripa_ctrl -force
snap internal

# UNITS AND SHAPES
proc u {um} { return [expr {int(round($um * 200))}] }
proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}
proc square {layer x y half} {
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}
proc via1 {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    square via1 $x $y 0.13
}
proc via2 {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.165
    square via2 $x $y 0.14
}
proc via3 {x y} {
    rect metal3 [expr {$x-0.19}] [expr {$y-0.165}] [expr {$x+0.19}] [expr {$y+0.165}]
    square metal4 $x $y 0.165
    square via3 $x $y 0.16
}
proc mcon {x y} {
    square mcon $x $y 0.085
}

# TRACKS
# Horizontal m3 tracks above the device row at 0.7 um pitch. Nets that never meet in x
# share a track height, and every stub widens its net's track to reach it.
# The stage outputs take the lowest tracks with vss or a free track between them,
# because their load sets the stage poles (o2 most, as stage 2 has the highest gain)
# and a coupling between two stages is multiplied by the gain of the second. o2 runs
# on m3 over the devices, below the tracks, which took its wiring from 6.1 to 3.7 fF.
# With no carrier the chain rests at its trip, so a switching track near a1, o1 or pbf
# closes a loop: 0.6 fF from o3 to o1 and 1.4 fF from vc1 to a1 kept both paths
# oscillating, and so did edges on pbf, which reach o2 through the stage 2 load at the
# full stage gain, or through RPF from pbias. pbf and pbias lie between vdd tracks,
# below every switching track but the stage outputs. pcas, which the stage 3 cascodes
# kick, and pdi and pdb, which a vc edge kicks through their weak drivers, lie with the
# switching tracks, and vc1, which crosses the block to the timers, takes the top one.
# Tracks two apart with nothing between still couple about 0.05 fF per um.
set pitch 0.7
set base 17.3
set top 15.0
set slots {
    o2_a -4.7 o2_b -4.7 x8 0 vss 1 o1_a 2 o1_b 2 nb 2 ncas 2 ta 3 pd 3 o3_a -6.86 o3_b -6.86 ea 4 tb 5
    a1_a 6 a1_b 6 na 6 eb 7 pbf 9 vdd 10 pbias 11 nbias 11 pcas 13 pdi 14 pdb 15
    pc3_a 16 pc3_b 16 lost 16 n4_a 17 n4_b 17 vc2 18 vc1h 18 y8 19 inp 19 vc1 20 inn 21
}
set reach [dict create]
proc tracky {net} {
    global slots base pitch
    return [expr {$base + [dict get $slots $net] * $pitch}]
}
proc widen {net x} {
    global reach
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] lo hi
        dict set reach $net [list [expr {min($lo,$x)}] [expr {max($hi,$x)}]]
    } else {
        dict set reach $net [list $x $x]
    }
}

# m2 stub from a via1 at (x, y) up to the net's track
proc stub {net x y} {
    set ty [tracky $net]
    via1 $x $y
    if {abs($ty - $y) < 0.6} {
        # too short for an m2 stub between the via pads: via2 0.6 um past the track
        # and an m3 jog back to it
        set vy [expr {$ty < $y ? $y - 0.6 : $y + 0.6}]
        rect metal2 [expr {$x-0.1}] $y [expr {$x+0.1}] $vy
        via2 $x $vy
        rect metal3 [expr {$x-0.17}] $vy [expr {$x+0.17}] $ty
    } else {
        rect metal2 [expr {$x-0.1}] $y [expr {$x+0.1}] $ty
        via2 $x $ty
    }
    widen $net $x
}
# m4 drop from a capacitor plate at (x, y) down to the net's track
proc drop {net x y} {
    set ty [tracky $net]
    rect metal4 [expr {$x-0.165}] $ty [expr {$x+0.165}] $y
    via3 $x $ty
    widen $net $x
}
# m3 shield at a slot of its own, tied to its net's track by m4 jumpers at xs, which
# must miss every capacitor drop
proc shield {net slot x1 x2 xs} {
    global base pitch
    set y [expr {$base + $slot * $pitch}]
    rect metal3 $x1 [expr {$y-0.17}] $x2 [expr {$y+0.17}]
    set ty [tracky $net]
    foreach x $xs {
        via3 $x $y
        via3 $x $ty
        rect metal4 [expr {$x-0.165}] [expr {min($y,$ty)}] [expr {$x+0.165}] [expr {max($y,$ty)}]
    }
}
proc pin {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name FreeSans 0.1 0 0 0 c $layer
    port make
}

# PLACEMENT
# Devices are placed by their centre; the size of each generated cell is learned once
# from a copy drawn far off and deleted.
set sizes [dict create]
proc size {gencell args} {
    global sizes
    set key [list $gencell {*}$args]
    if {![dict exists $sizes $key]} {
        box values [u -2000] [u -2000] [u -2000] [u -2000]
        magic::gencell sky130::$gencell probe_cell {*}$args
        lassign [instance list abutment probe_cell] x1 y1 x2 y2
        select cell probe_cell
        delete
        dict set sizes $key [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
    }
    return [dict get $sizes $key]
}
proc place {name gencell cx y args} {
    lassign [size $gencell {*}$args] width height
    box values [u [expr {$cx - $width/2.0}]] [u $y] [u [expr {$cx - $width/2.0}]] [u $y]
    magic::gencell sky130::$gencell $name {*}$args
    lassign [instance list abutment $name] x1 y1 x2 y2
    return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

# Device row state: cursor is the free edge, side +1 grows right and -1 grows left.
# Gate bars point away from the centre line, so a row drawn with side -1 is the
# mirror image of the same row drawn with side +1.
set rowtop 0
proc note_top {y} {
    global rowtop
    if {$y > $rowtop} { set rowtop $y }
}

# fet with nf 1 or 2: stripes (l + 0.29) apart, the drain in the middle for nf 2, gate
# pads on top joined by a bar that leaves away from the centre line, body contact on
# the guard ring bar nearest the centre. w is the width of one finger.
proc fet {name gencell w l d g s b side {reach 0.6} {nf 1}} {
    global cursor top
    set opts [list w $w l $l nf $nf botc 0]
    lassign [size $gencell {*}$opts] width height
    set pitch [expr {$l + 0.29}]
    set cx [expr {$cursor + $side * $width / 2.0}]
    lassign [place $name $gencell $cx [expr {$top - $height}] {*}$opts] x1 y1 x2 y2
    # the diffusion sits below the centre of the cell, which also holds the top gate contact
    set cy [expr {($y1 + $y2) / 2.0 + ([string match *pfet* $gencell] ? -0.18 : -0.155)}]
    if {$nf == 1} {
        set outer [expr {$pitch / 2.0}]
        stub $s [expr {$cx - $side*$outer}] $cy
        stub $d [expr {$cx + $side*$outer}] $cy
        set from [expr {$cx - $side*0.1}]
    } else {
        set outer $pitch
        stub $s [expr {$cx - $side*$outer}] $cy
        stub $d $cx $cy
        stub $s [expr {$cx + $side*$outer}] $cy
        set from [expr {$cx - $side*($pitch/2.0 + 0.1)}]
    }
    set gy [expr {$cy + $w/2.0 + 0.275}]
    set gx [expr {$cx + $side*($outer + $reach)}]
    rect metal1 $from [expr {$gy-0.115}] $gx [expr {$gy+0.115}]
    stub $g $gx $gy
    set rx [expr {$side > 0 ? $x1 : $x2}]
    set ry [expr {($y1 + $y2) / 2.0}]
    mcon $rx $ry
    stub $b $rx $ry
    note_top $y2
    set cursor [expr {$gx + $side*0.9}]
    return [list $x1 $y1 $x2 $y2]
}

# bent res_high_po with both ends on one side of the snake; body "well" draws it with
# no guard ring over the n-well of its group
proc res {name l nx a b body side} {
    global cursor top
    set opts [list l $l nx $nx snake 1]
    if {$body eq "well"} { lappend opts guard 0 }
    lassign [size sky130_fd_pr__res_high_po_0p35 {*}$opts] width height
    set cursor [expr {$cursor + $side*0.6}]
    set cx [expr {$cursor + $side * $width / 2.0}]
    lassign [place $name sky130_fd_pr__res_high_po_0p35 $cx [expr {$top - $height}] {*}$opts] x1 y1 x2 y2
    # turned over, so that its ends face the tracks
    select cell $name
    upsidedown
    select clear
    lassign [instance list abutment $name] x1 y1 x2 y2
    foreach v {x1 y1 x2 y2} { set $v [expr {[set $v] / 200.0}] }
    set cy [expr {($y1 + $y2) / 2.0}]
    if {$body eq "well"} {
        set inset 0.175
        set ty [expr {$y2 - 1.08}]
    } else {
        set inset 0.74
        set ty [expr {$y2 - 1.645}]
    }
    set near [expr {$side > 0 ? $x1 : $x2}]
    set far [expr {$side > 0 ? $x2 : $x1}]
    foreach {x net} [list [expr {$near + $side*$inset}] $a [expr {$far - $side*$inset}] $b] {
        mcon $x $ty
        stub $net $x $ty
    }
    if {$body ne "well"} {
        mcon $near $cy
        stub $body $near $cy
    }
    note_top $y2
    set cursor [expr {$far + $side*1.5}]
    return [list $x1 $y1 $x2 $y2]
}

# MIM with its origin at ox: top plate m4 over the cap, bottom plate m3 brought to m4
# by a strip on the right, or on the left when the cap is turned sideways (about its
# origin). The cell's bounding box leaves out that strip, so the origin is 0.73 um off
# its centre.
proc mim {name w l top bottom ox y {flip 0}} {
    set side [expr {$flip ? -1 : 1}]
    place $name sky130_fd_pr__cap_mim_m3_1 [expr {$ox - 0.73}] [expr {$y - $l/2.0 - 0.4}] w $w l $l
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
    drop $top [expr {$ox - $side*$w/4.0}] $y
    drop $bottom [expr {$ox + $side*($w/2.0 + 0.67)}] $y
}

# n-well over a group of pfets, from the cursor before the group to the cursor after it
proc well {from to} {
    global top
    rect nwell [expr {min($from,$to) + 0.3}] 1.5 [expr {max($from,$to) - 0.3}] [expr {$top + 0.3}]
}

# p-tap ring tied to vss
proc ring {x1 y1 x2 y2 tiex} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+0.41}] $x1 [expr {$y2-0.41}] $x2 $y2 \
                            $x1 $y1 [expr {$x1+0.41}] $y2 [expr {$x2-0.41}] $y1 $x2 $y2] {
        rect psubstratepdiff $a $b $c $d
    }
    foreach {a b c d} [list [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y1+0.29}] \
                            [expr {$x1+0.12}] [expr {$y2-0.29}] [expr {$x2-0.12}] [expr {$y2-0.12}] \
                            [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x1+0.29}] [expr {$y2-0.12}] \
                            [expr {$x2-0.29}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]] {
        rect psubstratepcontact $a $b $c $d
    }
    foreach {a b c d} [list $x1 [expr {$y1+0.04}] $x2 [expr {$y1+0.37}] \
                            $x1 [expr {$y2-0.37}] $x2 [expr {$y2-0.04}] \
                            [expr {$x1+0.04}] $y1 [expr {$x1+0.37}] $y2 \
                            [expr {$x2-0.37}] $y1 [expr {$x2-0.04}] $y2] {
        rect locali $a $b $c $d
    }
    set ty [expr {$y2 - 0.205}]
    mcon $tiex $ty
    stub vss $tiex $ty
}

# CONTROL PATH
# Drawn outward from the centre line, to the right for path B (side +1) and as its
# mirror image to the left for path A (side -1).
proc path {tag side vc input} {
    global cursor
    set n [string toupper $tag]
    foreach net {a1 o1 o2 o3 pc3 n4} { set $net ${net}_$tag }
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set lvt sky130_fd_pr__pfet_01v8_lvt
    set start $cursor
    set cursor [expr {$cursor + $side*1.5}]

    # off copy in its own n-well, then RF with its a1 end nearest the centre line, so
    # that a1 spans the resistor and o1 to o3 stay short
    set from $cursor
    fet MD1$n $pfet 2 1 $a1 vdd vdd vdd $side 0.6 2
    well $from $cursor
    set cursor [expr {$side * max(abs($cursor) + 1.2, 10.4)}]
    res RF$n 13.65 48 $a1 $o1 vss $side
    fet MN1$n $nfet 1 1 $o1 $a1 vss vss $side 2.0 2

    # Stage loads between stages 1 and 2, so that o1 ends at the stage 2 gate before any
    # o3 stub and o2 stays short. o3 is in phase with o1, and 0.6 fF between their tracks
    # kept both paths oscillating with no carrier.
    set cursor [expr {$cursor + $side*1.2}]
    set from $cursor
    fet ML1${n}1 $lvt 2 1 $o1 pbf vdd vdd $side 0.6 2
    fet ML2${n}1 $lvt 2 1 $o2 pbf vdd vdd $side 0.6 2
    well $from $cursor
    set cursor [expr {$cursor + $side*1.2}]

    fet MN2$n $nfet 1 1 $o2 $o1 vss vss $side 0.6 2
    fet MNL$n $nfet 0.42 0.15 $o2 pdi vss vss $side
    # o3 as the inner terminal of MN3, so that a vss stub and not o3 lies beside its gate stub
    fet MN3$n $nfet 0.42 0.35 vss $o2 $o3 vss $side 0.6
    fet MN4$n $nfet 0.84 0.15 $vc $o3 vss vss $side
    fet MN5$n $nfet 0.42 0.15 $vc pdi vss vss $side

    # cascoded load of stage 3 and NOR pull-up, the o3 devices first so that o3 stays short
    set cursor [expr {$cursor + $side*1.2}]
    set from $cursor
    fet MPH$n $pfet 0.42 0.15 $o3 pdb vdd vdd $side
    fet MC3$n $lvt 2 1 $o3 pcas $pc3 vdd $side 0.6 2
    fet MP4$n $pfet 1.68 0.15 $vc $o3 $n4 vdd $side
    fet MP5$n $pfet 1.68 0.15 $n4 pdi vdd vdd $side
    fet ML3${n}1 $lvt 4 1 $pc3 pbias vdd vdd $side
    well $from $cursor
    set cursor [expr {$cursor + $side*1.0}]
    return [list $start $cursor]
}

# DEVICES
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set lvt sky130_fd_pr__pfet_01v8_lvt

set cursor 0.5
lassign [path b 1 vc2 inn] inner_b outer_b
set cursor -0.5
lassign [path a -1 vc1 inp] inner_a outer_a

# pd buffer and filtered load line, left of path A
set cursor [expr {$outer_a - 1.0}]
fet MPD2N $nfet 0.42 0.5 pdi pdb vss vss -1
fet MPD1N $nfet 0.42 0.15 pdb pd vss vss -1
set cursor [expr {$cursor - 1.2}]
set from $cursor
fet MPF $pfet 0.42 0.5 pbf pdb vdd vdd -1
res RPF 11.82 8 pbias pbf well -1
fet MPD2P $pfet 0.84 0.15 pdi pdb vdd vdd -1
fet MPD1P $pfet 0.42 0.5 pdb pd vdd vdd -1
well $from $cursor
# CPF and CPB sit over this group, so it spans at least their 38 um
set left [expr {min($cursor - 0.5, $outer_a - 40.0)}]

# carrier-loss timer and lost gate, right of path B
set cursor [expr {$outer_b + 1.0}]
fet MN11 $nfet 0.42 4 vc1h vc1 vss vss 1
fet MNTA $nfet 4 16 ta nbias vss vss 1
fet MN7A $nfet 0.42 2 ea ta vss vss 1
fet MN13A $nfet 0.42 0.5 na ea vss vss 1
fet MNTB $nfet 4 16 tb nbias vss vss 1
fet MN7B $nfet 0.42 2 eb tb vss vss 1
fet MN13B $nfet 0.42 0.5 nb eb vss vss 1
fet MN8 $nfet 0.42 1 lost na x8 vss 1
fet MN9 $nfet 0.42 1 x8 nb vss vss 1
fet MN10 $nfet 0.42 0.15 lost pdi vss vss 1
set cursor [expr {$cursor + 1.2}]
set from $cursor
fet MP11 $lvt 1 0.35 vc1h vc1 vdd vdd 1
fet MPRA $pfet 0.42 0.15 ta vc1h vdd vdd 1
fet MPQA $pfet 0.42 0.15 ta pdb vdd vdd 1
fet MP7A $lvt 0.42 2 ea ta vdd vdd 1
fet MP13A $pfet 0.84 0.5 na ea vdd vdd 1
fet MPRB $pfet 0.42 0.15 tb vc1 vdd vdd 1
fet MPQB $pfet 0.42 0.15 tb pdb vdd vdd 1
fet MP7B $lvt 0.42 2 eb tb vdd vdd 1
fet MP13B $pfet 0.84 0.5 nb eb vdd vdd 1
fet MP8 $pfet 1 0.15 y8 pdi vdd vdd 1
fet MP9 $lvt 0.42 1 lost na y8 vdd 1
fet MP10 $lvt 0.42 1 lost nb y8 vdd 1
well $from $cursor

if {$rowtop > $base - 2.0} { error "device row reaches $rowtop, tracks start at $base" }

# GUARD RINGS
set ringtop [expr {$base - 1.0}]
ring $outer_a -0.7 $inner_a $ringtop [expr {$inner_a - 0.3}]
ring $inner_b -0.7 $outer_b $ringtop [expr {$inner_b + 0.3}]

# CAPACITORS
# Over the devices and clear of the tracks. Each coupling cap sits over the off copy of
# its own path, mirrored, and away from RF and the stage outputs.
set capy 7.6
mim CCA 7.4 7.4 inp a1_a [expr {$inner_a - 4.93}] $capy 1
mim CCB 7.4 7.4 inn a1_b [expr {$inner_b + 4.93}] $capy
mim CPF 16 16 vdd pbf [expr {$left + 9.5}] $capy
mim CPB 15 15 vdd pbias [expr {$left + 28.0}] $capy
mim CTA 6.24 6.24 ta vss [expr {$outer_b + 6.0}] $capy
mim CTB 6.24 6.24 tb vss [expr {$outer_b + 16.0}] $capy
# The rest of the pbf filter beyond the left end, where only quiet tracks lie below
# pbf. Over the timers the drops to pbf crossed their tracks, and those 2 fF of switching
# nodes kept pbf moving.
foreach n {1 2 3 4 5} {
    mim CPFB$n 16 16 pbf vdd [expr {$left - 12.0 - 20.0 * ($n - 1)}] $capy
}

# TRACKS AND PINS
# ncas has no device here, only its pin
widen ncas [expr {$left + 1.0}]
widen ncas [expr {$left + 3.0}]
set ports {inp inn vc1 vc2 lost pd nbias ncas pbias pcas vdd vss}
set taken [dict create]
foreach net [dict keys $reach] {
    lassign [dict get $reach $net] lo hi
    set lo [expr {$lo - 0.3}]
    set hi [expr {max($hi + 0.3, $lo + 0.8)}]
    set slot [dict get $slots $net]
    if {[dict exists $taken $slot]} {
        foreach {other olo ohi} [dict get $taken $slot] {
            if {$lo < $ohi + 0.3 && $olo < $hi + 0.3} { error "tracks $net and $other overlap" }
        }
    }
    dict lappend taken $slot $net $lo $hi
    set y [tracky $net]
    rect metal3 $lo [expr {$y-0.17}] $hi [expr {$y+0.17}]
    if {[lsearch $ports $net] >= 0} {
        pin $net metal3 $lo [expr {$y-0.15}] [expr {$lo+0.3}] [expr {$y+0.15}]
    }
}
# vdd shields below pbf and above pbias, over the length of their tracks
foreach {net slot} {pbf 8 pbias 12} {
    lassign [dict get $reach $net] lo hi
    shield vdd $slot [expr {$lo - 0.3}] [expr {$hi + 0.3}] {-40.0 40.0}
}
select clear

gds write $::env(GDS)
quit -noprompt
