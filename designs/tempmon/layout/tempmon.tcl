# bench-eye temperature monitor: the floorplan. Sourced after lib.tcl inside Magic, in the cell tempmon
# (build.tcl sets `cell`). Coordinates in um, y up.
#
# Plan (about 89 x 95 um):
#
#   top     the pfet mirror in one n-well, its n-tap ring, and around the well a p-tap ring (the
#           guard-ring check's ring: it holds the four matched leg devices). Two rows of W = 20 um
#           devices either side of the axis AX, the legs cross-coupled (common centroid of leg A =
#           MA2 + MA1 and leg B = MB2 + MB1):
#               row 1   MD MD | MA2 | MB2 | MD MD        (MD's four W = 10 units stacked in pairs)
#               row 2   MDC | MBC | MB1 | MA1 | MAC | MDC (MDC in two halves of 12 fingers)
#           every gate is vg: one metal1 spine between the rows ties them; S/D on metal2 bands over
#           the diffusion, a1 and b1 cross between the rows on metal3 at AX +- 1.5.
#   bottom  left: the bipolar array, 5 x 5 units of pnp_05v5_W3p40L3p40 at the generator's pitch:
#               D D D D D
#               D 8 8 8 D
#               D 8 1 8 D         1 = Q1, 8 = Q8 (eight units), D = QD (sixteen dummies)
#               D 8 8 8 D
#               D D D D D
#           the units' collector rings abut into one p-tap grid; bases bridged to the collector ring
#           on locali, the dummies' emitters bridged to their bases (every terminal at VSS). Emitter
#           leads on metal2 symmetric about both axes of the array: the Q8 rows and row 2's two VBE8
#           tracks between two metal3 risers at equal distances left and right of Q1, VBE1 from Q1
#           straight up on metal3 over the array's axis. Above the array: the PTAT core's pfets
#           (MP4 | MP2 sharing VDD, MP2C) in their own n-well and n-tap ring.
#           right: the lvt cascodes MN3C | MN5C (W = 20 um fingers) at the bottom with R1 and RSU
#           (snakes) beside them, the W = 5 um row MN1 | MN3 | MN5 above, the start-up row MS1 | MS3 |
#           MC1 | MC2 above that; each nfet row in its own p-tap ring; VSS, vp and vn on metal3 trunks
#           in a channel between the array and the rows.
#   pins    VDD (metal3) at the top edge on the axis, VSS, VBE1 and VBE8 (metal3) at the bottom
#           edge (VBE1 and VBE8 on their risers under the array).

# ---------------------------------------------------------------- sizes (one place; um)
# from designs/tempmon/tempmon.sch (design.py's Sizes): W and L of one device, m its parallel units.
# The layout draws wide devices as fingers of the row's finger width (Magic extracts one device per
# finger; Netgen adds parallel fingers, so the schematic's total W = W x m is what is compared).
# MA1 MA2 MB1 MB2: leg_w x leg_l, one gate each (the ring check's gates); MD: md_w x md_l, md_m units;
# MAC MBC MDC: oc_w x oc_l (MDC mdc_m units); MP2 MP4: p_w x p_l; MP2C: pc_w x pc_l; MN1, MN3 (k_vittoz
# units), MN5 (k_bias), MS3 (m_ms3): n_w x n_l; MN3C and MN5C (k_bias units): nc_w x nc_l; MS1; MC1 and
# MC2; R1 (res_high_po_0p35) and RSU (res_xhigh_po_0p35) lengths; the bipolar array q_n x q_n units
array set S {
    leg_w 20.0   leg_l 20.0
    md_w 10.0    md_l 20.0   md_m 4
    oc_w 120.0   oc_l 0.5    mdc_m 4
    p_w 4.0      p_l 8.0
    pc_w 100.0   pc_l 0.5
    n_w 5.0      n_l 2.0     k_vittoz 8   k_bias 4   m_ms3 4
    nc_w 60.0    nc_l 2.0
    ms1_w 1.0    ms1_l 8.0
    mc_w 1.0     mc_l 1.0
    r1_l 70.0
    rsu_l 200.0
    q_n 5
}
set FW_P 20.0      ;# finger width of the mirror's rows (the legs' W)
set FW_NC 20.0     ;# finger width of the lvt cascode row
set FW_PC 10.0     ;# finger width of MP2C (the PTAT core's row)

set plvt sky130_fd_pr__pfet_01v8_lvt
set nlvt sky130_fd_pr__nfet_01v8_lvt
set nsvt sky130_fd_pr__nfet_01v8
set pnp sky130_fd_pr__pnp_05v5_W3p40L3p40
set rhi sky130_fd_pr__res_high_po_0p35
set rxh sky130_fd_pr__res_xhigh_po_0p35

namespace eval tm {
    variable marks [dict create]    ;# named points for the planted faults and the report
}

# ---------------------------------------------------------------- helpers (candidates for lib.tcl)
# fingers of a total width on the 5 nm grid; an error unless they divide it exactly
proc tm::nf_of {total fw} {
    set n [expr {round($total / $fw)}]
    if {abs($n * $fw - $total) > 0.001} { error "W = $total is not a whole number of $fw um fingers" }
    return $n
}
# a MOS generator cell with its box's left edge at x0 and its diffusion's bottom at yd0; returns
# be::mos_at's dict (xc: source/drain column centres, d0 d1: diffusion bottom and top, box)
proc tm::mos {gen w l nf x0 yd0} {
    set p [be::gen_safe $gen "w $w l $l nf $nf guard 0"]
    lassign [be::unit_size $gen $p $::cell] ww hh ox oy
    return [be::mos_at $gen $w $l $nf [expr {$x0 + $ww / 2.0}] [expr {$yd0 + $w / 2.0}] "guard 0" $::cell]
}
proc tm::width {gen w l nf} {
    return [lindex [be::unit_size $gen [be::gen_safe $gen "w $w l $l nf $nf guard 0"] $::cell] 0]
}
# nets of nf+1 columns alternating a b a ...
proc tm::alt {n a b} {
    set cols {}
    for {set i 0} {$i <= $n} {incr i} { lappend cols [expr {$i % 2 ? $b : $a}] }
    return $cols
}
# via1 strips on the columns of dev whose net (cols: one per column) is net, inside the band b0 b1;
# returns the x span {xmin xmax} of the columns found
proc tm::cvias {dev cols net b0 b1} {
    set xs {}
    foreach x [dict get $dev xc] n $cols {
        if {$n ne $net} { continue }
        be::via1 [expr {$x - 0.13}] [expr {$b0 + 0.05}] [expr {$x + 0.13}] [expr {$b1 - 0.05}] v
        lappend xs $x
    }
    if {![llength $xs]} { error "no column of $net in [dict get $dev gen]" }
    return [list [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]]
}
# a metal2 band over x0..x1 (sorted) and y0..y1
proc tm::band {x0 x1 y0 y1} { be::rect metal2 [expr {min($x0, $x1)}] $y0 [expr {max($x0, $x1)}] $y1 }
# a via2 (with metal2 and metal3 pads) centred at x, y
proc tm::v2 {x y} { be::via 2 $x $y 0.4 0.4 }
# a metal3 riser 0.6 wide at x from y0 to y1
proc tm::m3 {x y0 y1} { be::rect metal3 [expr {$x - 0.3}] [expr {min($y0, $y1)}] [expr {$x + 0.3}] [expr {max($y0, $y1)}] }
# a metal1 gate line over the contact heads of a device's fingers, side top or bottom, carried from
# x0 to x1 (the row's extent)
proc tm::gline {dev side x0 x1} {
    lassign [be::pad_band [dict get $dev gen]] p0 p1
    if {$side eq "top"} {
        set y0 [expr {[dict get $dev d1] + $p0}]; set y1 [expr {[dict get $dev d1] + $p1}]
    } else {
        set y0 [expr {[dict get $dev d0] - $p1}]; set y1 [expr {[dict get $dev d0] - $p0}]
    }
    be::rect metal1 $x0 $y0 $x1 $y1
    return [list $y0 $y1]
}
proc tm::ymid {b} { return [expr {([lindex $b 0] + [lindex $b 1]) / 2.0}] }
proc tm::mark {name args} { variable marks; dict set marks $name $args }
proc tm::union {args} {
    set b [lindex $args 0]
    foreach c [lrange $args 1 end] {
        set b [list [expr {min([lindex $b 0], [lindex $c 0])}] [expr {min([lindex $b 1], [lindex $c 1])}] \
                    [expr {max([lindex $b 2], [lindex $c 2])}] [expr {max([lindex $b 3], [lindex $c 3])}]]
    }
    return $b
}

