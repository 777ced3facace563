# bench-eye CML output driver: the floorplan. Sourced after lib.tcl inside Magic, in the cell
# cml_driver (build.tcl sets `cell`). Coordinates in um, y up.
#
# Plan (symmetric about the vertical axis AX, the block's centre line):
#   top     the two terminations, OUTP left and OUTN right, mirror images: three RT0 strips under the
#           OUTx top strap (metal3, the pin at the top edge), the VDD strap (metal4) across the whole
#           block over the RT0 feet and the trim switches' sources, one thick-oxide switch cell per
#           side (ST1..ST3 as one 28-finger pfet_g5v0d10v5 in its generator's n-tap/hv ring), the trim
#           leg resistors RT1..RT3 under their switches, their feet under the OUTx bottom strap; the
#           VDD strap (11 um tall) runs to the left edge, where it is the VDD pin
#   middle  the output pair M1/M2 on the axis: one 20-finger row of A B B A groups (25 um fingers)
#           with a dummy finger of MD at each end, in one p-tap ring; drains OUTN | so | OUTP in three
#           metal2 bands, each carried up by via arrays: OUTP into its strap, so into the tail strap
#           (metal4, a WS-tall plate over the pair), OUTN into its strap, which drops beside the pair (OUTP has the mirror drop)
#   bottom  the tail MT (32 fingers) with its replica MR (one finger of MT's size at each end of the
#           row, drains on x), whose ring shares its top side with the pair's; so (metal4) over
#           its drains, VSS (metal4) over its sources, onto the VSS trunks of both channels and on to
#           the left edge, where it is the VSS pin; under MT a strip with MP and RP1/RP2
#   sides   left: the replica termination (SR1..SR3, RR1..RR3) beside MT, MB1/MB2, P1/P2 and XCC
#           (over them) beside the pair, RP1/RP2 beside MP; right: the OTA (O1..O4) beside the pair,
#           MBD/MBT and the long resistors (RB, RA, RBIAS, RR0) beside MT. Rows of the kit's library,
#           their nets on metal2 straps to metal3 trunks in a channel at each edge (VDD, VSS, vg and
#           x have a trunk in each, joined by the straps, MT's gate line and a line along the bottom
#           edge); VDD and VSS pins on their metal4 straps at the left edge, the others at the top
#           edge, ports numbered in the subcircuit's order (DINP, DINN, TRIM0_N..TRIM2_N on the left
#           channel's trunks, OUTP, OUTN on their straps).

# ---------------------------------------------------------------- sizes (one place; um)
# from designs/cml_driver/design.py (the subcircuit it writes); W is the device total, nf its fingers
array set S {
    pair_w 250.0   pair_nf 10  pair_l 0.15   md_w 50.0   md_nf 2
    tail_w 792.0   tail_nf 32  tail_l 1.0
    rt0_l 1.79     rt0_n 3     rt0_model sky130_fd_pr__res_high_po_5p73
    leg_l {2.41 2.4 2.39}
    leg_model {sky130_fd_pr__res_high_po_1p41 sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73}
    sw_w {51.64 103.28 206.56}  sw_nf {4 8 16}  sw_l 0.5
    p_w 8.0   p_nf 2   p_l 0.15
    rp_l 1.2   rp_model sky130_fd_pr__res_high_po_2p85
    mp_w 141.5 mp_l 1.0  mp_nf 20
    mb_w 34.0  mb_l 1.0  mb_nf 4
    o12_w 16.0 o12_l 1.0 o12_nf 4
    o34_w 16.0 o34_l 2.0 o34_nf 4
    mbd_w 2.0  mbd_l 2.0
    mr_w 49.5  mr_l 1.0  mr_nf 2
    rbias_l 7.15  ra_l 10.2  rb_l 28.07
    rr0_l 6.88  rr_l {12.44 5.73 2.38}
    sr_w {3.23 6.46 12.92}  sr_nf {1 2 4}  sr_l 0.5
    cc_w 10.0  cc_l 10.0
}
# (MP, MB1/MB2 and O3/O4 are drawn with more fingers than the schematic's nf: parallel fingers merge
# in LVS, the total W is what is compared; MR is two fingers of MT's own finger, in MT's row)

set nmos sky130_fd_pr__nfet_01v8
set pmos_hv sky130_fd_pr__pfet_g5v0d10v5
set pmos_lvt sky130_fd_pr__pfet_01v8_lvt

# the wide straps: at least this wide everywhere (um); 15 mA on metal3/metal4
set WS 9.2

namespace eval cml {}

# x mirrored about the axis: side -1 left, +1 right, u the distance from the axis
proc cml::X {side u} { return [expr {$::AX + $side * $u}] }
proc cml::R {layer side u0 y0 u1 y1} { be::rect $layer [X $side $u0] $y0 [X $side $u1] $y1 }
# one finger's width: W / nf on a 0.01 um grid (the generators centre a finger on its origin, so
# its half-width stays on the 5 nm grid; LVS compares the total within 1 %)
proc cml::fw {w nf} { return [expr {round(100.0 * $w / $nf) / 100.0}] }

# ---------------------------------------------------------------- derived sizes
set w_pair [cml::fw $S(pair_w) $S(pair_nf)]        ;# one finger of M1, M2 and MD
if {abs([cml::fw $S(md_w) $S(md_nf)] - $w_pair) > 0.001} { error "MD's fingers must match the pair's" }
set n_pair [expr {2 * $S(pair_nf)}]
if {$S(pair_nf) % 2} { error "the pair's nf must be even (A B B A groups)" }
set w_tail [cml::fw $S(tail_w) $S(tail_nf)]
set w_sw [cml::fw [lindex $S(sw_w) 0] [lindex $S(sw_nf) 0]]
foreach w $S(sw_w) n $S(sw_nf) {
    if {abs($w / $n - $w_sw) > 0.01} { error "the trim switches need one finger width ($w / $n)" }
    if {$n % 2} { error "each trim switch needs an even finger count" }
}
set nf_sw [expr [join $S(sw_nf) +]]

