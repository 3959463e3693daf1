load eripa_hold -force
snap internal

# UNITS AND SHAPES
proc u {um} { return [expr {int(round($um * 200))}] }
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
proc square {layer x y wx wy} {
    rect $layer [expr {$x-$wx/2.0}] [expr {$y-$wy/2.0}] [expr {$x+$wx/2.0}] [expr {$y+$wy/2.0}]
}

# Via pads are longer in y than in x, so that stubs on 0.44 um stripe pitch keep their spacing.
proc via1 {x y} {
    square metal1 $x $y 0.26 0.32
    square metal2 $x $y 0.26 0.32
    square via1 $x $y 0.26 0.26
}
proc via2 {x y} {
    square metal2 $x $y 0.28 0.37
    square metal3 $x $y 0.33 0.33
    square via2 $x $y 0.28 0.28
}
proc via3 {x y} {
    square metal3 $x $y 0.38 0.32
    square metal4 $x $y 0.33 0.33
    square via3 $x $y 0.32 0.32
}
proc mcon {x y} { square mcon $x $y 0.17 0.17 }

# TRACKS
# Every net has a horizontal m3 track in the channel between the rows, the lower row's nets in
# the lower half and the upper row's in the upper half, so that stubs from the two rows never
# meet. A net in both halves is joined by an m2 strap. A track runs only as far as its stubs,
# and stubs are drawn at the end, once every net has its track.
# Rows are listed from the bottom. A row holds a logic net on the left and an analog net on
# the right. Analog nets are kept apart by vss shields (S), and the logic nets that reach the
# analog devices run below a shield of their own.
set lower_logic {pd pdb bias_ok vc1 vc1b vc2 vc2b setb rstb q qb d1 d3 qdd ta0 tb0 lost pol polb x1 x2 win wlb}
set lower_analog {irect S t S xc nbias ca S cb ncas ca_c S cb_c ilh_s da S db ill_s od S dump vdd g S
                  sa S sb S o1 S out S d3n}
set lower [list vss {relb_n set_n rst_n q_n qb_n x1_n x2_n win_n} relb rel ilh ta tb tab tbb qd qdb S]
set upper_logic {pdb pd relb bias_ok vc1b vc1 vc2b vc2 setb rstb q qb d1 qd d3 qdd qdb ta0 tb0 tab tbb
                 lost ta tb polb pol x1 x2 win wlb ilh}
set upper_analog {S t S irect S xz S d3n pbias g pcas sa S sb S od S dump odm o1m S o1 S out S ca S cb}
set upper [list {ta0_p tb0_p tab_p tbb_p wl_p ilh_p} rel]
foreach part {lower upper} {
    set logic [set ${part}_logic]
    set analog [set ${part}_analog]
    for {set i 0} {$i < max([llength $logic], [llength $analog])} {incr i} {
        lappend $part [concat [lindex $logic $i] [lindex $analog $i]]
    }
}
lappend upper vdd vss
set ports {irect pol vc1 vc2 lost out pd bias_ok nbias ncas pbias pcas vdd vss}
set pitch 0.7
set channel 6.3
set row 0
set shields 0
foreach part {lower upper} {
    foreach group [set $part] {
        foreach net $group {
            if {$net eq "S"} { set net S[incr shields] }
            dict set tracks $part,$net [expr {$channel + $row * $pitch}]
            dict set groups $part,$net $row
        }
        incr row
    }
}
set ptop [expr {$channel + ($row - 1) * $pitch + 1.0}]
set late {}
proc tracky {part net} {
    if {![dict exists $::tracks $part,$net]} { puts "NO TRACK $part $net"; return 0 }
    return [dict get $::tracks $part,$net]
}
proc reach {part net x} { lappend ::reach($part,$net) $x }
proc later {args} { lappend ::late $args }

# m2 from a via1 at (x, y) to the net's track
proc stub {x y net} {
    set part [expr {$y < $::channel ? "lower" : "upper"}]
    via1 $x $y
    reach $part $net $x
    later stubdraw $x $y $part $net
}
proc stubdraw {x y part net} {
    set ty [tracky $part $net]
    rect metal2 [expr {$x-0.1}] $y [expr {$x+0.1}] $ty
    via2 $x $ty
}

# DEVICES
set cursor(n) 0.0
set cursor(p) 0.0
# Wells of neighbouring pfets overlap at this gap and merge.
set gap(n) 0.5
set gap(p) 0.5
set model {n nfet_01v8 nl nfet_01v8_lvt p pfet_01v8 pl pfet_01v8_lvt}