# ================================================================ the bipolar array (bottom left)
# q_n x q_n generator units at the generator's own pitch (its xstep 6.44 um: neighbouring units share
# their collector ring). Unit (i, j) has its lower-left at (XA0 + QP i, YA0 + QP j); its emitter's
# metal1 square is centred QC above and right of that (3.05 um wide).
set QP 6.44
set QC 3.35
set QW 6.7                                   ;# one unit's box
set XA0 0.0
set YA0 0.0
set NQ $S(q_n)
set QM [expr {$NQ / 2}]                      ;# the middle unit's index
proc tm::qkind {i j} {
    set m $::QM
    if {$i == $m && $j == $m} { return Q1 }
    if {abs($i - $m) <= 1 && abs($j - $m) <= 1} { return Q8 }
    return QD
}
set n8 0; set nd 0
for {set j 0} {$j < $NQ} {incr j} {
    for {set i 0} {$i < $NQ} {incr i} {
        set x0 [expr {$XA0 + $QP * $i}]
        set y0 [expr {$YA0 + $QP * $j}]
        be::place_at $pnp "" $x0 $y0
        set k [tm::qkind $i $j]
        # base (its n-tap ring, locali) to the collector ring (p-tap, locali) on both sides; a dummy's
        # emitter to its base as well
        set yb0 [expr {$y0 + 3.1}]; set yb1 [expr {$y0 + 3.6}]
        if {$k eq "QD"} {
            be::rect locali [expr {$x0 + 0.5}] $yb0 [expr {$x0 + 1.8}] $yb1
            incr nd
        } else {
            be::rect locali [expr {$x0 + 0.5}] $yb0 [expr {$x0 + 1.1}] $yb1
            if {$k eq "Q8"} { incr n8 }
        }
        be::rect locali [expr {$x0 + 5.6}] $yb0 [expr {$x0 + 6.2}] $yb1
    }
}
if {$n8 != 8 || $nd != $NQ * $NQ - 9} { error "the array needs 8 units of Q8 and [expr {$NQ * $NQ - 9}] dummies" }
set XA1 [expr {$XA0 + ($NQ - 1) * $QP + $QW}]
set YA1 [expr {$YA0 + ($NQ - 1) * $QP + $QW}]
# the outer collector ring: viali and a metal1 ring over its locali (VSS)
foreach {a b c d} [list $XA0 $YA0 $XA1 [expr {$YA0 + 0.75}]  $XA0 [expr {$YA1 - 0.75}] $XA1 $YA1 \
                        $XA0 $YA0 [expr {$XA0 + 0.75}] $YA1  [expr {$XA1 - 0.75}] $YA0 $XA1 $YA1] {
    be::rect metal1 [expr {max($a, $XA0 + 0.2)}] [expr {max($b, $YA0 + 0.2)}] [expr {min($c, $XA1 - 0.2)}] [expr {min($d, $YA1 - 0.2)}]
}
be::rect viali [expr {$XA0 + 0.9}] [expr {$YA0 + 0.28}] [expr {$XA1 - 0.9}] [expr {$YA0 + 0.47}]
be::rect viali [expr {$XA0 + 0.9}] [expr {$YA1 - 0.47}] [expr {$XA1 - 0.9}] [expr {$YA1 - 0.28}]
be::rect viali [expr {$XA0 + 0.28}] [expr {$YA0 + 0.9}] [expr {$XA0 + 0.47}] [expr {$YA1 - 0.9}]
be::rect viali [expr {$XA1 - 0.47}] [expr {$YA0 + 0.9}] [expr {$XA1 - 0.28}] [expr {$YA1 - 0.9}]
# emitter leads (metal2), symmetric about both axes of the array: the Q8 rows above and below Q1 on
# a track through their emitters' middles, Q1's row on two VBE8 tracks (1.2 um above and below the
# middle) that pass over Q1; VBE8's tracks end on two metal3 risers over the collector rings left of
# column m-1 and right of column m+1; VBE1 is a via stack in the middle of Q1's emitter onto its own
# metal3 riser on the array's axis. The three risers run the array's full height (VBE1's and the left
# VBE8 riser are the pins at the bottom edge).
set XV8L [expr {$XA0 + ($QM - 1) * $QP + 0.13}]
set XV8R [expr {$XA0 + ($QM + 2) * $QP + 0.13}]
set XV1 [expr {$XA0 + $QM * $QP + $QC}]
if {abs(($XV1 - $XV8L) - ($XV8R - $XV1)) > 0.001} { error "the VBE8 risers are not symmetric about Q1" }
proc tm::ec {k} { return [expr {$::QP * $k + $::QC}] }
set tracks8 {}
foreach j [list [expr {$QM - 1}] [expr {$QM + 1}]] {
    lappend tracks8 [expr {$YA0 + [tm::ec $j]}]
}
set ym [expr {$YA0 + [tm::ec $QM]}]
lappend tracks8 [expr {$ym - 1.2}] [expr {$ym + 1.2}]
foreach yt $tracks8 {
    tm::band [expr {$XV8L - 0.3}] [expr {$XV8R + 0.3}] [expr {$yt - 0.25}] [expr {$yt + 0.25}]
    tm::v2 $XV8L $yt
    tm::v2 $XV8R $yt
}
for {set j [expr {$QM - 1}]} {$j <= $QM + 1} {incr j} {
    for {set i [expr {$QM - 1}]} {$i <= $QM + 1} {incr i} {
        set ex [expr {$XA0 + [tm::ec $i]}]
        set ey [expr {$YA0 + [tm::ec $j]}]
        if {[tm::qkind $i $j] eq "Q1"} {
            be::via1 [expr {$ex - 1.0}] [expr {$ey - 0.2}] [expr {$ex + 1.0}] [expr {$ey + 0.2}] h
            tm::v2 $ex $ey
            tm::mark q1_emitter $ex $ey
        } elseif {$j == $QM} {
            foreach dy {-1.2 1.2} {
                be::via1 [expr {$ex - 1.0}] [expr {$ey + $dy - 0.2}] [expr {$ex + 1.0}] [expr {$ey + $dy + 0.2}] h
            }
        } else {
            be::via1 [expr {$ex - 1.0}] [expr {$ey - 0.2}] [expr {$ex + 1.0}] [expr {$ey + 0.2}] h
            # the planted emitter-open fault cuts the lower-left Q8 unit's via
            if {$i == $QM - 1 && $j == $QM - 1} { tm::mark q8_via [expr {$ex - 1.0}] [expr {$ey - 0.2}] [expr {$ex + 1.0}] [expr {$ey + 0.2}] }
        }
    }
}
puts "BE_PLAN array $XA0 $YA0 $XA1 $YA1 risers VBE8 $XV8L $XV8R VBE1 $XV1"