# the devices' widths before anything is placed (scratch cells)
set wd_pair [be::unit_width $nmos "w $w_pair l $S(pair_l) nf $n_pair guard 0" $cell]
set wd_dum [be::unit_width $nmos "w $w_pair l $S(pair_l) nf 1 guard 0" $cell]
set wd_sw [be::unit_width $pmos_hv "w $w_sw l $S(sw_l) nf $nf_sw guard 1" $cell]
set wd_rt0 [be::unit_width $S(rt0_model) "l $S(rt0_l) guard 0" $cell]

# ---------------------------------------------------------------- horizontal plan
# trunk channels at both edges (metal3, pitch 1.2): the left one serves the predriver, the replica
# termination and the pins, the right one the replica bias; VDD, VSS, vg and x have a trunk in each
set nets_left {VDD VSS DINP DINN TRIM0_N TRIM1_N TRIM2_N x sp pp pn vg}
set nets_right {VDD VSS vg x od vdiv nb ntail}
set n_ch [expr {max([llength $nets_left], [llength $nets_right])}]
set x_lch [expr {1.0 + ($n_ch - 1) * 1.2 + 1.0}]                  ;# right edge of the left channel (as wide as the right one)
# the pair: 12 fingers, a dummy each side at gap g_dum, the gate connectors, the ring
set g_dum 0.35
set half_pair [expr {$wd_pair / 2.0}]
set x_conn [expr {$half_pair + $g_dum + $wd_dum + 0.55}]           ;# gate connectors (u)
set half_ring [expr {$x_conn + 0.15 + 0.3 + 0.7 + 0.2}]            ;# outer edge of the pair ring (u)
# the drop of the OUTx straps beside the pair (u of its inner edge)
set dd [expr {$half_pair + 0.2 + 0.6}]
# the switch cell: inner edge beyond the pair ring
set u_sw0 [expr {$half_ring + 1.2}]
set u_sw1 [expr {$u_sw0 + $wd_sw}]
# the RT0 strips outside the OUTx leg
set g_rt0 0.8
set u_r00 [expr {$dd + $WS + 0.8}]
set u_r01 [expr {$u_r00 + $S(rt0_n) * $wd_rt0 + ($S(rt0_n) - 1) * $g_rt0}]
set u_term [expr {max($u_sw1, $u_r01) + 0.4}]
set AX [expr {$x_lch + $u_term}]
puts "BE_PLAN AX $AX u_term $u_term u_sw $u_sw0 $u_sw1 rt0 $u_r00 $u_r01 dd $dd ring $half_ring"

# the right channel's first trunk: its last one mirrors the left channel's first (x = 1.0), so that
# the block is symmetric about AX (the room the right channel does not need goes to the bias rows)
set x_rch [expr {2.0 * $AX - 1.0 - ([llength $nets_right] - 1) * 1.2}]

# alternate two nets over n+1 columns
proc cml::alt {n a b} {
    set cols {}
    for {set i 0} {$i <= $n} {incr i} { lappend cols [expr {$i % 2 ? $b : $a}] }
    return $cols
}

# ---------------------------------------------------------------- the tail MT and its replica MR (bottom, on the axis)
# one row of 34 fingers of one size: MR's two fingers at the ends (drain x on the outer columns,
# source VSS), MT's 32 between them (sources VSS on the odd columns, drains so on the even ones);
# one gate vg tied by metal1 over the contacts at both ends of the fingers and carried out on a metal2
# line under the row. The so and VSS bands stop short of the two x columns; each x column rises
# from the so band's height on a via array to metal3 and drops on metal3 to the x line along the
# bottom edge (which joins the two x trunks). The bottom strip under the row holds MP and RP1/RP2.
set w_mp [cml::fw $S(mp_w) $S(mp_nf)]
set w_mr [cml::fw $S(mr_w) $S(mr_nf)]
if {abs($w_mr - [cml::fw $S(tail_w) $S(tail_nf)]) > 0.001 || $S(mr_l) != $S(tail_l)} { error "MR's fingers must match MT's" }
if {$S(mr_nf) != 2} { error "MR is drawn as one finger at each end of MT's row" }
set y_strip 0.9                                               ;# ring bottoms of the strip's rows
set y_mt [expr {$y_strip + $w_mp + 2.68 + 1.4}]
set nf_mt [expr {$S(tail_nf) + $S(mr_nf)}]
set wd_mt [be::unit_width $nmos "w $w_tail l $S(tail_l) nf $nf_mt guard 0" $cell]
set mt [be::fingers $nmos $w_tail $S(tail_l) $nf_mt [expr {$AX - $wd_mt / 2.0}] $y_mt "guard 0" $cell]
set mt_cols [concat x [lrange [cml::alt $S(tail_nf) VSS so] 0 end] x]
dict with mt {
    set xg0 [lindex $xg 0]; set xgn [lindex $xg end]
    set hl [expr {$S(tail_l) / 2.0}]
    be::rect metal1 [expr {$xg0 - $hl + 0.03}] [expr {$d0 - 0.39}] [expr {$xgn + $hl - 0.03}] [expr {$d0 - 0.16}]
    be::rect metal1 [expr {$xg0 - $hl + 0.03}] [expr {$d1 + 0.16}] [expr {$xgn + $hl - 0.03}] [expr {$d1 + 0.39}]
    set i 0
    foreach g $xg {
        if {$i % 4 == 2} { be::via1 [expr {$g - 0.15}] [expr {$d0 - 0.46}] [expr {$g + 0.15}] [expr {$d0 - 0.16}] h }
        incr i
    }
    set mt_line [list [expr {$d0 - 0.46}] [expr {$d0 - 0.16}] [expr {$xg0 - 0.2}] [expr {$xgn + 0.2}]]
    # drain band (so) above the middle, source band (VSS) below it
    set ym $cy
    set mt_so [list [expr {$ym + 0.25}] [expr {$d1 - 0.05}]]
    set mt_vss [list [expr {$d0 + 0.15}] [expr {$ym - 0.25}]]
    be::column_vias $mt $mt_cols so [expr {[lindex $mt_so 0] + 0.05}] [expr {[lindex $mt_so 1] - 0.05}]
    be::column_vias $mt $mt_cols VSS [expr {[lindex $mt_vss 0] + 0.05}] [expr {[lindex $mt_vss 1] - 0.05}]
    be::column_vias $mt $mt_cols x [expr {[lindex $mt_so 0] + 0.05}] [expr {[lindex $mt_so 1] - 0.05}]
    # the bands span MT's columns only (1 .. end-1)
    set mt_x0 [expr {[lindex $xc 1] - 0.2}]
    set mt_x1 [expr {[lindex $xc end-1] + 0.2}]
    set mr_xc [list [lindex $xc 0] [lindex $xc end]]
    lassign $box bx0 by0 bx1 by1
    set mt_box [list $bx0 [expr {min($by0, $d0 - 0.5)}] $bx1 $by1]
}
# the ring (p-tap, VSS) ties to the source band, carried over its sides (under the x columns' metal3)
set mt_ring [be::ring ptap $mt_box VSS 0.7 0]
lassign $mt_ring ra rb rc rd
lassign $mt_vss v0 v1
be::rect metal2 $ra $v0 $rc $v1
be::via1 $ra $v0 [expr {$ra + 0.26}] $v1 v
be::via1 [expr {$rc - 0.26}] $v0 $rc $v1 v
be::rect metal2 $mt_x0 [lindex $mt_so 0] $mt_x1 [lindex $mt_so 1]
# MR's drains (x): via array to metal3 over the column's so-height stretch, metal3 down to the x line
foreach c $mr_xc {
    be::vias [expr {$c - 0.4}] [lindex $mt_so 0] [expr {$c + 0.4}] [lindex $mt_so 1] 2 3
    be::rect metal3 [expr {$c - 0.4}] 0.05 [expr {$c + 0.4}] [lindex $mt_so 1]
    be::rect via2 [expr {$c - 0.2}] 0.2 [expr {$c + 0.2}] 0.5
}