proc place {name gencell row args} {
    global cursor
    set y [expr {$row eq "n" ? 0.0 : $::ptop}]
    box values [u $cursor($row)] [u $y] [u $cursor($row)] [u $y]
    magic::gencell sky130::$gencell $name {*}$args
    set bbox {}
    foreach v [instance list abutment $name] { lappend bbox [expr {$v / 200.0}] }
    set cursor($row) [expr {[lindex $bbox 2] + $::gap($row)}]
    return $bbox
}

# nfets in the lower row with the gate contact on top, pfets in the upper row with it below.
# Stripes alternate source and drain from the left. The gate bar ends in a via beyond the
# last stripe, because between stripes at short L there is no room for a third stub.
proc fet {name type w l nf d g s b} {
    set row [string index $type 0]
    set contacts [expr {$row eq "n" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    lassign [place $name sky130_fd_pr__[dict get $::model $type] $row w $w l $l nf $nf {*}$contacts] x1 y1 x2 y2
    if {$row eq "n"} {
        set ys [expr {$y1 + 0.475 + $w/2.0}]
        set yg [expr {$y1 + 0.475 + $w + 0.275}]
    } else {
        set ys [expr {$y1 + 0.835 + $w/2.0}]
        set yg [expr {$y1 + 0.515}]
    }
    set pitch [expr {$l + 0.29}]
    for {set i 0} {$i <= $nf} {incr i} {
        stub [expr {$x1 + 0.57 + $i*$pitch}] $ys [expr {$i % 2 ? $d : $s}]
    }
    set xl [expr {$x1 + 0.57 + $nf*$pitch}]
    rect metal1 [expr {$x1 + 0.57}] [expr {$yg-0.115}] [expr {$xl+0.73}] [expr {$yg+0.115}]
    stub [expr {$xl+0.6}] $yg $g
    mcon $x1 $ys
    stub $x1 $ys $b
}
proc dummy {name w l} { fet $name nl $w $l 1 vss vss vss vss }

# res_high_po_0p69 in the upper row, terminals at the bottom. A snake with an even number of
# legs has both ends at the bottom on li only, so mcons and m1 pads are added there.
proc res {name l nx a b} {
    if {$nx == 1} {
        lassign [place $name sky130_fd_pr__res_high_po_0p69 p l $l] x1 y1 x2 y2
        stub [expr {$x1+0.91}] [expr {$y1+1.65}] $a
        set yt [expr {$y2 - 1.65}]
        rect metal1 [expr {$x1+0.91}] [expr {$yt-0.115}] [expr {$x2+0.58}] [expr {$yt+0.115}]
        stub [expr {$x2+0.45}] $yt $b
        set ::cursor(p) [expr {$::cursor(p) + 0.8}]
    } else {
        lassign [place $name sky130_fd_pr__res_high_po_0p69 p l $l snake 1 nx $nx] x1 y1 x2 y2
        set yp [expr {$y1+1.645}]
        foreach x [list [expr {$x1+0.91}] [expr {$x1+0.91+($nx-1)*1.17}]] net [list $a $b] {
            square metal1 $x $yp 0.59 2.1
            foreach dy {-0.5 0 0.5} { mcon $x [expr {$yp+$dy}] }
            stub $x $yp $net
        }
    }
    mcon $x1 [expr {$y1+1.645}]
    stub $x1 [expr {$y1+1.645}] vss
}

# MIM over the upper row. The bottom plate drops to the vss track in m3, the top plate to its
# own track in m4, so both cross the channel only where no other m3 is.
proc mim {name x w l top} {
    set y [expr {$::ptop + 6.5}]
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    set bbox {}
    foreach v [instance list abutment $name] { lappend bbox [expr {$v / 200.0}] }
    lassign $bbox x1 y1 x2 y2
    reach upper vss [expr {$x1+1.0}]
    reach upper $top [expr {$x1+2.8}]
    later mimdraw $x1 $y1 $top
    return [expr {$x2 + 3.0}]
}
proc mimdraw {x1 y1 top} {
    set vy [tracky upper vss]
    rect metal3 [expr {$x1+0.5}] [expr {$vy-0.2}] [expr {$x1+1.5}] [expr {$y1+0.5}]
    set ty [tracky upper $top]
    rect metal4 [expr {$x1+2.5}] [expr {$ty-0.2}] [expr {$x1+3.1}] [expr {$y1+1.0}]
    via3 [expr {$x1+2.8}] $ty

}

# LOGIC, LOWER ROW
fet MN_pdb n 0.42 0.25 1 pdb pd vss vss
fet MNA_relb n 0.84 0.25 1 relb bias_ok relb_n vss
fet MNB_relb n 0.84 0.25 1 relb_n pdb vss vss
fet MN_rel n 0.42 0.25 1 rel relb vss vss
fet MN_vc1b n 0.42 0.25 1 vc1b vc1 vss vss
fet MN_vc2b n 0.42 0.25 1 vc2b vc2 vss vss
fet MNA_set n 0.84 0.25 1 setb vc1 set_n vss
fet MNB_set n 0.84 0.25 1 set_n vc2b vss vss
fet MNA_rst n 0.84 0.25 1 rstb vc1b rst_n vss
fet MNB_rst n 0.84 0.25 1 rst_n vc2 vss vss
fet MNA_q n 0.84 0.25 1 q setb q_n vss
fet MNB_q n 0.84 0.25 1 q_n qb vss vss
fet MNA_qb n 0.84 0.25 1 qb rstb qb_n vss
fet MNB_qb n 0.84 0.25 1 qb_n q vss vss
fet MN_d1 n 0.42 0.5 1 d1 q vss vss
fet MN_d2 n 0.42 0.5 1 qd d1 vss vss
fet MN_d3 n 0.42 0.5 1 d3 qd vss vss
fet MN_d4 n 0.42 0.5 1 qdd d3 vss vss
fet MN_qdb n 0.42 0.25 1 qdb qd vss vss
fet MNA_ta0 n 0.42 0.25 1 ta0 qb vss vss
fet MNB_ta0 n 0.42 0.25 1 ta0 d3 vss vss
fet MNA_tb0 n 0.42 0.25 1 tb0 q vss vss
fet MNB_tb0 n 0.42 0.25 1 tb0 qdd vss vss
fet MNA_tab n 0.42 0.25 1 tab ta0 vss vss
fet MNB_tab n 0.42 0.25 1 tab lost vss vss
fet MNA_tbb n 0.42 0.25 1 tbb tb0 vss vss
fet MNB_tbb n 0.42 0.25 1 tbb lost vss vss
fet MN_ta n 0.42 0.25 1 ta tab vss vss
fet MN_tb n 0.42 0.25 1 tb tbb vss vss
fet MN_polb n 0.42 0.25 1 polb pol vss vss
fet MNA_x1 n 0.84 0.25 1 x1 q x1_n vss
fet MNB_x1 n 0.84 0.25 1 x1_n polb vss vss
fet MNA_x2 n 0.84 0.25 1 x2 qb x2_n vss
fet MNB_x2 n 0.84 0.25 1 x2_n pol vss vss
fet MNA_win n 0.84 0.25 1 win x1 win_n vss
fet MNB_win n 0.84 0.25 1 win_n x2 vss vss
fet MNA_wl n 0.42 0.25 1 wlb win vss vss
fet MNB_wl n 0.42 0.25 1 wlb lost vss vss
fet MNA_ilh n 0.42 0.25 1 ilh wlb vss vss
fet MNB_ilh n 0.42 0.25 1 ilh relb vss vss

# LOGIC, UPPER ROW
fet MP_pdb p 0.84 0.25 1 pdb pd vdd vdd
fet MPA_relb p 0.84 0.25 1 relb bias_ok vdd vdd
fet MPB_relb p 0.84 0.25 1 relb pdb vdd vdd
fet MP_rel p 0.84 0.25 1 rel relb vdd vdd
fet MP_vc1b p 0.84 0.25 1 vc1b vc1 vdd vdd
fet MP_vc2b p 0.84 0.25 1 vc2b vc2 vdd vdd
fet MPA_set p 0.84 0.25 1 setb vc1 vdd vdd
fet MPB_set p 0.84 0.25 1 setb vc2b vdd vdd
fet MPA_rst p 0.84 0.25 1 rstb vc1b vdd vdd
fet MPB_rst p 0.84 0.25 1 rstb vc2 vdd vdd
fet MPA_q p 0.84 0.25 1 q setb vdd vdd
fet MPB_q p 0.84 0.25 1 q qb vdd vdd
fet MPA_qb p 0.84 0.25 1 qb rstb vdd vdd
fet MPB_qb p 0.84 0.25 1 qb q vdd vdd
fet MP_d1 p 0.84 0.5 1 d1 q vdd vdd
fet MP_d2 p 0.84 0.5 1 qd d1 vdd vdd
fet MP_d3 p 0.84 0.5 1 d3 qd vdd vdd
fet MP_d4 p 0.84 0.5 1 qdd d3 vdd vdd
fet MP_qdb p 0.84 0.25 1 qdb qd vdd vdd
fet MPA_ta0 p 1.68 0.25 1 ta0_p qb vdd vdd
fet MPB_ta0 p 1.68 0.25 1 ta0 d3 ta0_p vdd
fet MPA_tb0 p 1.68 0.25 1 tb0_p q vdd vdd
fet MPB_tb0 p 1.68 0.25 1 tb0 qdd tb0_p vdd
fet MPA_tab p 1.68 0.25 1 tab_p ta0 vdd vdd
fet MPB_tab p 1.68 0.25 1 tab lost tab_p vdd
fet MPA_tbb p 1.68 0.25 1 tbb_p tb0 vdd vdd
fet MPB_tbb p 1.68 0.25 1 tbb lost tbb_p vdd
fet MP_ta p 0.84 0.25 1 ta tab vdd vdd
fet MP_tb p 0.84 0.25 1 tb tbb vdd vdd
fet MP_polb p 0.84 0.25 1 polb pol vdd vdd
fet MPA_x1 p 0.84 0.25 1 x1 q vdd vdd
fet MPB_x1 p 0.84 0.25 1 x1 polb vdd vdd
fet MPA_x2 p 0.84 0.25 1 x2 qb vdd vdd
fet MPB_x2 p 0.84 0.25 1 x2 pol vdd vdd
fet MPA_win p 0.84 0.25 1 win x1 vdd vdd
fet MPB_win p 0.84 0.25 1 win x2 vdd vdd
fet MPA_wl p 1.68 0.25 1 wl_p win vdd vdd
fet MPB_wl p 1.68 0.25 1 wlb lost wl_p vdd
fet MPA_ilh p 1.68 0.25 1 ilh_p wlb vdd vdd
fet MPB_ilh p 1.68 0.25 1 ilh relb ilh_p vdd

# ANALOG SECTION
# Both rows start again right of the logic, after a gap for the analog straps.
set analog [expr {max($cursor(n), $cursor(p)) + 14.0}]
set cursor(n) $analog
set cursor(p) $analog

# ANALOG, LOWER ROW
fet MPD_irect n 0.42 0.15 1 irect relb vss vss
fet MPD_t n 0.42 0.15 1 t relb vss vss
fet MPD_ca n 0.42 0.15 1 ca relb vss vss
fet MPD_cb n 0.42 0.15 1 cb relb vss vss
fet MPD_g n 0.42 0.15 1 g relb vss vss
fet MPD_o1 n 0.42 0.15 1 o1 relb vss vss
fet MPD_out n 0.42 0.15 1 out relb vss vss

fet MILH n 0.42 0.15 1 ilh_s ilh t vss
fet MILL n 0.42 0.15 1 ill_s rel t vss
fet MCLX nl 0.42 1 1 vdd g irect vss
fet M3 nl 4 0.5 4 d3n irect t vss

# M1A AND ITS COPIES
# Four W 4 units each, mirrored about the centre, with a dummy at each end.
dummy M1D_left 4 2
foreach {unit gate drain} {A1 t xc BA1 ca ca_c BB1 cb cb_c A2 t xc BA2 ca ca_c BB2 cb cb_c
                           BB3 cb cb_c BA3 ca ca_c A3 t xc BB4 cb cb_c BA4 ca ca_c A4 t xc} {
    fet M1_$unit nl 4 2 1 $drain $gate vss vss
}
dummy M1D_right 4 2
fet M1AC nl 2 0.5 1 irect ncas xc vss
fet M1BAC nl 2 0.5 1 da ncas ca_c vss
fet M1BBC nl 2 0.5 1 db ncas cb_c vss

fet MSA nl 0.84 0.15 1 sa ta ca vss
fet MSAD nl 0.42 0.15 1 ca tab ca vss
fet MSB nl 0.84 0.15 1 sb tb cb vss
fet MSBD nl 0.42 0.15 1 cb tbb cb vss
fet MOA nl 1 0.15 1 od qdb da vss
fet MDA nl 1 0.15 1 dump qd da vss
fet MOB nl 1 0.15 1 od qd db vss
fet MDB nl 1 0.15 1 dump qdb db vss

# current sinks, long devices at the end
foreach i {1 2 3 4} { fet MIH$i n 1 4 1 ilh_s nbias vss vss }
foreach i {1 2 3 4} { fet MIL$i n 0.5 16 1 ill_s nbias vss vss }

# ANALOG, UPPER ROW
fet MPD_od p 0.42 0.15 1 od rel vdd vdd
fet MPD_d3n p 0.42 0.15 1 d3n rel vdd vdd
fet MLIM1 pl 4 1 1 d3n pbias vdd vdd
fet MLIM2 pl 4 1 1 d3n pbias vdd vdd
fet MCLS pl 1 1.5 1 g pbias vdd vdd
# MCLF has its body on g, so its well keeps the full well spacing from the others.
set cursor(p) [expr {$cursor(p) + 1.5}]
fet MCLF pl 1 2 1 vss t g g
set cursor(p) [expr {$cursor(p) + 1.5}]
fet MDUMP pl 4 1 2 vdd dump dump vdd

# output mirror side by side
fet MOD pl 4 3 2 vdd od odm vdd
fet MOO pl 4 3 2 vdd od o1m vdd
fet MODC pl 4 1 1 od pcas odm vdd
fet MOOC pl 4 1 1 o1 pcas o1m vdd

res RSA 9.65 1 sa t
res RSB 9.65 1 sb t
res RZ 24.55 8 xz irect
res RL 19.9 4 vss o1
res R2 19.9 4 out o1

# CAPACITORS
# CLA and CLB as four 8 x 8 units each in the order A B B A B A A B.
set x $analog
set unit 0
foreach side {A B B A B A A B} {
    set x [mim CL${side}_[incr unit] $x 8 8 [string tolower c$side]]
}
set x [mim CZ $x 13.4 13.4 xz]
set x [mim CO2 $x 19 19 out]
set x [mim CO1 $x 30 30 o1]

# TRACKS, STRAPS AND PINS
foreach command $late { {*}$command }
# Logic nets are strapped at the left edge, analog nets in the gap before the analog rows,
# and shields to the vss track of their half beyond the right end.
set right 0.0
foreach key [array names reach] { set right [expr {max($right, [tcl::mathfunc::max {*}$reach($key)])}] }
set right [expr {$right + 1.0}]
set column(logic) -1.5
set column(analog) [expr {$analog - 13.0}]
set column(shield) $right
foreach key [dict keys $tracks] {
    lassign [split $key ,] part net
    if {[string match {S[0-9]*} $net]} {
        set strap($key) $column(shield)
        set reach($key) [list $column(shield)]
        lappend reach($part,vss) $column(shield)
        set column(shield) [expr {$column(shield) + 0.6}]
        continue
    }
    if {$part ne "lower" || ![info exists reach($key)] || ![info exists reach(upper,$net)]} continue
    set kind [expr {$net in $lower_logic || $net in $upper_logic || $net in {relb rel ilh ta tb tab tbb qd qdb} ? "logic" : "analog"}]
    set strap($net) $column($kind)
    set column($kind) [expr {$column($kind) + ($kind eq "logic" ? -0.6 : 0.6)}]
}
if {$column(analog) > $analog - 0.5} { puts "STRAP GAP FULL" }
foreach key [dict keys $tracks] {
    lassign [split $key ,] part net
    if {![info exists reach($key)]} { puts "NO STUBS $key"; continue }
    set xs [lsort -real $reach($key)]
    set x1 [expr {[lindex $xs 0] - 0.2}]
    set x2 [expr {max([lindex $xs end] + 0.2, $x1 + 1.0)}]
    if {[info exists strap($net)]} { set x1 [expr {min($x1, $strap($net) - 0.2)}] }
    if {[info exists strap($key)]} {
        set x1 [expr {$analog - 0.5}]
        set x2 [expr {$strap($key) + 0.2}]
    }
    set labelled [expr {$net in $ports && ($part eq "lower" || ![info exists reach(lower,$net)])}]
    set y [tracky $part $net]
    rect metal3 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
    lappend spans([dict get $groups $key]) [list $x1 $x2 $net]
    if {$labelled} {
        box values [u $x1] [u [expr {$y-0.2}]] [u [expr {$x1+0.6}]] [u [expr {$y+0.2}]]
        label $net FreeSans 0.1 0 0 0 c metal3
        port make
    }
}
foreach name [array names strap] {
    if {[string match *,* $name]} {
        lassign [split $name ,] part shield
        set y1 [tracky $part $shield]
        set y2 [tracky $part vss]
    } else {
        set y1 [tracky lower $name]
        set y2 [tracky upper $name]
    }
    set x $strap($name)
    via2 $x $y1
    via2 $x $y2
    rect metal2 [expr {$x-0.14}] $y1 [expr {$x+0.14}] $y2
}
foreach {group list} [array get spans] {
    set end -1e9
    foreach span [lsort -real -index 0 $list] {
        if {[lindex $span 0] < $end + 0.3} { puts "TRACK OVERLAP [lindex $span 2]" }
        set end [lindex $span 1]
    }
}
select clear

gds write $::env(GDS)
quit -noprompt