# ================================================================ the channel: VSS, vp and vn trunks (metal3)
# right of the array; the PTAT core's pfets (above the array) and the nfet rows (right) reach them on
# metal2 lines
set XT(VSS) [expr {$XA1 + 0.9}]
set XT(vp) [expr {$XT(VSS) + 1.2}]
set XT(vn) [expr {$XT(vp) + 1.2}]
set XN0 [expr {$XT(vn) + 0.3 + 0.35 + 0.9}]  ;# the right column's device boxes start here (their rings 0.9 outside)
set trunk_y [dict create]
proc tm::to_trunk {net y0 y1} {
    # a via2 on the trunk of net at the middle of a metal2 line y0..y1 that reaches it
    tm::v2 $::XT($net) [expr {($y0 + $y1) / 2.0}]
    variable ::trunk_y
    if {[dict exists $::trunk_y $net]} {
        lassign [dict get $::trunk_y $net] a b
        dict set ::trunk_y $net [list [expr {min($a, $y0)}] [expr {max($b, $y1)}]]
    } else {
        dict set ::trunk_y $net [list $y0 $y1]
    }
}
# a ring's side (its metal1, x0..x1) tied to the trunk of net by a via1 and a metal2 line y0..y1
proc tm::ring_tie {net xr y0 y1} {
    be::via1 [expr {$xr - 0.13}] $y0 [expr {$xr + 0.13}] $y1 h
    tm::band $xr $::XT($net) $y0 $y1
    tm::to_trunk $net $y0 $y1
}

# ================================================================ the PTAT core's pfets (above the array)
# MP4 | MP2 one cell of two fingers sharing their VDD column (MP4 the diode on vp, MP2 drain y2), MP2C
# (gate vp, source y2, drain vn) beside it; every gate on vp: one metal1 line under the fingers' heads
set nf_pc [tm::nf_of $S(pc_w) $FW_PC]
# the ring's n-well (2.55 um under the diffusion) 1.27 um above the top units' n-wells (0.765 inside them)
set yd_c [expr {$YA1 - 0.765 + 1.27 + 2.55 + 0.05}]
set rcA [tm::mos $plvt $S(p_w) $S(p_l) 2 [expr {$XA0 + 1.2}] $yd_c]
set rcB [tm::mos $plvt $FW_PC $S(pc_l) $nf_pc [expr {[lindex [dict get $rcA box] 2] + 0.6}] $yd_c]
set colsA {vp VDD y2}
set colsB [tm::alt $nf_pc y2 vn]
set xe_c [expr {[lindex [dict get $rcB box] 2]}]
lassign [tm::gline $rcA bottom [expr {[lindex [dict get $rcA xc] 0] + 0.2}] [expr {[lindex [dict get $rcB xc] end] - 0.2}]] g0 g1
# y2 (L0), VDD (L1), vn (L2) over the diffusion; vp on a line under the row
set L0 [list [expr {$yd_c + 0.3}] [expr {$yd_c + 0.9}]]
set L1 [list [expr {$yd_c + 1.3}] [expr {$yd_c + 1.9}]]
set L2 [list [expr {$yd_c + 2.3}] [expr {$yd_c + 2.9}]]
set Lvp [list [expr {$yd_c - 1.5}] [expr {$yd_c - 0.9}]]
lassign [tm::cvias $rcA $colsA y2 {*}$L0] a0 a1
lassign [tm::cvias $rcB $colsB y2 {*}$L0] b0 b1
tm::band $a0 $b1 {*}$L0
lassign [tm::cvias $rcA $colsA VDD {*}$L1] c_vdd0 c_vdd1
lassign [tm::cvias $rcB $colsB vn {*}$L2] v0 v1
# vp: MP4's drain column down to the vp line, the gate line onto it
set xvp [lindex [dict get $rcA xc] 0]
tm::cvias $rcA $colsA vp {*}$L0
be::rect metal2 [expr {$xvp - 0.13}] [lindex $Lvp 0] [expr {$xvp + 0.13}] [lindex $L0 1]
set xg [lindex [dict get $rcA xg] 1]
be::via1 [expr {$xg - 0.15}] [expr {$g0 - 0.05}] [expr {$xg + 0.15}] [expr {$g1 + 0.05}] h
be::rect metal2 [expr {$xg - 0.15}] [lindex $Lvp 0] [expr {$xg + 0.15}] [expr {$g1 + 0.05}]
set rc_box [tm::union [dict get $rcA box] [dict get $rcB box] [list [expr {$xvp - 0.2}] [lindex $Lvp 0] $xe_c [lindex $Lvp 1]]]
set rc_ring [be::ring ntap $rc_box VDD 0.7 0]
lassign $rc_ring rca rcb rcc rcd
# the ring's right side: VDD (L1 carried to it); vp and vn lines on to their trunks
set xrs [expr {$rcc - 0.18 - 0.03 - 0.085}]   ;# the middle of the ring's right side
tm::band $c_vdd0 [expr {$xrs + 0.13}] {*}$L1
be::via1 [expr {$xrs - 0.13}] [expr {[lindex $L1 0] + 0.05}] [expr {$xrs + 0.13}] [expr {[lindex $L1 1] - 0.05}] v
tm::band $v0 $XT(vn) {*}$L2
tm::to_trunk vn {*}$L2
tm::band [expr {$xvp - 0.13}] $XT(vp) {*}$Lvp
tm::to_trunk vp {*}$Lvp
puts "BE_PLAN ptat pfets ring $rc_ring"
if {$rcc > $XT(VSS) - 0.6} { error "the PTAT pfets' ring ($rcc) runs into the channel ($XT(VSS))" }

# ================================================================ the nfet rows (right column)
# R-a: the lvt cascodes MN3C (drain vp, source x3) and MN5C (drain vg, source x5), gates vn, fingers
# of FW_NC; bands vp, x3, x5 low over the diffusion, vg high; vn on a line under the row
set nf_3c [tm::nf_of $S(nc_w) $FW_NC]
set nf_5c [tm::nf_of [expr {$S(nc_w) * $S(k_bias)}] $FW_NC]
set yd_a 2.4
set ra3 [tm::mos $nlvt $FW_NC $S(nc_l) $nf_3c $XN0 $yd_a]
set ra5 [tm::mos $nlvt $FW_NC $S(nc_l) $nf_5c [expr {[lindex [dict get $ra3 box] 2] + 0.6}] $yd_a]
set cols3c [tm::alt $nf_3c x3 vp]
set cols5c [tm::alt $nf_5c x5 vg]
lassign [tm::gline $ra3 bottom [expr {[lindex [dict get $ra3 xc] 0] + 0.2}] [expr {[lindex [dict get $ra5 xc] end] - 0.2}]] g0 g1
set Ra(vn) [list [expr {$yd_a - 1.3}] [expr {$yd_a - 0.7}]]
set Ra(vp) [list [expr {$yd_a + 0.6}] [expr {$yd_a + 1.2}]]
set Ra(x3) [list [expr {$yd_a + 1.8}] [expr {$yd_a + 2.4}]]
set Ra(x5) [list [expr {$yd_a + 3.0}] [expr {$yd_a + 3.6}]]
set Ra(vg) [list [expr {$yd_a + $FW_NC - 1.8}] [expr {$yd_a + $FW_NC - 1.2}]]
lassign [tm::cvias $ra3 $cols3c vp {*}$Ra(vp)] a0 a1
tm::band $XT(vp) $a1 {*}$Ra(vp)
tm::to_trunk vp {*}$Ra(vp)
lassign [tm::cvias $ra3 $cols3c x3 {*}$Ra(x3)] ra_x3_0 ra_x3_1
tm::band $ra_x3_0 $ra_x3_1 {*}$Ra(x3)
lassign [tm::cvias $ra5 $cols5c x5 {*}$Ra(x5)] ra_x5_0 ra_x5_1
tm::band $ra_x5_0 $ra_x5_1 {*}$Ra(x5)
lassign [tm::cvias $ra5 $cols5c vg {*}$Ra(vg)] ra_vg_0 ra_vg_1
tm::band $ra_vg_0 $ra_vg_1 {*}$Ra(vg)
# the gate line onto the vn line (a via1 on every fourth gate), the vn line to its trunk
set k 0
foreach xg [concat [dict get $ra3 xg] [dict get $ra5 xg]] {
    if {$k % 4 == 1} {
        be::via1 [expr {$xg - 0.15}] [expr {$g0 - 0.05}] [expr {$xg + 0.15}] [expr {$g1 + 0.05}] h
        be::rect metal2 [expr {$xg - 0.15}] [lindex $Ra(vn) 0] [expr {$xg + 0.15}] [expr {$g1 + 0.05}]
        set xlast $xg
    }
    incr k
}
tm::band $XT(vn) [expr {$xlast + 0.15}] {*}$Ra(vn)
tm::to_trunk vn {*}$Ra(vn)
set ra_box [tm::union [dict get $ra3 box] [dict get $ra5 box] [list $XN0 [lindex $Ra(vn) 0] $XN0 [lindex $Ra(vn) 1]]]
set ra_ring [be::ring ptap $ra_box VSS 0.7 0]
lassign $ra_ring raa rab rac rad
puts "BE_PLAN R-a ring $ra_ring"