# a generator unit drawn in a scratch cell: {width height oy}, oy the height of its origin (the
# device's centre) above its box bottom
proc cml::unit {gen params home} {
    load be_probe -silent
    box values 0 0 0 0
    eval magic::gencell sky130::$gen probe $params
    set def [instance list celldef probe]
    load $def -silent
    select top cell
    lassign [box values] dx0 dy0 dx1 dy1
    select clear
    load $home -silent
    cellname delete be_probe
    return [list [expr {($dx1 - $dx0) / 200.0}] [expr {($dy1 - $dy0) / 200.0}] [expr {-$dy0 / 200.0}]]
}
proc cml::unit_oy {gen params home} { return [lindex [unit $gen $params $home] 2] }

# ---------------------------------------------------------------- the output pair (on the axis)
# M1 = A (gate pp, drain OUTN), M2 = B (gate pn, drain OUTP), sources so; the fingers in groups
# A B B A: neighbours share a column, so the columns run OUTN so OUTP so OUTN ... The generator puts
# the gate contact of even fingers below the row and of odd ones above it; on each side the nearer
# metal2 line takes its net through a via on the contact, the farther one through a metal1 riser:
# below, near A / far B; above, near B / far A. A's lines meet on a connector left of the row, B's
# right of it. A dummy finger (MD, all VSS) at each end, tied to the ring.
proc cml::pdev {i} { return [expr {($i % 4 == 0 || $i % 4 == 3) ? "A" : "B"}] }
set pair_y0 [expr {$rd + 0.67}]                  ;# bottom of the pair's box: its ring shares MT's top side
set pd0 [expr {$pair_y0 + 1.2}]                 ;# diffusion bottom
set oy [cml::unit_oy $nmos "w $w_pair l $S(pair_l) nf $n_pair guard 0" $cell]
set pr [be::fingers $nmos $w_pair $S(pair_l) $n_pair [expr {$AX - $wd_pair / 2.0}] [expr {$pd0 + $w_pair / 2.0 - $oy}] "guard 0" $cell]
set oyd [cml::unit_oy $nmos "w $w_pair l $S(pair_l) nf 1 guard 0" $cell]
set dl [be::fingers $nmos $w_pair $S(pair_l) 1 [expr {$AX - $half_pair - $g_dum - $wd_dum}] [expr {$pd0 + $w_pair / 2.0 - $oyd}] "guard 0" $cell]
set dr [be::fingers $nmos $w_pair $S(pair_l) 1 [expr {$AX + $half_pair + $g_dum}] [expr {$pd0 + $w_pair / 2.0 - $oyd}] "guard 0" $cell]
set pd0 [dict get $pr d0]
set pd1 [dict get $pr d1]
puts "BE_PLAN pair diffusion $pd0 $pd1 dummies [dict get $dl d0] [dict get $dr d0]"
set xcol [dict get $pr xc]
set pcols {}
for {set i 0} {$i <= $n_pair} {incr i} {
    lappend pcols [expr {$i % 2 ? "so" : ($i % 4 == 0 ? "OUTN" : "OUTP")}]
}
# gate lines
set ln_b {}; set lf_b {}; set ln_t {}; set lf_t {}
lappend ln_b [expr {$pd0 - 0.46}] [expr {$pd0 - 0.16}]
lappend lf_b [expr {$pd0 - 1.1}] [expr {$pd0 - 0.8}]
lappend ln_t [expr {$pd1 + 0.16}] [expr {$pd1 + 0.46}]
lappend lf_t [expr {$pd1 + 0.8}] [expr {$pd1 + 1.1}]
set xA [cml::X -1 $x_conn]
set xB [cml::X 1 $x_conn]
set reachA_b $xA; set reachA_t $xA; set reachB_b $xB; set reachB_t $xB
set i 0
foreach g [dict get $pr xg] {
    set dev [cml::pdev $i]
    if {$i % 2 == 0} {
        # contact below: near line A, far line B
        if {$dev eq "A"} {
            be::via1 [expr {$g - 0.15}] {*}[list [lindex $ln_b 0] [expr {$g + 0.15}] [lindex $ln_b 1]] h
            set reachA_b [expr {max($reachA_b, $g + 0.2)}]
        } else {
            be::rect metal1 [expr {$g - 0.15}] [expr {[lindex $lf_b 0] - 0.05}] [expr {$g + 0.15}] [expr {$pd0 - 0.16}]
            be::via1 [expr {$g - 0.15}] [lindex $lf_b 0] [expr {$g + 0.15}] [lindex $lf_b 1] h
            set reachB_b [expr {min($reachB_b, $g - 0.2)}]
        }
    } else {
        # contact above: near line B, far line A
        if {$dev eq "B"} {
            be::via1 [expr {$g - 0.15}] [lindex $ln_t 0] [expr {$g + 0.15}] [lindex $ln_t 1] h
            set reachB_t [expr {min($reachB_t, $g - 0.2)}]
        } else {
            be::rect metal1 [expr {$g - 0.15}] [expr {$pd1 + 0.16}] [expr {$g + 0.15}] [expr {[lindex $lf_t 1] + 0.05}]
            be::via1 [expr {$g - 0.15}] [lindex $lf_t 0] [expr {$g + 0.15}] [lindex $lf_t 1] h
            set reachA_t [expr {max($reachA_t, $g + 0.2)}]
        }
    }
    incr i
}
# top lines and the connectors (the bottom lines are the straps to the pp and pn trunks)
be::rect metal2 [expr {$xA - 0.15}] [lindex $lf_t 0] $reachA_t [lindex $lf_t 1]
be::rect metal2 $reachB_t [lindex $ln_t 0] [expr {$xB + 0.15}] [lindex $ln_t 1]
be::rect metal2 [expr {$xA - 0.15}] [lindex $ln_b 0] [expr {$xA + 0.15}] [lindex $lf_t 1]
be::rect metal2 [expr {$xB - 0.15}] [lindex $lf_b 0] [expr {$xB + 0.15}] [lindex $ln_t 1]
be::rect metal2 $reachB_b [lindex $lf_b 0] [expr {$xB + 0.15}] [lindex $lf_b 1]
# (the bottom lines, A near and B far, are drawn as the straps to the pp and pn trunks: left channel)
# the dummies: gate and both columns tied by a metal1 block under the finger, carried to the ring
set pair_box [list [expr {$xA - 0.45}] $pair_y0 [expr {$xB + 0.45}] [expr {[lindex $lf_t 1] + 0.1}]]
set pair_ring [be::ring ptap $pair_box VSS 0.7 0]
lassign $pair_ring qa qb qc qd
foreach dm [list $dl $dr] side {-1 1} {
    set c0 [lindex [dict get $dm xc] 0]
    set c1 [lindex [dict get $dm xc] 1]
    set y0 [expr {$pd0 - 0.39}]
    be::rect metal1 [expr {$c0 - 0.115}] $y0 [expr {$c1 + 0.115}] [expr {$pd0 + 0.3}]
    be::rect metal1 [expr {$c0 - 0.115}] [expr {$pd1 - 0.3}] [expr {$c1 + 0.115}] [expr {$pd1 + 0.39}]
    if {$side < 0} { be::rect metal1 $qa $y0 $c0 [expr {$pd0 + 0.3}] } else { be::rect metal1 $c1 $y0 $qc [expr {$pd0 + 0.3}] }
}
# drain and source bands: OUTN low, so in the middle, OUTP high
# (0.15 inside the diffusion: the gate lines are 0.16 outside it, wide metal2 keeps 0.28 apart);
# each band's height inversely proportional to its net's column count, so that the three nets get
# about as many via1 on their columns
set ncol [dict create OUTN 0 so 0 OUTP 0]
foreach c $pcols { dict incr ncol $c }
set hsum [expr {$w_pair - 0.3 - 2 * 0.5}]
set inv [expr {1.0 / [dict get $ncol OUTN] + 1.0 / [dict get $ncol so] + 1.0 / [dict get $ncol OUTP]}]
set hn [expr {$hsum / [dict get $ncol OUTN] / $inv}]
set hs [expr {$hsum / [dict get $ncol so] / $inv}]
set bn [list [expr {$pd0 + 0.15}] [expr {$pd0 + 0.15 + $hn}]]
set bs [list [expr {[lindex $bn 1] + 0.5}] [expr {[lindex $bn 1] + 0.5 + $hs}]]
set bp [list [expr {[lindex $bs 1] + 0.5}] [expr {$pd1 - 0.15}]]
set px0 [expr {[lindex $xcol 0] - 0.2}]
set px1 [expr {[lindex $xcol end] + 0.2}]
foreach band [list $bn $bs $bp] net {OUTN so OUTP} {
    lassign $band b0 b1
    be::column_vias $pr $pcols $net [expr {$b0 + 0.05}] [expr {$b1 - 0.05}]
    be::rect metal2 $px0 $b0 $px1 $b1
    be::vias $px0 $b0 $px1 $b1 2 [expr {$net eq "so" ? 4 : 3}]
}