# R-b: MN1 (diode vn) | MN3 (8 fingers: drain x3, source vr) | MN5 (4 fingers: drain x5), W = 5,
# gates vn. Bands: VSS, vr, x3, x5; MN1's drain down to the vn line under the row
set yd_b [expr {$rad + 0.3 + 0.9 + 1.3}]
set rb1 [tm::mos $nsvt $S(n_w) $S(n_l) 1 $XN0 $yd_b]
set rb3 [tm::mos $nsvt $S(n_w) $S(n_l) $S(k_vittoz) [expr {[lindex [dict get $rb1 box] 2] + 0.4}] $yd_b]
set rb5 [tm::mos $nsvt $S(n_w) $S(n_l) $S(k_bias) [expr {[lindex [dict get $rb3 box] 2] + 0.4}] $yd_b]
set cols1 {vn VSS}
set cols3 [tm::alt $S(k_vittoz) vr x3]
set cols5 [tm::alt $S(k_bias) VSS x5]
lassign [tm::gline $rb1 bottom [expr {[lindex [dict get $rb1 xc] 0] + 0.2}] [expr {[lindex [dict get $rb5 xc] end] - 0.2}]] g0 g1
set Rb(vn) [list [expr {$yd_b - 1.3}] [expr {$yd_b - 0.7}]]
set Rb(VSS) [list [expr {$yd_b + 0.05}] [expr {$yd_b + 0.65}]]
set Rb(vr) [list [expr {$yd_b + 0.95}] [expr {$yd_b + 1.55}]]
set Rb(x3) [list [expr {$yd_b + 1.85}] [expr {$yd_b + 2.45}]]
set Rb(x5) [list [expr {$yd_b + 2.75}] [expr {$yd_b + 3.35}]]
lassign [tm::cvias $rb1 $cols1 VSS {*}$Rb(VSS)] s0 s1
lassign [tm::cvias $rb5 $cols5 VSS {*}$Rb(VSS)] s2 s3
lassign [tm::cvias $rb3 $cols3 vr {*}$Rb(vr)] rb_vr_0 rb_vr_1
lassign [tm::cvias $rb3 $cols3 x3 {*}$Rb(x3)] rb_x3_0 rb_x3_1
lassign [tm::cvias $rb5 $cols5 x5 {*}$Rb(x5)] rb_x5_0 rb_x5_1
tm::band $rb_x3_0 $rb_x3_1 {*}$Rb(x3)
tm::band $rb_x5_0 $rb_x5_1 {*}$Rb(x5)
set xvn [lindex [dict get $rb1 xc] 0]
tm::cvias $rb1 $cols1 vn {*}$Rb(VSS)
be::rect metal2 [expr {$xvn - 0.13}] [lindex $Rb(vn) 0] [expr {$xvn + 0.13}] [lindex $Rb(VSS) 1]
set xg [lindex [dict get $rb1 xg] 0]
be::via1 [expr {$xg - 0.15}] [expr {$g0 - 0.05}] [expr {$xg + 0.15}] [expr {$g1 + 0.05}] h
be::rect metal2 [expr {$xg - 0.15}] [lindex $Rb(vn) 0] [expr {$xg + 0.15}] [expr {$g1 + 0.05}]
tm::band $XT(vn) [expr {$xg + 0.15}] {*}$Rb(vn)
tm::to_trunk vn {*}$Rb(vn)
set rb_box [tm::union [dict get $rb1 box] [dict get $rb3 box] [dict get $rb5 box] [list $XN0 [lindex $Rb(vn) 0] $XN0 [lindex $Rb(vn) 1]]]
set rb_ring [be::ring ptap $rb_box VSS 0.7 0]
lassign $rb_ring rba rbb rbc rbd
# VSS: the band to the ring's right side
set xrs [expr {$rbc - 0.03 - 0.085}]
tm::band $s0 [expr {$xrs + 0.13}] {*}$Rb(VSS)
be::via1 [expr {$xrs - 0.13}] [expr {[lindex $Rb(VSS) 0] + 0.05}] [expr {$xrs + 0.13}] [expr {[lindex $Rb(VSS) 1] - 0.05}] v
puts "BE_PLAN R-b ring $rb_ring"

# x3 and x5 between R-a and R-b on metal3 risers at the middle of R-b's bands (R-a's bands carried
# over to them: no other via at their height)
foreach net {x3 x5} {
    set xr [expr {([set rb_${net}_0] + [set rb_${net}_1]) / 2.0}]
    tm::band [set ra_${net}_0] [expr {$xr + 0.3}] {*}$Ra($net)
    set ya [tm::ymid $Ra($net)]
    set yb [tm::ymid $Rb($net)]
    tm::v2 $xr $ya
    tm::v2 $xr $yb
    tm::m3 $xr $ya $yb
    set XR($net) $xr
}

# R-d: the start-up. MS1 (injector: drain vp, source vn, gate xs) | MS3 (4 fingers, drain xs, gate vn)
# | MC1 (diode on xs, source xc) | MC2 (diode on xc). xs on a band over MS3 that also lands on MS1's
# and MC1's gate heads; the diodes' gates joined to their drains on metal1; vp and vn lines under the
# row
set yd_d [expr {$rbd + 0.3 + 0.9 + 2.2}]
set rd1 [tm::mos $nsvt $S(ms1_w) $S(ms1_l) 1 $XN0 $yd_d]
set rd3 [tm::mos $nsvt $S(n_w) $S(n_l) $S(m_ms3) [expr {[lindex [dict get $rd1 box] 2] + 0.6}] $yd_d]
set rdc1 [tm::mos $nsvt $S(mc_w) $S(mc_l) 1 [expr {[lindex [dict get $rd3 box] 2] + 0.6}] $yd_d]
set rdc2 [tm::mos $nsvt $S(mc_w) $S(mc_l) 1 [expr {[lindex [dict get $rdc1 box] 2] + 0.6}] $yd_d]
set cols_ms3 [tm::alt $S(m_ms3) VSS xs]
set Rd(vp) [list [expr {$yd_d - 1.3}] [expr {$yd_d - 0.7}]]
set Rd(vn) [list [expr {$yd_d - 2.2}] [expr {$yd_d - 1.6}]]
set Rd(VSS) [list [expr {$yd_d + 0.05}] [expr {$yd_d + 0.65}]]
set Rd(xs) [list [expr {$yd_d + 0.95}] [expr {$yd_d + 1.55}]]
# MS1's source and drain: via1 on each column, metal2 down to its line
foreach x [dict get $rd1 xc] net {vp vn} {
    be::via1 [expr {$x - 0.13}] [expr {$yd_d + 0.1}] [expr {$x + 0.13}] [expr {$yd_d + 0.6}] v
    be::rect metal2 [expr {$x - 0.13}] [lindex $Rd($net) 0] [expr {$x + 0.13}] [expr {$yd_d + 0.65}]
    set xms1($net) $x
}
tm::band $XT(vp) [expr {$xms1(vp) + 0.13}] {*}$Rd(vp)
tm::to_trunk vp {*}$Rd(vp)
# (the PTAT pfets' vp line meets the trunk just below: one metal2 piece over both)
if {abs([lindex $Rd(vp) 0] - [lindex $Lvp 1]) < 1.0} {
    be::rect metal2 [expr {$XT(vp) - 0.3}] [expr {min([lindex $Lvp 0], [lindex $Rd(vp) 0])}] [expr {$XT(vp) + 0.3}] [expr {max([lindex $Lvp 1], [lindex $Rd(vp) 1])}]
}
# MS3: VSS and xs bands, its gate line onto the vn line
lassign [tm::cvias $rd3 $cols_ms3 VSS {*}$Rd(VSS)] s0 s1
lassign [tm::cvias $rd3 $cols_ms3 xs {*}$Rd(xs)] x0 x1
lassign [tm::gline $rd3 bottom [expr {[lindex [dict get $rd3 xc] 0] + 0.2}] [expr {[lindex [dict get $rd3 xc] end] - 0.2}]] g0 g1
set xg [lindex [dict get $rd3 xg] 1]
be::via1 [expr {$xg - 0.15}] [expr {$g0 - 0.05}] [expr {$xg + 0.15}] [expr {$g1 + 0.05}] h
be::rect metal2 [expr {$xg - 0.15}] [lindex $Rd(vn) 0] [expr {$xg + 0.15}] [expr {$g1 + 0.05}]
tm::band $XT(vn) [expr {$xg + 0.15}] {*}$Rd(vn)
tm::to_trunk vn {*}$Rd(vn)
# gate heads of MS1 and MC1 onto the xs band (a via1 over each head, its metal1 0.145 clear of the columns)
lassign [be::pad_band $nsvt] p0 p1
foreach dev [list $rd1 $rdc1] {
    set xg [dict get $dev cx]
    set yh [dict get $dev d1]
    be::via1 [expr {$xg - 0.15}] [expr {$yh + 0.145}] [expr {$xg + 0.15}] [expr {$yh + 0.405}] h
}
# the diodes: column 0 to the gate head (metal1: up the column, across at the head's height, as far as
# MC1's via), MC1's source to MC2's drain (xc)
foreach dev [list $rdc1 $rdc2] {
    set c0 [lindex [dict get $dev xc] 0]
    set yh [dict get $dev d1]
    be::rect metal1 [expr {$c0 - 0.115}] [expr {$yh - 0.2}] [expr {$c0 + 0.115}] [expr {$yh + 0.405}]
    be::rect metal1 [expr {$c0 - 0.115}] [expr {$yh + 0.145}] [expr {[dict get $dev cx] + 0.2}] [expr {$yh + 0.405}]
}
set c1 [lindex [dict get $rdc1 xc] 1]
set c2 [lindex [dict get $rdc2 xc] 0]
be::rect metal1 [expr {$c1 - 0.115}] [expr {$yd_d + 0.25}] [expr {$c2 + 0.115}] [expr {$yd_d + 0.75}]
# MC2's source on the VSS band
set c3 [lindex [dict get $rdc2 xc] 1]
be::via1 [expr {$c3 - 0.13}] [expr {[lindex $Rd(VSS) 0] + 0.05}] [expr {$c3 + 0.13}] [expr {[lindex $Rd(VSS) 1] - 0.05}] v
set rd_box [tm::union [dict get $rd1 box] [dict get $rd3 box] [dict get $rdc1 box] [dict get $rdc2 box] \
                [list $XN0 [lindex $Rd(vn) 0] $XN0 [lindex $Rd(vn) 1]]]
set rd_ring [be::ring ptap $rd_box VSS 0.7 0]
lassign $rd_ring rda rdb rdc rdd
set xrs [expr {$rdc - 0.03 - 0.085}]
tm::band $s0 [expr {$xrs + 0.13}] {*}$Rd(VSS)
be::via1 [expr {$xrs - 0.13}] [expr {[lindex $Rd(VSS) 0] + 0.05}] [expr {$xrs + 0.13}] [expr {[lindex $Rd(VSS) 1] - 0.05}] v
set rd_xs0 [expr {[lindex [dict get $rd1 xg] 0] - 0.2}]
puts "BE_PLAN R-d ring $rd_ring"

# ================================================================ R1 and RSU (snakes, right of R-a)
# a poly snake of nx segments (odd: its heads at the bottom-left and top-right corners) with its lower
# left at (x, y); each head gets viali, metal1 and a via1 (metal2 pad). Returns {x0 y0 x1 y1} and the
# heads' pad centres.
proc tm::snake {gen l nx x y} {
    if {$nx % 2 == 0} { error "tm::snake: nx must be odd" }
    lassign [be::place_at $gen "w 0.35 l $l nx $nx snake 1 guard 0" $x $y] cx cy ww hh
    set x0 [expr {$cx - $ww / 2.0}]; set y0 [expr {$cy - $hh / 2.0}]
    set x1 [expr {$cx + $ww / 2.0}]; set y1 [expr {$cy + $hh / 2.0}]
    set pads {}
    foreach {hx0 hy0 hx1 hy1} [list $x0 $y0 [expr {$x0 + 0.35}] [expr {$y0 + 2.16}] \
                                    [expr {$x1 - 0.35}] [expr {$y1 - 2.16}] $x1 $y1] {
        be::rect viali $hx0 [expr {$hy0 + 0.15}] $hx1 [expr {$hy1 - 0.15}]
        be::rect metal1 [expr {$hx0 - 0.03}] $hy0 [expr {$hx1 + 0.03}] $hy1
        set my [expr {($hy0 + $hy1) / 2.0}]
        be::via1 [expr {$hx0 + 0.045}] [expr {$my - 0.4}] [expr {$hx1 - 0.045}] [expr {$my + 0.4}] v
        lappend pads [list [expr {($hx0 + $hx1) / 2.0}] $my]
    }
    return [list [list $x0 $y0 $x1 $y1] $pads]
}
# segment lengths for the extracted length (measured on the generator, 0.35 um wide: a res_high_po
# snake's segments include its heads, 2 x 2.16 um, and its six bends add 0.94 um at nx 7; a
# res_xhigh_po snake's heads are outside, its eight bends add 2.24 um at nx 9)
set nx_r1 7
set l_r1 [expr {round(100.0 * ($S(r1_l) + 2 * 2.16 - 0.94) / $nx_r1) / 100.0}]
set nx_rsu 9
set l_rsu [expr {round(100.0 * ($S(rsu_l) - 2.24) / $nx_rsu) / 100.0}]
set xr0 [expr {$rac + 0.9}]
lassign [tm::snake $rhi $l_r1 $nx_r1 $xr0 [expr {$rab + 0.4}]] r1_box r1_pads
lassign [tm::snake $rxh $l_rsu $nx_rsu [expr {[lindex $r1_box 2] + 1.2}] [expr {$rab + 0.4}]] rsu_box rsu_pads
puts "BE_PLAN R1 $r1_box l $l_r1 x $nx_r1 RSU $rsu_box l $l_rsu x $nx_rsu"