# extend the recorded span of a net's trunk (so that draw_trunks carries it there)
proc cml::span {net y0 y1} {
    if {[dict exists $be::trunk_y $net]} {
        lassign [dict get $be::trunk_y $net] a b
        dict set be::trunk_y $net [list [expr {min($a, $y0)}] [expr {max($b, $y1)}]]
    } else {
        dict set be::trunk_y $net [list $y0 $y1]
    }
}

# ---------------------------------------------------------------- thick-oxide switch banks
# One pfet_g5v0d10v5 generator cell (its own n-tap ring, hv implant and n-well) holding several
# switches that share VDD: devs lists the switch (0, 1, 2 = trim bit) of every finger left to right.
# Columns between fingers of two switches are sources (VDD); the others are drains, each carried
# down a metal2 stub to the top head of its leg resistor, centred under it. Gates: metal1 over the
# top contacts of each switch's fingers, a riser to its trim line (metal2) above the cell, line k
# at d1 + 0.6 + 0.6 k. Legs: {model l} per switch; their feet are wired by the caller.
# Returns a dict: box, d0 d1 cy, xc, bvdd (VDD band), xvdd, risers, legs {x0 x1 y0 y1} per switch.
proc cml::bank {w l devs drain_names legs x y home} {
    global pmos_hv
    set nf [llength $devs]
    # the VDD columns: those between two switches (all of one parity), else the end ones
    set par ""
    for {set i 1} {$i < $nf} {incr i} {
        if {[lindex $devs $i] != [lindex $devs [expr {$i - 1}]]} {
            if {$par ne "" && $par != $i % 2} { error "bank: switch boundaries of mixed parity" }
            set par [expr {$i % 2}]
        }
    }
    if {$par eq ""} { set par 0 }
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2 == $par} { lappend cols VDD; continue }
        set f [expr {$i < $nf ? $i : $i - 1}]
        lappend cols [lindex $drain_names [lindex $devs $f]]
    }
    # the legs' height sets the row: legs hang below the cell, their bottoms at y
    set top_leg $y
    foreach lg $legs {
        lassign [unit [lindex $lg 0] "l [lindex $lg 1] guard 0" $home] ww hh
        set top_leg [expr {max($top_leg, $y + $hh)}]
    }
    set sw [be::fingers $pmos_hv $w $l $nf $x [expr {$top_leg + 1.2}] "guard 1" $home]
    dict with sw {}
    set bvdd [list [expr {$cy + 0.25}] [expr {$d1 - 0.15}]]
    set bdr [list [expr {$d0 + 0.15}] [expr {$cy - 0.25}]]
    set xv0 [expr {[lindex $xc 0] - 0.2}]
    set xv1 [expr {[lindex $xc end] + 0.2}]
    be::column_vias $sw $cols VDD [expr {[lindex $bvdd 0] + 0.05}] [expr {[lindex $bvdd 1] - 0.05}]
    be::rect metal2 $xv0 [lindex $bvdd 0] $xv1 [lindex $bvdd 1]
    # the ring's locali to the end columns that are sources
    lassign $box bx0 by0 bx1 by1
    if {[lindex $cols 0] eq "VDD"} { be::rect locali [expr {$bx0 + 0.39}] [expr {$cy + 0.3}] [lindex $xc 0] [expr {$cy + 1.0}] }
    if {[lindex $cols end] eq "VDD"} { be::rect locali [lindex $xc end] [expr {$cy + 0.3}] [expr {$bx1 - 0.39}] [expr {$cy + 1.0}] }
    set risers {}
    set legbox {}
    set k 0
    foreach lg $legs {
        set net [lindex $drain_names $k]
        set dc {}
        set i 0
        foreach c $cols { if {$c eq $net} { lappend dc [lindex $xc $i] }; incr i }
        set gx {}
        set i 0
        foreach d $devs { if {$d == $k} { lappend gx [lindex $xg $i] }; incr i }
        be::column_vias $sw $cols $net [expr {[lindex $bdr 0] + 0.05}] [expr {[lindex $bdr 1] - 0.05}]
        be::rect metal2 [expr {[lindex $dc 0] - 0.2}] [lindex $bdr 0] [expr {[lindex $dc end] + 0.2}] [lindex $bdr 1]
        # gate strap over the top contacts, riser to line k
        set hl [expr {$l / 2.0 - 0.02}]
        be::rect metal1 [expr {[lindex $gx 0] - $hl}] [expr {$d1 + 0.205}] [expr {[lindex $gx end] + $hl}] [expr {$d1 + 0.435}]
        set gm [expr {([lindex $gx 0] + [lindex $gx end]) / 2.0}]   ;# mid-group (mirror-true)
        set ly0 [expr {$d1 + 0.6 + 0.6 * $k}]
        be::rect metal1 [expr {$gm - 0.15}] [expr {$d1 + 0.3}] [expr {$gm + 0.15}] [expr {$ly0 + 0.35}]
        be::via1 [expr {$gm - 0.15}] $ly0 [expr {$gm + 0.15}] [expr {$ly0 + 0.3}] h
        lappend risers $gm
        # the leg, centred under its drains; top head up to the drain band
        lassign $lg model ll
        lassign [unit $model "l $ll guard 0" $home] ww hh
        set lx [expr {([lindex $dc 0] + [lindex $dc end]) / 2.0}]
        be::place_at $model "l $ll guard 0" [expr {$lx - $ww / 2.0}] $y
        set hw [expr {max(0.13, $ww / 2.0 - 0.1)}]
        set top [expr {$y + $hh}]
        be::via1 [expr {$lx - $hw}] [expr {$top - 2.06}] [expr {$lx + $hw}] [expr {$top - 0.1}] v
        be::rect metal2 [expr {$lx - $hw}] [expr {$top - 2.06}] [expr {$lx + $hw}] [lindex $bdr 1]
        lappend legbox [list [expr {$lx - $ww / 2.0}] $y [expr {$lx + $ww / 2.0}] $top]
        incr k
    }
    return [dict create box $box d0 $d0 d1 $d1 cy $cy xc $xc bvdd $bvdd xvdd [list $xv0 $xv1] \
                risers $risers legs $legbox]
}

# a leg's foot (bottom head) under a via array from metal1 up to metal level hi
proc cml::foot {lb hi} {
    lassign $lb x0 y0 x1 y1
    set hw [expr {max(0.13, ($x1 - $x0) / 2.0 - 0.1)}]
    set cx [expr {($x0 + $x1) / 2.0}]
    be::vias [expr {$cx - $hw}] [expr {$y0 + 0.1}] [expr {$cx + $hw}] [expr {$y0 + 2.06}] 1 $hi
}

# ---------------------------------------------------------------- the terminations (mirrored)
# bottom strap of OUTx: over the pair's OUTP band (left) and the trim legs' feet
set ya0 [lindex $bp 0]
set ya1 [expr {max($ya0 + $WS, [lindex $bp 1] + 1.0)}]
# one side: side -1 is OUTP (left), +1 OUTN (right): ST3 ST2 ST1 from the outside in (the widest
# leg farthest from the pair), RT1..RT3 under them, three RT0 strips above
proc cml::termination {side} {
    global S AX WS pmos_hv cell w_sw nf_sw ya0 u_sw0 u_sw1 u_r00 wd_rt0 g_rt0
    set sfx [expr {$side < 0 ? "p" : "n"}]
    set devs {}
    foreach k {2 1 0} { for {set f 0} {$f < [lindex $S(sw_nf) $k]} {incr f} { lappend devs $k } }
    if {$side > 0} { set devs [lreverse $devs] }
    set legs {}
    foreach m $S(leg_model) l $S(leg_l) { lappend legs [list $m $l] }
    set sw_x [expr {$side < 0 ? $AX - $u_sw1 : $AX + $u_sw0}]
    set t [bank $w_sw $S(sw_l) $devs [list a1$sfx a2$sfx a3$sfx] $legs $sw_x [expr {$ya0 + 0.4}] $cell]
    foreach lb [dict get $t legs] { foot $lb 3 }
    # RT0 above the switch row and its trim lines: feet on VDD (to metal4), heads on OUTx (metal3)
    set y_r0 [expr {[dict get $t d1] + 0.6 + 0.6 * 2 + 0.3 + 0.5}]
    for {set k 0} {$k < $S(rt0_n)} {incr k} {
        set u0 [expr {$u_r00 + $k * ($wd_rt0 + $g_rt0)}]
        set x0 [expr {min([X $side $u0], [X $side [expr {$u0 + $wd_rt0}]])}]
        lassign [be::place_at $S(rt0_model) "l $S(rt0_l) guard 0" $x0 $y_r0] cx cy ww hh
        set hw [expr {$ww / 2.0 - 0.1}]
        be::vias [expr {$cx - $hw}] [expr {$y_r0 + 0.1}] [expr {$cx + $hw}] [expr {$y_r0 + 2.06}] 1 4
        be::vias [expr {$cx - $hw}] [expr {$y_r0 + $hh - 2.06}] [expr {$cx + $hw}] [expr {$y_r0 + $hh - 0.1}] 1 3
        dict lappend t rt0 [list [expr {$cx - $ww / 2.0}] $y_r0 [expr {$cx + $ww / 2.0}] [expr {$y_r0 + $hh}]]
    }
    dict set t y_r0 $y_r0
    return $t
}
set tP [cml::termination -1]
set tN [cml::termination 1]