# ================================================================ the pfet mirror (top): one n-well
set g 0.4                                     ;# between neighbouring cells of a row
set wL [tm::width $plvt $S(leg_w) $S(leg_l) 1]
set wMD [tm::width $plvt $S(md_w) $S(md_l) 1]
set nf_oc [tm::nf_of $S(oc_w) $FW_P]
set nf_mdc [expr {[tm::nf_of [expr {$S(oc_w) * $S(mdc_m)}] $FW_P] / 2}]
set wOC [tm::width $plvt $FW_P $S(oc_l) $nf_oc]
set wMDC [tm::width $plvt $FW_P $S(oc_l) $nf_mdc]
if {$S(md_m) != 4 || abs(2 * $S(md_w) - $S(leg_w)) > 0.001} { error "MD is drawn as two stacked pairs of W = leg_w / 2 units" }
set half1 [expr {$g / 2.0 + $wL + $g + $wMD}]                              ;# row 1's half width
set half2 [expr {$g / 2.0 + $wL + $g + $wOC + $g + $wMDC}]                 ;# row 2's
set halfP [expr {max($half1, $half2)}]
set RING_N [expr {0.7 + 0.17 + 0.03 + 0.18}]    ;# devices' box to the n-well's edge
set RING_P [expr {0.4 + 0.17 + 0.03}]           ;# n-well to the p-tap ring's outer metal
set AX [expr {$halfP + $RING_N + 0.03 + $RING_P}]
# the p-tap ring's bottom: above the bottom region (the PTAT pfets' n-well 1.27 um from this one)
set ybot [expr {max($rcd + 1.27 - $RING_P + 0.03, $rdd + 0.3, [lindex $rsu_box 3] + 1.5)}]
set Y2 [expr {$ybot + $RING_P + $RING_N + 0.03 + 0.485}]
set Y1 [expr {$Y2 + $FW_P + 2.6}]            ;# room for an n-tap strip between the rows (LU.3)
puts "BE_PLAN mirror AX $AX half $half1 $half2 rows $Y2 $Y1 bottom $ybot"

# row 2: MDC | MBC | MB1 | MA1 | MAC | MDC
set x [expr {$AX - $g / 2.0 - $wL}]
set mb1 [tm::mos $plvt $S(leg_w) $S(leg_l) 1 $x $Y2]
set ma1 [tm::mos $plvt $S(leg_w) $S(leg_l) 1 [expr {$AX + $g / 2.0}] $Y2]
set mbc [tm::mos $plvt $FW_P $S(oc_l) $nf_oc [expr {$x - $g - $wOC}] $Y2]
set mac [tm::mos $plvt $FW_P $S(oc_l) $nf_oc [expr {$AX + $g / 2.0 + $wL + $g}] $Y2]
set mdca [tm::mos $plvt $FW_P $S(oc_l) $nf_mdc [expr {$x - 2 * $g - $wOC - $wMDC}] $Y2]
set mdcb [tm::mos $plvt $FW_P $S(oc_l) $nf_mdc [expr {$AX + $g / 2.0 + $wL + 2 * $g + $wOC}] $Y2]
# row 1: MD MD | MA2 | MB2 | MD MD (the legs at the same x as row 2's: each leg's two gates centred on AX)
set ma2 [tm::mos $plvt $S(leg_w) $S(leg_l) 1 $x $Y1]
set mb2 [tm::mos $plvt $S(leg_w) $S(leg_l) 1 [expr {$AX + $g / 2.0}] $Y1]
set xmda [expr {$x - $g - $wMD}]
set xmdb [expr {$AX + $g / 2.0 + $wL + $g}]
set mda_lo [tm::mos $plvt $S(md_w) $S(md_l) 1 $xmda [expr {$Y1 - 0.6}]]
set mda_hi [tm::mos $plvt $S(md_w) $S(md_l) 1 $xmda [expr {$Y1 + 10.6}]]
set mdb_lo [tm::mos $plvt $S(md_w) $S(md_l) 1 $xmdb [expr {$Y1 - 0.6}]]
set mdb_hi [tm::mos $plvt $S(md_w) $S(md_l) 1 $xmdb [expr {$Y1 + 10.6}]]
set C(mb1) {bc b1};  set C(ma1) {a1 ac}
set C(mbc) [tm::alt $nf_oc bc VBE8];  set C(mac) [tm::alt $nf_oc ac VBE1]
set C(mdca) [tm::alt [expr {2 * $nf_mdc / 2}] dd vg];  set C(mdcb) $C(mdca)
set C(ma2) {a1 VDD};  set C(mb2) {VDD b1}
set C(mda) {dd VDD};  set C(mdb) {VDD dd}

# the gate spine (vg, metal1) between the rows: row 2's top heads, the lower MD units' bottom heads,
# and a patch up to the legs' bottom heads; the stacked MD units' heads joined between them
set xs0 [expr {$AX - $halfP}]
set xs1 [expr {$AX + $halfP}]
be::rect metal1 $xs0 [expr {$Y2 + $FW_P + 0.205}] $xs1 [expr {$Y1 - 0.6 - 0.205}]
be::rect metal1 [expr {$AX - 20.0}] [expr {$Y1 - 0.9}] [expr {$AX + 20.0}] [expr {$Y1 - 0.205}]
foreach md [list $mda_lo $mdb_lo] {
    set cx [dict get $md cx]
    be::rect metal1 [expr {$cx - 9.9}] [expr {[dict get $md d1] + 0.205}] [expr {$cx + 9.9}] [expr {[dict get $md d1] + 1.2 - 0.205}]
}