# ---------------------------------------------------------------- heights of the top rows
set sw_d1 [dict get $tP d1]
set y_r0 [dict get $tP y_r0]
set vdd0 [lindex [dict get $tP bvdd] 0]                       ;# VDD strap: the switches' sources ..
set vdd1 [expr {$y_r0 + 2.16}]                                ;# .. to the RT0 feet
set ta0 [expr {$vdd1 + 0.35}]                                 ;# top strap of OUTx, the pins on it
set H [expr {$ta0 + $WS}]
puts "BE_PLAN vdd $vdd0 $vdd1 top $ta0 $H"

lassign $mt_ring mra mrb mrc mrd                              ;# MT's ring
lassign $mt_line l0 l1 lx0 lx1                                ;# MT's gate line
set x_L [expr {$x_lch + 1.0}]                                 ;# leftmost row box edge (left side)
set x_R [expr {$x_rch - 1.3}]                                 ;# rightmost row box edge (right side)

# ================================================================ right side: the replica bias
be::set_trunks $x_rch 1.2 $nets_right
be::strap vg $l0 $l1 $lx1 $lx0
# the long resistors in columns at the right edge, heads staggered so that each one's straps cross
# only the bodies of the columns right of it: RB (vdiv-VSS), RA (VDD-vdiv), RBIAS (VDD-nb, x-high),
# RR0 (VDD-x, the replica's fixed part)
set yb0 [expr {$y_strip + 3.42}]                              ;# RB's foot above the x line
set xr [expr {$x_R - 0.35}]
set rb [be::resrow sky130_fd_pr__res_high_po_0p35 $S(rb_l) {{vdiv VSS}} $xr $yb0]
set xr [expr {$xr - 1.5}]
set ra [be::resrow sky130_fd_pr__res_high_po_0p35 $S(ra_l) {{VDD vdiv}} $xr [expr {$yb0 + 2.8}]]
set xr [expr {$xr - 1.5}]
set rbias [be::resrow sky130_fd_pr__res_xhigh_po_0p35 $S(rbias_l) {{VDD nb}} $xr [expr {$yb0 + 9.0}]]
set wd_rr0 [lindex [cml::unit sky130_fd_pr__res_high_po_2p85 "l $S(rr0_l) guard 0" $cell] 0]
set xr [expr {$xr - 1.5 - $wd_rr0}]
set rr0 [be::resrow sky130_fd_pr__res_high_po_2p85 $S(rr0_l) {{VDD x}} $xr [expr {$yb0 + 11.5}]]
puts "BE_PLAN right strip RB $rb RA $ra RBIAS $rbias RR0 $rr0"
# MBD (diode on nb) and MBT (ntail) sharing their source, above the shorter columns; their straps
# cross RB's body
set y0 [expr {max([lindex $ra 3], [lindex $rbias 3], [lindex $rr0 3]) + 0.6}]
set b [be::mosrow $nmos $S(mbd_w) $S(mbd_l) {{2 {nb VSS ntail} nb}} [expr {$mrc + 1.4}] [expr {$y0 + 0.92}]]
set mbd_ring [be::ring ptap $b VSS]
# the OTA above MT's ring: O3/O4 (lvt pfets, diode O3 on od) over O1/O2 (inputs x and vdiv, tail ntail)
set xm0 [expr {$AX + $half_ring + 1.4}]
set ym0 [expr {$mrd + 0.6}]
set w12 [cml::fw $S(o12_w) $S(o12_nf)]
set A [list 2 {ntail od ntail} x]
set B [list 2 {ntail vg ntail} vdiv]
set b [be::mosrow $nmos $w12 $S(o12_l) [list $A $B $B $A] $xm0 [expr {$ym0 + 0.92}]]
set o12_ring [be::ring ptap $b VSS]
set w34 [cml::fw $S(o34_w) $S(o34_nf)]
set A [list 2 {VDD od VDD} od]
set B [list 2 {VDD vg VDD} od]
set b [be::mosrow $pmos_lvt $w34 $S(o34_l) [list $A $B $B $A] $xm0 [expr {[lindex $o12_ring 3] + 0.4 + 1.3}]]
set o34_ring [be::ring ntap $b VDD]
puts "BE_PLAN right O12 $o12_ring MBD $mbd_ring O34 $o34_ring"
# both supplies' trunks reach the wide straps; then this channel is done
cml::span VSS [lindex $mt_vss 0] [lindex $mt_vss 1]
cml::span VDD $vdd0 $vdd1
# the x line along the bottom edge (to the left x trunk)
be::strap x 0.2 0.5 [expr {$x_lch - 0.5}] [expr {$x_lch - 0.5}]
set trunk_vdd_right [dict get $be::trunk_x VDD]
set trunk_vss_right [dict get $be::trunk_x VSS]
be::flush_trunks {VDD VSS vg x od vdiv nb ntail}