# row 2 bands
set B2(dd) [list [expr {$Y2 + 0.6}] [expr {$Y2 + 1.2}]]
set B2(c) [list [expr {$Y2 + 1.8}] [expr {$Y2 + 2.4}]]
set B2(VBE) [list [expr {$Y2 + 3.0}] [expr {$Y2 + 3.6}]]
set B2(ab) [list [expr {$Y2 + 4.2}] [expr {$Y2 + 4.8}]]
set B2(vg) [list [expr {$Y2 + $FW_P - 1.4}] [expr {$Y2 + $FW_P - 0.8}]]
set A3X 1.5
# dd: MDC's sources, out to the dd links at the MD columns (left and right)
set xdd_a [lindex [dict get $mda_lo xc] 0]
set xdd_b [lindex [dict get $mdb_lo xc] 1]
lassign [tm::cvias $mdca $C(mdca) dd {*}$B2(dd)] a0 a1
tm::band [expr {$xdd_a - 0.13}] $a1 {*}$B2(dd)
lassign [tm::cvias $mdcb $C(mdcb) dd {*}$B2(dd)] a0 a1
tm::band $a0 [expr {$xdd_b + 0.13}] {*}$B2(dd)
# vg: MDC's drains, one band across the row, onto the spine (metal2 up, via1) over MDC's vg columns
lassign [tm::cvias $mdca $C(mdca) vg {*}$B2(vg)] v0 v1
lassign [tm::cvias $mdcb $C(mdcb) vg {*}$B2(vg)] v2 v3
tm::band $v0 $v3 {*}$B2(vg)
foreach dev [list $mdca $mdcb] {
    set k 0
    foreach xc [dict get $dev xc] {
        if {$k % 4 == 1} {
            be::rect metal2 [expr {$xc - 0.13}] [lindex $B2(vg) 0] [expr {$xc + 0.13}] [expr {$Y2 + $FW_P + 0.9}]
            be::via1 [expr {$xc - 0.13}] [expr {$Y2 + $FW_P + 0.4}] [expr {$xc + 0.13}] [expr {$Y2 + $FW_P + 0.9}] v
        }
        incr k
    }
}
# bc and ac: the cascodes' sources to the legs' drains
lassign [tm::cvias $mbc $C(mbc) bc {*}$B2(c)] a0 a1
lassign [tm::cvias $mb1 $C(mb1) bc {*}$B2(c)] a2 a3
tm::band $a0 $a3 {*}$B2(c)
lassign [tm::cvias $ma1 $C(ma1) ac {*}$B2(c)] a0 a1
lassign [tm::cvias $mac $C(mac) ac {*}$B2(c)] a2 a3
tm::band $a0 $a3 {*}$B2(c)
# VBE8 (MBC's drains) on a band from riser to riser over the array's axis; VBE1 (MAC's drains)
lassign [tm::cvias $mbc $C(mbc) VBE8 {*}$B2(VBE)] vb8_0 vb8_1
lassign [tm::cvias $mac $C(mac) VBE1 {*}$B2(VBE)] vb1_0 vb1_1
tm::band [expr {min($vb8_0, $XV8L - 0.3)}] [expr {max($vb8_1, $XV8R + 0.3)}] {*}$B2(VBE)
tm::band $vb1_0 $vb1_1 {*}$B2(VBE)
# b1 and a1 to their metal3 crossings at AX -+ A3X
lassign [tm::cvias $mb1 $C(mb1) b1 {*}$B2(ab)] a0 a1
tm::band [expr {$AX - $A3X - 0.3}] $a1 {*}$B2(ab)
lassign [tm::cvias $ma1 $C(ma1) a1 {*}$B2(ab)] a0 a1
tm::band $a0 [expr {$AX + $A3X + 0.3}] {*}$B2(ab)

# row 1 bands: lower half (the lower MD units and the legs), upper half (the upper MD units, the legs)
set B1(VDDlo) [list [expr {$Y1 + 0.6}] [expr {$Y1 + 1.2}]]
set B1(ddlo) [list [expr {$Y1 + 1.8}] [expr {$Y1 + 2.4}]]
set B1(a1) [list [expr {$Y1 + 3.0}] [expr {$Y1 + 3.6}]]
set B1(b1) [list [expr {$Y1 + 4.2}] [expr {$Y1 + 4.8}]]
set B1(ddhi) [list [expr {$Y1 + 17.6}] [expr {$Y1 + 18.2}]]
set B1(VDDhi) [list [expr {$Y1 + 18.8}] [expr {$Y1 + 19.4}]]
foreach {lvl a b} [list lo $mda_lo $mdb_lo hi $mda_hi $mdb_hi] {
    lassign [tm::cvias $a $C(mda) VDD {*}$B1(VDD$lvl)] v0 v1
    tm::cvias $ma2 $C(ma2) VDD {*}$B1(VDD$lvl)
    tm::cvias $mb2 $C(mb2) VDD {*}$B1(VDD$lvl)
    lassign [tm::cvias $b $C(mdb) VDD {*}$B1(VDD$lvl)] v2 v3
    tm::band $v0 $v3 {*}$B1(VDD$lvl)
    lassign [tm::cvias $a $C(mda) dd {*}$B1(dd$lvl)] d0 d1
    lassign [tm::cvias $b $C(mdb) dd {*}$B1(dd$lvl)] d2 d3
    tm::band $d0 $d3 {*}$B1(dd$lvl)
}
lassign [tm::cvias $ma2 $C(ma2) a1 {*}$B1(a1)] a0 a1
tm::band $a0 [expr {$AX + $A3X + 0.3}] {*}$B1(a1)
lassign [tm::cvias $mb2 $C(mb2) b1 {*}$B1(b1)] a0 a1
tm::band [expr {$AX - $A3X - 0.3}] $a1 {*}$B1(b1)
# the crossings and the dd links (metal2 down the outer MD columns to row 2's dd band)
foreach {net xr} [list a1 [expr {$AX + $A3X}] b1 [expr {$AX - $A3X}]] {
    set y2 [expr {([lindex $B2(ab) 0] + [lindex $B2(ab) 1]) / 2.0}]
    set y1 [expr {([lindex $B1($net) 0] + [lindex $B1($net) 1]) / 2.0}]
    tm::v2 $xr $y2
    tm::v2 $xr $y1
    tm::m3 $xr $y2 $y1
}
foreach xd [list $xdd_a $xdd_b] {
    be::rect metal2 [expr {$xd - 0.13}] [lindex $B2(dd) 0] [expr {$xd + 0.13}] [lindex $B1(ddhi) 1]
}

# the n-tap ring and its n-well, the p-tap ring around the well (VSS: the guard-ring check's ring)
set p_box [list [expr {$AX - $halfP}] [expr {$Y2 - 0.485}] [expr {$AX + $halfP}] [expr {$Y1 + 20.6 + 0.485}]]
set pn_ring [be::ring ntap $p_box VDD 0.7 0]
# an n-tap strip across the well between the rows (every p-diffusion within 15 um of an n-tap), on
# locali into the ring's sides
set yt0 [expr {$Y2 + $FW_P + 1.3 - 0.085}]
set xt0 [expr {[lindex $pn_ring 0] + 0.21}]
set xt1 [expr {[lindex $pn_ring 2] - 0.21}]
be::rect nsubdiff $xt0 $yt0 $xt1 [expr {$yt0 + 0.17}]
be::rect locali $xt0 $yt0 $xt1 [expr {$yt0 + 0.17}]
be::rect nsubdiffcont [expr {$xt0 + 0.48}] $yt0 [expr {$xt1 - 0.48}] [expr {$yt0 + 0.17}]
set pp_ring [be::ring ptap $pn_ring VSS 0.4 0]
lassign $pn_ring pna pnb pnc pnd
lassign $pp_ring ppa ppb ppc ppd
puts "BE_PLAN mirror rings $pn_ring $pp_ring"

# ================================================================ interconnect
# a via stack from a ring's metal1 (or any metal1) up to metal3 at x, y
proc tm::up3 {x y} { be::stack $x $y 0.3 0.3 1 3 }

# VBE8: the two risers from the array's bottom edge (VBE8's pin on the left one) up to MBC's drain
# band; VBE1: from the bottom edge through Q1 up into row 2 of the mirror, over to MAC on metal4
set yv [tm::ymid $B2(VBE)]
foreach xr [list $XV8L $XV8R] {
    tm::m3 $xr $YA0 $yv
    tm::v2 $xr $yv
}
set y_run [expr {$Y2 + 1.5}]
set x_vbe1 [expr {($vb1_0 + $vb1_1) / 2.0}]
tm::m3 $XV1 $YA0 $y_run
be::via 3 $XV1 $y_run 0.4 0.4
be::rect metal4 [expr {$XV1 - 0.3}] [expr {$y_run - 0.3}] [expr {$x_vbe1 + 0.3}] [expr {$y_run + 0.3}]
be::via 3 $x_vbe1 $y_run 0.4 0.4
tm::m3 $x_vbe1 $y_run $yv
tm::v2 $x_vbe1 $yv