# ================================================================ left side: predriver, replica termination
be::set_trunks 1.0 1.2 $nets_left
be::strap x 0.2 0.5 $x_rch
# the x line widened to 0.55 um (it carries MR's 0.8 mA between the trunks and MR's two drops)
be::rect metal2 [expr {[dict get $be::trunk_x x] - 0.5}] 0.05 [expr {$x_rch + [lsearch $nets_right x] * 1.2 + 0.5}] 0.6
be::strap vg $l0 $l1 $lx1
be::strap pp {*}$ln_b $reachA_b
be::strap pn {*}$lf_b $reachB_b
# MP, the predriver's tail (sp): in the bottom strip, left
set b [be::mosrow $nmos $w_mp $S(mp_l) [list [list $S(mp_nf) [cml::alt $S(mp_nf) VSS sp] vg]] $x_L [expr {$y_strip + 0.92}]]
set mp_box $b
set mp_ring [be::ring ptap $b VSS]
# RP1 (VDD -> pn), RP2 (VDD -> pp): beside MP, their heads above its metal2 (which ends 2.0 um
# above its box), their straps over its fingers
set rp_box [be::resrow $S(rp_model) $S(rp_l) {{VDD pn} {VDD pp}} [expr {[lindex $mp_ring 2] + 0.7}] [expr {[lindex $mp_box 1] + 2.3}]]
# the replica termination beside MT: SR1..SR3 (one thick-oxide cell), RR1..RR3 under them
set devs {}
foreach k {0 1 2} { for {set f 0} {$f < [lindex $S(sr_nf) $k]} {incr f} { lappend devs $k } }
set w_sr [cml::fw [lindex $S(sr_w) 0] [lindex $S(sr_nf) 0]]
foreach w $S(sr_w) n $S(sr_nf) {
    if {abs($w / $n - $w_sr) > 0.01} { error "the replica switches need one finger width ($w / $n)" }
}
set legs {}
foreach l $S(rr_l) { lappend legs [list sky130_fd_pr__res_high_po_0p35 $l] }
set y_leg [expr {$l1 + 0.9}]
set tR [cml::bank $w_sr $S(sr_l) $devs {rr1 rr2 rr3} $legs $x_L $y_leg $cell]
# feet on x: a metal2 strap under them to the x trunk
set xe 0
foreach lb [dict get $tR legs] {
    lassign $lb a0 b0 a1 b1
    set cx [expr {($a0 + $a1) / 2.0}]
    be::via1 [expr {$cx - 0.13}] [expr {$y_leg + 0.1}] [expr {$cx + 0.13}] [expr {$y_leg + 2.06}] v
    set xe [expr {$cx + 0.13}]
}
be::strap x [expr {$y_leg + 0.1}] [expr {$y_leg + 2.06}] $xe
be::strap VDD {*}[dict get $tR bvdd] [lindex [dict get $tR xvdd] 1]
set k 0
foreach r [dict get $tR risers] {
    set ly0 [expr {[dict get $tR d1] + 0.6 + 0.6 * $k}]
    be::strap TRIM${k}_N $ly0 [expr {$ly0 + 0.3}] [expr {$r + 0.2}]
    incr k
}
puts "BE_PLAN left strip MP $mp_ring replica [dict get $tR box]"
# MB1 (pn) and MB2 (pp), the bleeders: A B B A of two fingers each (drain in the middle), their ring
# clear of the pair's gate lines (which leave for the pp and pn trunks below it)
set w_mb [cml::fw $S(mb_w) $S(mb_nf)]
if {$S(mb_nf) != 4} { error "MB1/MB2 are drawn as two units of two fingers each" }
set A [list 2 {VSS pn VSS} vg]
set B [list 2 {VSS pp VSS} vg]
set y_mid [expr {[lindex $ln_b 1] + 0.35 + 0.92}]
set b [be::mosrow $nmos $w_mb $S(mb_l) [list $A $B $B $A] $x_L $y_mid]
set mb_box $b
set mb_ring [be::ring ptap $b VSS]
# P1 (DINP -> pn) and P2 (DINN -> pp): A B B A of one finger each, right of MB, above its metal2
set w_p [cml::fw $S(p_w) $S(p_nf)]
set A [list 1 {sp pn} DINP]; set A2 [list 1 {pn sp} DINP]
set B [list 1 {pp sp} DINN]; set B2 [list 1 {sp pp} DINN]
# (MB's three slot bands end 2.89 um above its box; P's ring strap clears them by 0.3)
set b [be::mosrow $nmos $w_p $S(p_l) [list $A $B $B2 $A2] [expr {[lindex $mb_ring 2] + 1.2}] [expr {[lindex $mb_box 1] + 4.2}]]
set p_ring [be::ring ptap $b VSS]
puts "BE_PLAN left MB $mb_ring P $p_ring RP $rp_box"
# XCC, the bias loop's compensation (vg to VSS), over MB and P1/P2 (they route on metal1/metal2)
set cc_box [be::mim $S(cc_w) $S(cc_l) vg VSS [expr {$x_L + 0.5}] [expr {$y_mid + 1.0}]]
puts "BE_PLAN left XCC $cc_box"

# the trim lines: across both switch rows to the trunks of this channel
foreach k {0 1 2} {
    set y0 [expr {$sw_d1 + 0.6 + 0.6 * $k}]
    be::strap TRIM${k}_N $y0 [expr {$y0 + 0.3}] [expr {[lindex [dict get $tN risers] $k] + 0.2}]
}
cml::span VSS [lindex $mt_vss 0] [lindex $mt_vss 1]
cml::span VDD $vdd0 $vdd1
set trunk_vdd_left [dict get $be::trunk_x VDD]
set trunk_vss_left [dict get $be::trunk_x VSS]