# vg: from MN5C's drains up to MDC's drain band
set xvg [expr {$ra_vg_1 - 0.13}]
set yvg_a [tm::ymid $Ra(vg)]
set yvg_p [tm::ymid $B2(vg)]
tm::v2 $xvg $yvg_a
tm::m3 $xvg $yvg_a $yvg_p
tm::v2 $xvg $yvg_p

# vr: R1's top head up to MN3's sources
lassign [lindex $r1_pads 1] xh yh
tm::band $rb_vr_0 [expr {$xh + 0.3}] {*}$Rb(vr)
tm::v2 $xh $yh
tm::m3 $xh $yh [tm::ymid $Rb(vr)]
tm::v2 $xh [tm::ymid $Rb(vr)]
# R1's bottom head to R-a's ring (VSS)
lassign [lindex $r1_pads 0] xh yh
set xrs [expr {$rac - 0.03 - 0.085}]
be::rect metal2 [expr {$xrs - 0.13}] [expr {$yh - 0.3}] [expr {$xh + 0.13}] [expr {$yh + 0.3}]
be::via1 [expr {$xrs - 0.13}] [expr {$yh - 0.25}] [expr {$xrs + 0.13}] [expr {$yh + 0.25}] v
# xs: RSU's bottom head up to the start-up row's xs band (MS3's drains, MS1's and MC1's gates)
lassign [lindex $rsu_pads 0] xh yh
set yx [tm::ymid $Rd(xs)]
tm::band $rd_xs0 [expr {$xh + 0.3}] {*}$Rd(xs)
tm::v2 $xh $yh
tm::m3 $xh $yh $yx
tm::v2 $xh $yx
# VDD: RSU's top head, and the PTAT pfets' ring, up to the mirror's n-tap ring
set yn [expr {$pnb + 0.21 + 0.115}]          ;# the middle of the n-tap ring's bottom side
lassign [lindex $rsu_pads 1] xh yh
set xv [expr {min($xh, $pnc - 0.21 - 0.6)}]
be::rect metal2 [expr {$xv - 0.3}] [expr {$yh - 0.3}] [expr {$xh + 0.13}] [expr {$yh + 0.3}]
tm::v2 $xv $yh
tm::m3 $xv $yh $yn
tm::up3 $xv $yn
set xv [expr {($XV8L + $XV1) / 2.0}]
set yc [expr {$rcd - 0.21 - 0.115}]          ;# the middle of the PTAT ring's top side
tm::up3 $xv $yc
tm::m3 $xv $yc $yn
tm::up3 $xv $yn

# VSS: the array's ring, the nfet rows' rings and the mirror's p-tap ring on the VSS trunk
tm::ring_tie VSS [expr {$XA1 - 0.45}] 2.0 2.5
tm::ring_tie VSS [expr {$raa + 0.115}] [expr {$yd_a + 8.0}] [expr {$yd_a + 8.5}]
tm::ring_tie VSS [expr {$rba + 0.115}] [expr {$yd_b + 2.0}] [expr {$yd_b + 2.5}]
tm::ring_tie VSS [expr {$rda + 0.115}] [expr {$yd_d + 0.75}] [expr {$yd_d + 1.25}]
set yp [expr {$ppb + 0.03 + 0.085}]
tm::up3 $XT(VSS) $yp
dict set trunk_y VSS [list $YA0 [expr {max([lindex [dict get $trunk_y VSS] 1], $yp + 0.3)}]]
foreach net {VSS vp vn} {
    lassign [dict get $trunk_y $net] y0 y1
    tm::m3 $XT($net) [expr {max($YA0, $y0 - 0.1)}] [expr {$y1 + 0.1}]
}

# VDD: the legs' source column up to the top edge on metal3 (through the n-tap ring's top side)
set yt [expr {$pnd - 0.21 - 0.115}]
tm::v2 $AX [tm::ymid $B1(VDDhi)]
tm::up3 $AX $yt
tm::m3 $AX [tm::ymid $B1(VDDhi)] $ppd

# ================================================================ pins
be::pin_rect VDD 1 power inout metal3 [expr {$AX - 0.3}] [expr {$ppd - 0.8}] [expr {$AX + 0.3}] $ppd n
be::pin_rect VSS 2 ground inout metal3 [expr {$XT(VSS) - 0.3}] $YA0 [expr {$XT(VSS) + 0.3}] [expr {$YA0 + 0.8}] s
be::pin_rect VBE1 3 signal output metal3 [expr {$XV1 - 0.3}] $YA0 [expr {$XV1 + 0.3}] [expr {$YA0 + 0.8}] s
be::pin_rect VBE8 4 signal output metal3 [expr {$XV8L - 0.3}] $YA0 [expr {$XV8L + 0.3}] [expr {$YA0 + 0.8}] s
# internal nets labelled for the extracted netlist's readers
foreach {net x y layer} [list vg $xvg $yvg_p metal3 vp $XT(vp) [lindex [dict get $trunk_y vp] 0] metal3 \
                              vn $XT(vn) [lindex [dict get $trunk_y vn] 0] metal3] {
    box values [be::u [expr {$x - 0.1}]] [be::u [expr {$y - 0.1}]] [be::u [expr {$x + 0.1}]] [be::u [expr {$y + 0.1}]]
    label $net c $layer
}
# ================================================================ centroids (the tests hold them)
# BE_AXIS: the emitter centroids of Q1, Q8 and the dummies, the gate centroids of leg A (MA2, MA1)
# and leg B (MB2, MB1), um; the common-centroid tests compare them
set sum [dict create]
foreach k {Q1 Q8 QD} { dict set sum ${k}_n 0; dict set sum ${k}_x 0.0; dict set sum ${k}_y 0.0 }
for {set j 0} {$j < $NQ} {incr j} {
    for {set i 0} {$i < $NQ} {incr i} {
        set k [tm::qkind $i $j]
        dict incr sum ${k}_n
        dict set sum ${k}_x [expr {[dict get $sum ${k}_x] + $XA0 + [tm::ec $i]}]
        dict set sum ${k}_y [expr {[dict get $sum ${k}_y] + $YA0 + [tm::ec $j]}]
    }
}
set axis {}
foreach k {Q1 Q8 QD} {
    set n [dict get $sum ${k}_n]
    lappend axis [string tolower $k]_x [format %.4f [expr {[dict get $sum ${k}_x] / $n}]] \
                 [string tolower $k]_y [format %.4f [expr {[dict get $sum ${k}_y] / $n}]] [string tolower $k]_n $n
}
foreach leg {a b} d2 [list $ma2 $mb2] d1 [list $ma1 $mb1] {
    lappend axis leg_${leg}_x [format %.4f [expr {([dict get $d2 cx] + [dict get $d1 cx]) / 2.0}]] \
                 leg_${leg}_y [format %.4f [expr {([dict get $d2 cy] + [dict get $d1 cy]) / 2.0}]]
}
lappend axis ax [format %.4f $AX]
puts "BE_AXIS $axis"
# ================================================================ the R+C extraction of VSS
# build.tcl's R+C netlist (extract do resistance) would mesh VSS over every contact of the 25 units'
# collector and base rings, the dummies' emitters and the p-tap rings: 8,000 resistors (of 8,400) for
# a net that carries 20 uA, which made the post-layout start-up transients take minutes each. VSS keeps
# its capacitances and is one node in that netlist; every other net keeps its resistance. (A block
# option for the engine's build.tcl; here because the floorplan is sourced in the same Magic session.)
extresist ignore VSS
puts "BE_PLAN done"