# ================================================================ the wide straps
# OUTP, OUTN (metal3): top strap over the RT0 heads with the pin, a leg beside the pair, the bottom
# strap over the legs' feet; OUTP's bottom strap runs over the pair's OUTP band, OUTN's leg drops to
# the pair's OUTN band (OUTP's leg drops as far, the mirror image)
set yleg0 [expr {[lindex $bn 1] - $WS}]
foreach side {-1 1} t [list $tP $tN] net {OUTP OUTN} {
    set uo [expr {$u_r01 + 0.2}]
    cml::R metal3 $side $dd $ta0 $uo $H
    cml::R metal3 $side $dd $yleg0 [expr {$dd + $WS}] $H
    set ul 0
    foreach lb [dict get $t legs] {
        lassign $lb a0 b0 a1 b1
        set ul [expr {max($ul, abs($a0 - $AX), abs($a1 - $AX))}]
    }
    set ul [expr {$ul + 0.2}]
    if {$side < 0} {
        cml::R metal3 -1 [expr {-$half_pair - 0.2}] $ya0 $ul $ya1
    } else {
        cml::R metal3 1 $dd $ya0 $ul $ya1
    }
    be::strap_label $net metal3 [cml::X $side [expr {$dd + $WS / 2.0}]] [expr {($ya1 + $ta0) / 2.0}]
}
be::rect metal3 [expr {$AX - $half_pair - 0.2}] $yleg0 [expr {$AX + $dd + $WS}] [lindex $bn 1]

# VDD (metal4): across the block over the switches' sources and the RT0 feet, onto both VDD trunks
foreach side {-1 1} t [list $tP $tN] {
    lassign [dict get $t xvdd] a b
    lassign [dict get $t bvdd] y0 y1
    if {$side < 0} { set b [cml::X -1 [expr {$dd + $WS + 0.45}]] } else { set a [cml::X 1 [expr {$dd + $WS + 0.45}]] }
    be::vias $a $y0 $b $y1 2 4
}
be::rect metal4 [expr {$trunk_vdd_left - 0.6}] $vdd0 [expr {$trunk_vdd_right + 0.6}] $vdd1
foreach tx [list $trunk_vdd_left $trunk_vdd_right] {
    be::vias [expr {$tx - 0.4}] [expr {$vdd0 + 0.2}] [expr {$tx + 0.4}] [expr {$vdd1 - 0.2}] 3 4
}
be::strap_label VDD metal4 $AX [expr {($vdd0 + $vdd1) / 2.0}]

# so (metal4): from the pair's source band down over the tail's drain band
be::vias $mt_x0 [lindex $mt_so 0] $mt_x1 [lindex $mt_so 1] 2 4
be::rect metal4 [expr {$AX - $WS / 2.0}] [lindex $mt_so 0] [expr {$AX + $WS / 2.0}] [lindex $bs 1]
# over the pair the metal2 band is narrower than WS: its metal4 is a WS-tall plate centred on it (over
# the OUTN and OUTP bands too, which stop at metal3), at least WS wide
set ysm [expr {([lindex $bs 0] + [lindex $bs 1]) / 2.0}]
set hx [expr {max($WS, $px1 - $px0) / 2.0}]
be::rect metal4 [expr {$AX - $hx}] [expr {$ysm - $WS / 2.0}] [expr {$AX + $hx}] [expr {$ysm + $WS / 2.0}]
be::strap_label so metal4 $AX [expr {($pd0 + [lindex $mt_so 1]) / 2.0}]

# VSS (metal4): over the tail's source band, onto both VSS trunks
lassign $mt_vss v0 v1
be::vias $mt_x0 $v0 $mt_x1 $v1 2 4
# (carried to the cell's left edge, where its pin is: the VDD strap's left end, x_edge)
set x_edge [expr {$trunk_vdd_left - 0.6}]
be::rect metal4 $x_edge $v0 [expr {$trunk_vss_right + 0.6}] $v1
foreach tx [list $trunk_vss_left $trunk_vss_right] {
    be::vias [expr {$tx - 0.4}] [expr {$v0 + 0.2}] [expr {$tx + 0.4}] [expr {$v1 - 0.2}] 3 4
}
be::strap_label VSS metal4 [expr {$mra - 2.0}] [expr {($v0 + $v1) / 2.0}]

# ================================================================ trunks and pins
be::draw_trunks
# VDD and VSS: ports on their metal4 straps where they reach the cell's left edge (the strap's
# full height, 11 um, so that the pin carries the block's current at metal4's density)
foreach net {VDD VSS} index {1 2} use {power ground} y0 [list $vdd0 $v0] y1 [list $vdd1 $v1] {
    box values [be::u $x_edge] [be::u $y0] [be::u [expr {$x_edge + 0.8}]] [be::u $y1]
    label $net w metal4
    port make $index
    port use $use
    port class inout
}
be::pin DINP 3 signal input $H
be::pin DINN 4 signal input $H
be::pin TRIM0_N 5 signal input $H
be::pin TRIM1_N 6 signal input $H
be::pin TRIM2_N 7 signal input $H
# OUTP and OUTN: on their top straps at the top edge, over the legs
foreach side {-1 1} net {OUTP OUTN} index {8 9} {
    set a [cml::X $side $dd]
    set b [cml::X $side [expr {$dd + $WS}]]
    box values [be::u [expr {min($a, $b)}]] [be::u [expr {$H - 0.8}]] [be::u [expr {max($a, $b)}]] [be::u $H]
    label $net n metal3
    port make $index
    port use signal
    port class output
}

# ---------------------------------------------------------------- for the planted faults
set f_rt0n [lindex [dict get $tN rt0] 0]                      ;# an RT0 strip of OUTN {x0 y0 x1 y1}
set f_outp_leg [list [cml::X -1 [expr {$dd + $WS}]] $ya1 [cml::X -1 $dd] $ta0]   ;# OUTP's leg between its straps
set f_vdiv [list [dict get $be::trunk_x vdiv] [expr {[lindex $ra 1] + 2.0}] [expr {[lindex $rb 3] - 2.0}]]   ;# vdiv's trunk {x y0 y1} between RA's foot and RB's head
