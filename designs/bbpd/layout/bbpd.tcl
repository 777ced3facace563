# bench-eye bang-bang phase detector: the floorplan. Sourced after lib.tcl inside Magic, in the cell
# bbpd (build.tcl sets `cell`). Coordinates in um, y up.
#
# Plan: one row of columns between a VSS strap (metal4, along the bottom) and a VDD strap (metal4,
# along the top), the bias on the left:
#
#   | bias | XUP | XRS | XRM | XDS | XDM |  XPA over XCK  | XEM | XES | XDN |
#                                          (the axis AX)
#
# Every CML column is drawn the same way, bottom to top: the tail (its gate on the VBN line, metal2,
# under every tail from the bias), the clock pair (the XOR's B pair), the clock lines ckb and ck
# (metal2, across the six latches), the cross-coupled pair (the XOR's four A devices), the input
# pair, a channel of metal2 tracks between the columns, and the loads under the VDD strap. A column
# is a mirror image about its axis where a net has a mirror partner: QN left, QP right, each load
# over its metal3 output spine. In a latch, each pair (input, cross-coupled, clock) is one
# common-centroid row A B B A on the column's axis with a dummy finger at each end (bb::ccrow). The
# samplers XDM and XEM sit at equal distances either side of the axis AX of the centre column, which
# holds the preamplifier XPA (its common-centroid input row in the checked p-tap ring, its loads at
# the top, its tail at the bottom right) and the clock buffer XCK (its pair beside the clock lines,
# its tail at the bottom left). XPA's outputs leave their drain bands at AX -+ XIN, the middles of
# the samplers' inputs, and XCK's outputs meet the clock lines at AX: both samplers see equal lengths
# of pap and of pan, and both tap the clock lines at the same distances from AX (M5 on the column's
# axis, M6 through its jumper on the side towards AX). The bias is drawn with the kit's rows and a
# trunk channel of its own.
#
# Signal pins at the top edge (metal3), VDD and VSS on their metal4 straps at the left edge.

# ---------------------------------------------------------------- sizes (one place; um)
# from designs/bbpd/*.sch: W is the device total, nf its fingers (drawn as in the schematic: Magic
# extracts one device per finger, of W/nf, which is what the models see for a device with nf fingers)
array set S {
    load_l 3.7      load_model sky130_fd_pr__res_high_po_1p41
    min_w 8.0       min_nf 2       min_l 0.15
    sin_w 4.0       sin_nf 2       sin_l 0.15
    cc_w 8.0        cc_nf 2        cc_l 0.15
    ck_w 6.0        ck_nf 2        ck_l 0.15
    tail_w 24.0     tail_nf 4      tail_l 0.5
    xa_w 8.0        xa_nf 2        xa_l 0.15
    xb_w 6.0        xb_nf 2        xb_l 0.15
    pa_load_l 5.6
    pa_in_w 20.0    pa_in_nf 4     pa_in_l 0.3
    pa_dum_w 10.0   pa_dum_nf 2
    pa_tail_w 24.0  pa_tail_nf 4   pa_tail_l 0.5
    ckb_rc_l 2.0    ckb_rl_l 2.4
    ckb_in_w 8.0    ckb_in_nf 2    ckb_in_l 0.15
    ckb_tail_w 48.0 ckb_tail_nf 8  ckb_tail_l 0.5
    rce_l 2.0
    ra_l 68.0  ra_nx 5    rb_l 8.0    rpb_l 40.0  rpb_nx 3
    rs_l 3.7   rs_n 3
    mpb_w 2.0  mot_w 2.0  pb_l 1.0
    mo12_w 8.0 mo12_nf 1  mo12_l 1.0
    mpd_w 8.0  mpm_w 8.0  mpdm_nf 1   mpdm_l 1.0
    mo34_w 2.0 mo34_l 1.0
    mnd_w 4.0  mnd_nf 1   mnd_l 0.5
    mnv_w 20.0 mnv_nf 1   mnv_l 0.5
    cap_w 5.0  cap_l 5.0
}
# extracted length of a res_xhigh_po snake: nx segments of l plus the bends (measured on the
# generator: 4 bends of nx 5 add 1.72 um, 2 bends of nx 3 add 1.46 um)
array set BEND {1 0.0 3 1.46 5 1.72}

set nlvt sky130_fd_pr__nfet_01v8_lvt
set nsvt sky130_fd_pr__nfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set psvt sky130_fd_pr__pfet_01v8
set xres sky130_fd_pr__res_xhigh_po_0p35

namespace eval bb {}
# one finger's width on the 5 nm grid
proc bb::fw {w nf} { return [expr {round(200.0 * $w / $nf) / 200.0}] }
# a snake's segment length for an extracted length L, on a 0.01 um grid (the generator's bends come
# out longer for lengths on the 5 nm half-grid)
proc bb::seg {L nx} { return [expr {round(100.0 * ($L - $::BEND($nx)) / $nx) / 100.0}] }
# nets of nf+1 columns alternating a b a ...
proc bb::alt {n a b} {
    set cols {}
    for {set i 0} {$i <= $n} {incr i} { lappend cols [expr {$i % 2 ? $b : $a}] }
    return $cols
}

# ---------------------------------------------------------------- derived sizes
set FW(in_m) [bb::fw $S(min_w) $S(min_nf)]
set FW(in_s) [bb::fw $S(sin_w) $S(sin_nf)]
set FW(cc) [bb::fw $S(cc_w) $S(cc_nf)]
set FW(ck) [bb::fw $S(ck_w) $S(ck_nf)]
set FW(tail) [bb::fw $S(tail_w) $S(tail_nf)]
set FW(xa) [bb::fw $S(xa_w) $S(xa_nf)]
set FW(xb) [bb::fw $S(xb_w) $S(xb_nf)]
set FW(pa) [bb::fw $S(pa_in_w) $S(pa_in_nf)]       ;# the ring check's gate (with the dummies')
set FW(pa_dum) [bb::fw $S(pa_dum_w) $S(pa_dum_nf)]
set FW(pa_tail) [bb::fw $S(pa_tail_w) $S(pa_tail_nf)]
set FW(ckin) [bb::fw $S(ckb_in_w) $S(ckb_in_nf)]
set FW(cktail) [bb::fw $S(ckb_tail_w) $S(ckb_tail_nf)]
if {abs($FW(pa_dum) - $FW(pa)) > 0.001} { error "XPA's dummy fingers must match its input pair's" }
if {$S(pa_dum_nf) != 2} { error "XPA's dummy is drawn as one finger at each end of its input row" }
if {$S(pa_in_nf) % 2} { error "XPA's pair needs an even nf (A B B A groups)" }
if {abs($FW(xa) - $FW(cc)) > 0.001 || abs($FW(ckin) - $FW(cc)) > 0.001} { error "the cross row holds the cross pairs, the XOR A devices and XCK's pair: one finger width" }
if {abs($FW(xb) - $FW(ck)) > 0.001} { error "the clock row holds the clock pairs and the XOR B pairs: one finger width" }
foreach k {min_nf sin_nf cc_nf ck_nf} { if {$S($k) != 2} { error "a latch's common-centroid rows hold two fingers a device ($k)" } }
set n_pa [expr {2 * $S(pa_in_nf)}]                  ;# XPA's row fingers

# ---------------------------------------------------------------- horizontal plan (relative to XUP's axis)
set HL 2.3           ;# half-width of a latch's ring box (its common-centroid rows and their dummies)
set HX 3.45          ;# half-width of an XOR's ring box (its four A devices)
set RG 1.2           ;# ring box to the next ring box: margin 0.7 + tap + metal, 0.3 between rings
set XQ 1.5           ;# loads and output spines of a latch or XOR; the XOR's M5/M6: -+XQ from its axis
set XIN 0.8          ;# a latch's input gate risers (DP, DN); XPA's output risers (-+ from AX)
set XSH 0.7          ;# the sh riser (the st riser is on the axis)
set XJ 1.5           ;# a latch's CKN jumper (its clock row's outer gates to their line): c -+ XJ
set XST 0.35         ;# the via2 the st riser lands on in the input row, centred at c + XST
set XA 2.7           ;# XOR A risers (M1/M2 at -+XA, M3/M4 at -+XA/3)
set XB 3.5           ;# XOR B risers
set XPL 3.0          ;# latch output pins (XDS)
set XPX 0.35         ;# XOR output pins
set XKL 5.3          ;# XCK's loads and pair (-+ from AX)
set XPAL 2.7         ;# XPA's loads and output spines
set XDI 1.6          ;# DINP / DINN down the centre column
set XCKP 4.0         ;# CKP / CKN down the centre column
set XTK 3.8          ;# XCK's tail at AX - XTK
set XTP 2.4          ;# XPA's tail at AX + XTP
set XS 3.6           ;# XPA's source riser (metal4) at AX + XS
set XRCE 3.6         ;# RCE beside XES's loads

set cols {XUP xor XRS s XRM s XDS s XDM m C c XEM m XES s XDN xor}
set NETS(XUP) {AP rp AN rn BP ep BN en YP UPP YN UPN}
set NETS(XRS) {DP r1p DN r1n CKP ckb CKN ck QP rp QN rn VL VDD}
set NETS(XRM) {DP DOUTP DN DOUTN CKP ck CKN ckb QP r1p QN r1n VL VDD}
set NETS(XDS) {DP d1p DN d1n CKP ck CKN ckb QP DOUTP QN DOUTN VL VDD}
set NETS(XDM) {DP pap DN pan CKP ckb CKN ck QP d1p QN d1n VL VDD}
set NETS(C) {OUTP pap OUTN pan}
set NETS(XEM) {DP pap DN pan CKP ck CKN ckb QP e1p QN e1n VL VDD}
set NETS(XES) {DP e1p DN e1n CKP ckb CKN ck QP ep QN en VL vle}
set NETS(XDN) {AP DOUTP AN DOUTN BP ep BN en YP DNP YN DNN}
# the centre column's ring box: XCK's tail (left), XPA's tail (right), XCK's pair at -+XKL
proc bb::halfw {gen w l nf} { return [expr {[lindex [be::unit_size $gen [be::gen_safe $gen "w $w l $l nf $nf guard 0"] $::cell] 0] / 2.0}] }
set HC [expr {0.15 + max($XTK + [bb::halfw $nsvt $FW(cktail) $S(ckb_tail_l) $S(ckb_tail_nf)], \
                         $XTP + [bb::halfw $nsvt $FW(pa_tail) $S(pa_tail_l) $S(pa_tail_nf)], \
                         $XKL + [bb::halfw $nlvt $FW(ckin) $S(ckb_in_l) $S(ckb_in_nf)])}]
# column axes: neighbouring rings 0.3 apart; the samplers at equal distances from the axis
set x 0.0
set prev {}
foreach {name kind} $cols {
    set half [expr {$kind eq "xor" ? $HX : ($kind eq "c" ? $HC : $HL)}]
    if {$prev ne ""} { set x [expr {$x + $prev + $half + 2 * $RG}] }
    set REL($name) $x
    set prev $half
}
set PC [expr {$REL(C) - $REL(XDM)}]
# the channel's taps: {net x kind}; kind: spine (an output spine passing through), up (a riser from
# below ends at the track), down (a riser leaves the track downwards), pin (a riser to the top edge)
proc bb::taps {name c} {
    global KIND NETS XQ XIN XA XB XPL XPX
    array set n $NETS($name)
    set t {}
    switch $::KIND($name) {
        s - m {
            lappend t [list $n(DP) [expr {$c - $XIN}] up] [list $n(DN) [expr {$c + $XIN}] up]
            lappend t [list $n(QP) [expr {$c + $XQ}] spine] [list $n(QN) [expr {$c - $XQ}] spine]
        }
        xor {
            lappend t [list $n(AP) [expr {$c - $XA}] up] [list $n(AN) [expr {$c + $XA}] up]
            lappend t [list $n(BP) [expr {$c - $XB}] down] [list $n(BN) [expr {$c + $XB}] down]
            lappend t [list $n(YP) [expr {$c - $XQ}] spine] [list $n(YN) [expr {$c + $XQ}] spine]
            lappend t [list $n(YP) [expr {$c - $XPX}] pin] [list $n(YN) [expr {$c + $XPX}] pin]
        }
        c {
            lappend t [list $n(OUTP) [expr {$c - $XIN}] up] [list $n(OUTN) [expr {$c + $XIN}] up]
        }
    }
    if {$name eq "XDS"} { lappend t [list $n(QP) [expr {$c + $XPL}] pin] [list $n(QN) [expr {$c - $XPL}] pin] }
    return $t
}
foreach {name kind} $cols { set KIND($name) $kind }
set TAPS {}
foreach {name kind} $cols { set TAPS [concat $TAPS [bb::taps $name $REL($name)]] }
set spans [dict create]
foreach t $TAPS {
    lassign $t net x kind
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] a b
        dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else { dict set spans $net [list $x $x] }
}
set segs {}
dict for {net ab} $spans { lappend segs [concat $net $ab] }
set TRACK [be::alloc_tracks $segs 1.0]
set n_tracks [expr {[tcl::mathfunc::max {*}[dict values $TRACK]] + 1}]

# ---------------------------------------------------------------- vertical plan (absolute; um)
set Y(ring0) 0.2                                    ;# outer bottom of the column rings
set Y(box0) [expr {$Y(ring0) + 0.9}]                ;# ring boxes' bottom (margin 0.7 + tap + metal)
set Y(t_d0) [expr {$Y(box0) + 0.5}]                 ;# tails' diffusion bottom
set Y(vbn0) [expr {$Y(t_d0) - 0.46}]                ;# the VBN line under the tails
set Y(vbn1) [expr {$Y(t_d0) - 0.16}]
set Y(t_d1) [expr {$Y(t_d0) + $FW(tail)}]
set Y(c_d0) [expr {$Y(t_d1) + 1.2}]                 ;# clock pairs, XOR B pairs
set Y(c_d1) [expr {$Y(c_d0) + $FW(ck)}]
set Y(ckL0) [expr {$Y(c_d1) + 0.16}]; set Y(ckL1) [expr {$Y(ckL0) + 0.3}]   ;# ckb
set Y(ckU0) [expr {$Y(c_d1) + 0.86}]; set Y(ckU1) [expr {$Y(ckU0) + 0.3}]   ;# ck
# (two line pitches kept clear between the clock lines and the cross row: the latches' CKN jumpers
# end on the lines under the spines' feet, which start at the cross row's QN gate stub)
set Y(ccb0) [expr {$Y(c_d1) + 1.46}]; set Y(ccb1) [expr {$Y(ccb0) + 0.3}]
set Y(cca0) [expr {$Y(c_d1) + 2.06}]; set Y(cca1) [expr {$Y(cca0) + 0.3}]
set Y(x_d0) [expr {$Y(cca1) + 0.16}]                ;# cross pairs, XOR A devices, XCK's pair
set Y(x_d1) [expr {$Y(x_d0) + $FW(cc)}]
set Y(boxB1) [expr {$Y(x_d1) + 0.5}]                ;# top of the centre column's lower ring box
set Y(boxA0) [expr {$Y(boxB1) + 0.7 + 0.17 + 0.7}]  ;# XPA's ring shares its bottom side
set Y(e0) [expr {$Y(boxA0) + 0.6}]                  ;# input rows' diffusion bottom
set Y(e1) [expr {$Y(e0) + $FW(pa)}]                 ;# XPA's row top
set Y(nt0) [expr {$Y(e1) + 0.16}]; set Y(nt1) [expr {$Y(e1) + 0.46}]        ;# near top line: B (DINN)
set Y(ft0) [expr {$Y(e1) + 0.8}];  set Y(ft1) [expr {$Y(e1) + 1.1}]         ;# far top line: A (DINP)
set Y(boxA1) [expr {$Y(ft1) + 0.1}]
set Y(ch0) [expr {$Y(boxA1) + 0.9 + 0.4}]           ;# first channel track
proc bb::track_y {k} { return [expr {$::Y(ch0) + 0.6 * $k}] }
set Y(load0) [expr {$Y(ch0) + 0.6 * $n_tracks}]
set h_load 0
foreach l [list $S(load_l) $S(pa_load_l) $S(ckb_rl_l) $S(ckb_rc_l) $S(rce_l)] {
    set h_load [expr {max($h_load, [lindex [be::unit_size $S(load_model) [be::gen_safe $S(load_model) "l $l guard 0"] $cell] 1])}]
}
set Y(load1) [expr {$Y(load0) + $h_load}]
set Y(vdd0) [expr {$Y(load1) - 2.6}]
set Y(vdd1) [expr {$Y(load1) + 0.4}]
set Y(top) [expr {$Y(vdd1) + 1.0}]
set Y(vss0) $Y(ring0)
set Y(vss1) [expr {$Y(ring0) + 3.0}]
puts "BE_PLAN tracks $n_tracks y: tail $Y(t_d0) clock $Y(c_d0) cross $Y(x_d0) inputs $Y(e0) channel $Y(ch0) loads $Y(load0) top $Y(top)"

# ---------------------------------------------------------------- small drawing helpers
# a via2 centred at (x, y), w x h (0.28: one cut; a current path spans its band: about one cut per
# 0.4 um, 0.136 mA each at 125 C): met2 carried 0.05 past it sideways, met3 0.03 all round
proc bb::v2 {x y {w 0.28} {h 0.28}} {
    set a [expr {$w / 2.0}]; set b [expr {$h / 2.0}]
    be::rect metal2 [expr {$x - $a - 0.05}] [expr {$y - $b}] [expr {$x + $a + 0.05}] [expr {$y + $b}]
    be::rect metal3 [expr {$x - $a - 0.03}] [expr {$y - $b - 0.03}] [expr {$x + $a + 0.03}] [expr {$y + $b + 0.03}]
    be::rect via2 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}
# a current path's via2 over a whole band {y0 y1}
proc bb::v2b {x band {w 0.28}} { bb::v2 $x [bb::mid $band] $w [expr {[lindex $band 1] - [lindex $band 0] - 0.1}] }
# a metal3 riser 0.34 wide (w, as wide as a via2's metal3) at x between y0 and y1
proc bb::m3 {x y0 y1 {w 0.34}} { be::rect metal3 [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1 }
# a via1 onto a gate bar (side top/bottom) at x; the via spans 0.3 from the diffusion side of the bar
proc bb::v1bar {x bar side} {
    lassign $bar a b0 b b1
    if {$side eq "top"} { be::via1 [expr {$x - 0.15}] $b0 [expr {$x + 0.15}] [expr {$b0 + 0.3}] h } \
    else { be::via1 [expr {$x - 0.15}] [expr {$b1 - 0.3}] [expr {$x + 0.15}] $b1 h }
}
# metal2 band over the columns of dev whose net is in want, via1 on each (y0..y1 the band)
proc bb::band {dev nets want y0 y1 {xa ""} {xb ""}} {
    be::column_vias $dev $nets $want [expr {$y0 + 0.05}] [expr {$y1 - 0.05}]
    set xs {}
    set i 0
    foreach x [dict get $dev xc] { if {[lsearch -exact $want [lindex $nets $i]] >= 0} { lappend xs $x }; incr i }
    set a [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
    set b [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
    if {$xa ne ""} { set a [expr {min($a, $xa)}] }
    if {$xb ne ""} { set b [expr {max($b, $xb)}] }
    be::rect metal2 $a $y0 $b $y1
    return [list $a $b]
}
# a via stack on one source/drain column (metal1 up to metal3) over y0..y1
proc bb::colstack {x y0 y1} {
    be::via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1 v
    be::rect metal2 [expr {$x - 0.19}] $y0 [expr {$x + 0.19}] $y1
    be::rect via2 [expr {$x - 0.14}] [expr {$y0 + 0.05}] [expr {$x + 0.14}] [expr {$y1 - 0.05}]
    be::rect metal3 [expr {$x - 0.17}] [expr {$y0 + 0.02}] [expr {$x + 0.17}] [expr {$y1 - 0.02}]
}
# the two bands of a device row: lower (source side) and upper
proc bb::lo {dev} { return [list [expr {[dict get $dev d0] + 0.15}] [expr {[dict get $dev cy] - 0.15}]] }
proc bb::hi {dev} { return [list [expr {[dict get $dev cy] + 0.15}] [expr {[dict get $dev d1] - 0.15}]] }
proc bb::mid {band} { return [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}] }

# a narrow device's gate bar on the side it is not wired from (ties its fingers on both ends and
# gives the lone contacts their metal area); a lone contact of a single finger gets a patch
proc bb::bar2 {dev side} {
    if {[dict get $dev nf] > 1} { return [be::gate_bar $dev $side] }
    set x [dict get $dev cx]
    if {$side eq "top"} { set y [expr {[dict get $dev d1] + 0.16}]; be::rect metal1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y + 0.33}] } \
    else { set y [expr {[dict get $dev d0] - 0.16}]; be::rect metal1 [expr {$x - 0.145}] [expr {$y - 0.33}] [expr {$x + 0.145}] $y }
}

# ---------------------------------------------------------------- pieces shared by the columns
# a tail at x = c: VSS band (lower) stacked to the VSS strap, tl band (upper, carried to x = ext if
# given), gate on the VBN line. Returns the tl band {y0 y1} and the device.
proc bb::tail {c w l nf {ext ""}} {
    global nsvt cell Y
    set t [be::mos_at $nsvt $w $l $nf $c [expr {$Y(t_d0) + $w / 2.0}] "guard 0" $cell]
    set cols [bb::alt $nf VSS tl]
    set lo [bb::lo $t]
    set hi [bb::hi $t]
    lassign [bb::band $t $cols VSS {*}$lo] a b
    be::vias $a [lindex $lo 0] $b [lindex $lo 1] 2 4
    if {$ext eq ""} { bb::band $t $cols tl {*}$hi } else { bb::band $t $cols tl {*}$hi $ext $ext }
    set bar [be::gate_bar $t bottom]
    foreach k [list 1 [expr {$nf - 2}]] {
        bb::v1bar [lindex [dict get $t xg] $k] $bar bottom
    }
    return [list $hi $t]
}

# load resistors at c -+ dx (left net nl, right net nr) with their bottom heads on metal3 spines
# (stacks), top heads on VDD (stack to the strap) or on a metal2 band (vl ne VDD). Returns the
# spines' top y and the top band {y0 y1}.
proc bb::loads {c dx model l y_top vl} {
    global cell
    set p [be::gen_safe $model "l $l guard 0"]
    lassign [be::unit_size $model $p $cell] ww hh
    set y0 [expr {$y_top - $hh}]
    foreach s {-1 1} {
        set x [expr {$c + $s * $dx}]
        be::place_at $model $p [expr {$x - $ww / 2.0}] $y0
        be::vias [expr {$x - 0.5}] [expr {$y0 + 0.18}] [expr {$x + 0.5}] [expr {$y0 + 1.98}] 1 3
        if {$vl eq "VDD"} {
            be::vias [expr {$x - 0.5}] [expr {$y_top - 1.98}] [expr {$x + 0.5}] [expr {$y_top - 0.18}] 1 4
        } else {
            be::vias [expr {$x - 0.5}] [expr {$y_top - 1.98}] [expr {$x + 0.5}] [expr {$y_top - 0.18}] 1 2
        }
    }
    return [list [expr {$y0 + 1.0}] [list [expr {$y_top - 1.98}] [expr {$y_top - 0.18}]]]
}

# ---------------------------------------------------------------- a latch column (kind m or s)
# Every pair of a latch is one common-centroid row A B B A: each device's two fingers (W/nf each) at
# equal distances either side of the column's axis, on one diffusion (columns DA S DB S DA), with a
# dummy finger at each end. The row is two 2-finger generator units, the right one mirrored, so that
# the outer fingers (A) have their gate contacts under the row and the inner ones (B) over it (at
# L = 0.15 the generator alternates them: two different gates cannot both leave on one side); A's
# contacts are joined by a metal1 bar under the row (it passes the inner fingers' poly ends), B's by a
# poly strap and a metal1 bar over it. A's drains are the two end columns, B's the middle one: the
# input row puts QN at the ends (A = M1), the cross row QP (A = M4), so that each output carries
# three drain columns. The dummies sit on their own diffusion 0.27 from the row (the diffusion
# spacing), gate, source and drain at VSS: no circuit node carries them, and their diffusion is at
# the body's potential; each is strapped on metal1 to the column's ring.

# finger pitch of a generator MOS (4 fingers less 3)
proc bb::pitch {gen w l} {
    global cell
    set a [lindex [be::unit_size $gen [be::gen_safe $gen "w $w l $l nf 4 guard 0"] $cell] 0]
    set b [lindex [be::unit_size $gen [be::gen_safe $gen "w $w l $l nf 3 guard 0"] $cell] 0]
    return [expr {round(($a - $b) * 200.0) / 200.0}]
}
# the row at (c, cy), finger width w; returns a dict: xc (the five columns), xg (the four gates), d0 d1
# cy, barA barB ({x0 y0 x1 y1}: A's metal1 bar under the row, B's over it), dum (the dummies' x)
proc bb::ccrow {gen w l c cy} {
    global cell HL
    set p [bb::pitch $gen $w $l]
    set a [be::mos_at $gen $w $l 2 [expr {$c - $p}] $cy "guard 0" $cell]
    set b [be::mos_at $gen $w $l 2 [expr {$c + $p}] $cy "guard 0" $cell]
    select cell u$be::nunits
    lassign [box values] x0 - x1
    if {abs(($x0 + $x1) / 400.0 - $c - $p) > 0.003} { error "bb::ccrow: u$be::nunits is not the row's right unit" }
    sideways
    select clear
    set xc [concat [dict get $a xc] [lrange [dict get $b xc] 1 end]]
    set xg [concat [dict get $a xg] [dict get $b xg]]
    if {abs([lindex $xc 2] - $c) > 0.003} { error "bb::ccrow: the halves do not share the middle column" }
    set d0 [dict get $a d0]
    set d1 [dict get $a d1]
    lassign $xg g0 g1 g2 g3
    # B: poly and li straps over its two contact heads (closer than the poly and li spacings), metal1 bar
    be::rect poly [expr {$g1 - 0.165}] [expr {$d1 + 0.11}] [expr {$g2 + 0.165}] [expr {$d1 + 0.44}]
    be::rect locali [expr {$g1 - 0.165}] [expr {$d1 + 0.19}] [expr {$g2 + 0.165}] [expr {$d1 + 0.36}]
    set barB [list [expr {$g1 - 0.145}] [expr {$d1 + 0.16}] [expr {$g2 + 0.145}] [expr {$d1 + 0.39}]]
    be::rect metal1 {*}$barB
    # A: metal1 bar under the row from contact to contact
    set barA [list [expr {$g0 - 0.145}] [expr {$d0 - 0.39}] [expr {$g3 + 0.145}] [expr {$d0 - 0.16}]]
    be::rect metal1 {*}$barA
    # dummies: gate and both columns on a metal1 block under the finger, strapped to the ring
    set xd [expr {[lindex $xc end] - $c + 0.145 + 0.27 + $l / 2.0 + 0.29}]
    set hc [expr {$l / 2.0 + 0.145 + 0.115}]
    foreach s {-1 1} {
        set x [expr {$c + $s * $xd}]
        set d [be::mos_at $gen $w $l 1 $x $cy "guard 0" $cell]
        be::rect metal1 [expr {$x - $hc}] [expr {$d0 - 0.39}] [expr {$x + $hc}] [expr {$d0 + 0.3}]
        be::rect metal1 [expr {$x + $s * $hc}] [expr {$d0 - 0.39}] [expr {$c + $s * ($HL + 0.75)}] [expr {$d0 - 0.09}]
        bb::bar2 $d top
    }
    return [dict create xc $xc xg $xg d0 $d0 d1 $d1 cy $cy nf 4 barA $barA barB $barB dum [list [expr {$c - $xd}] [expr {$c + $xd}]]]
}
# three metal2 bands over a row's diffusion {y0 y1}, bottom to top
proc bb::bands3 {dev} {
    set d0 [dict get $dev d0]
    set h [expr {floor(200.0 * ([dict get $dev d1] - $d0 - 0.8) / 3.0) / 200.0}]
    set out {}
    for {set k 0} {$k < 3} {incr k} {
        set y [expr {$d0 + 0.1 + $k * ($h + 0.3)}]
        lappend out [list $y [expr {$y + $h}]]
    }
    return $out
}

# Bottom to top: the tail; the clock row (A = M6: sh at the ends, gate CKN under the row and up a
# metal3 jumper at c -+ XJ, towards AX, to its clock line; B = M5: st in the middle, gate CKP over the
# row on its line), bands tl, sh, st; the clock lines; the cross row (A = M4: QP at the ends, gate QN under the
# row to the QN spine; B = M3: QN in the middle, gate QP over the row to the QP spine), bands sh, QN,
# QP; the input row (A = M1: QN at the ends, gate DP under the row, its riser at c - XIN over the row;
# B = M2: QP in the middle, gate DN over the row, its riser at c + XIN), bands st, QN, QP. Risers: tl
# and st on the axis, sh at c + XSH, the spines QN and QP at c -+ XQ from under the cross row.
# Returns a dict: the gate risers' lower ends (up), the spines' lower ends, the ring box, the clock
# taps {net x stub}.
proc bb::latch {name c kind} {
    global S Y FW NETS nlvt cell XQ XIN XSH XJ XST
    array set n $NETS($name)
    set out [dict create]
    lassign [bb::tail $c $FW(tail) $S(tail_l) $S(tail_nf)] tl_band tdev
    # ---- the clock row
    set k [bb::ccrow $nlvt $FW(ck) $S(ck_l) $c [expr {$Y(c_d0) + $FW(ck) / 2.0}]]
    set cols {sh tl st tl sh}
    lassign [bb::bands3 $k] kb0 kb1 kb2
    bb::band $k $cols tl {*}$kb0
    bb::v2b $c $tl_band 0.68
    bb::v2b $c $kb0 0.68
    bb::m3 $c [bb::mid $tl_band] [bb::mid $kb0]
    bb::band $k $cols sh {*}$kb1
    bb::v2b [expr {$c + $XSH}] $kb1
    bb::colstack $c {*}$kb2
    set xg [dict get $k xg]
    # B (M5) on CKP: ckb is the lower line, over the bar; ck the upper one
    set bar [dict get $k barB]
    if {$n(CKP) eq "ckb"} {
        be::via1 [expr {$c - 0.15}] $Y(ckL0) [expr {$c + 0.15}] $Y(ckL1) h
        set stub 0.0
    } else {
        be::rect metal1 [expr {$c - 0.15}] [lindex $bar 1] [expr {$c + 0.15}] $Y(ckU1)
        be::via1 [expr {$c - 0.15}] $Y(ckU0) [expr {$c + 0.15}] $Y(ckU1) h
        set stub [expr {$Y(ckU1) - [lindex $bar 1]}]
    }
    dict lappend out clock [list $n(CKP) $c $stub]
    # A (M6) on CKN: under the row to the jumper, on the side towards the axis AX (so that the two
    # samplers, either side of AX, have their clock taps at equal distances from it)
    set bar [dict get $k barA]
    set sj [expr {$c < $::AX ? 1 : -1}]
    set xj [expr {$c + $sj * $XJ}]
    set g0 [lindex $xg [expr {$sj > 0 ? 3 : 0}]]
    bb::v1bar $g0 $bar bottom
    set ya [expr {[lindex $bar 3] - 0.15}]
    be::rect metal2 [expr {min($xj, $g0) - 0.2}] [expr {$ya - 0.15}] [expr {max($xj, $g0) + 0.2}] [expr {$ya + 0.15}]
    bb::v2 $xj $ya
    set yl [expr {$n(CKN) eq "ckb" ? ($Y(ckL0) + $Y(ckL1)) / 2.0 : ($Y(ckU0) + $Y(ckU1)) / 2.0}]
    bb::m3 $xj $ya $yl
    bb::v2 $xj $yl
    dict lappend out clock [list $n(CKN) $xj [expr {$yl - $ya + abs($g0 - $xj)}]]
    # ---- the cross row
    set x [bb::ccrow $nlvt $FW(cc) $S(cc_l) $c [expr {$Y(x_d0) + $FW(cc) / 2.0}]]
    set cols {QP sh QN sh QP}
    lassign [bb::bands3 $x] xb0 xb1 xb2
    bb::band $x $cols sh {*}$xb0 "" [expr {$c + $XSH + 0.19}]
    bb::v2b [expr {$c + $XSH}] $xb0
    bb::m3 [expr {$c + $XSH}] [bb::mid $kb1] [bb::mid $xb0]
    bb::band $x $cols QN {*}$xb1 [expr {$c - $XQ - 0.19}]
    bb::v2b [expr {$c - $XQ}] $xb1
    bb::band $x $cols QP {*}$xb2 "" [expr {$c + $XQ + 0.19}]
    bb::v2b [expr {$c + $XQ}] $xb2
    set xg [dict get $x xg]
    set bar [dict get $x barA]
    bb::v1bar [lindex $xg 0] $bar bottom
    set ya [expr {[lindex $bar 3] - 0.15}]
    be::rect metal2 [expr {$c - $XQ - 0.19}] [expr {$ya - 0.15}] [expr {[lindex $xg 0] + 0.2}] [expr {$ya + 0.15}]
    bb::v2 [expr {$c - $XQ}] $ya
    set bar [dict get $x barB]
    bb::v1bar [lindex $xg 2] $bar top
    set yb [expr {[lindex $bar 1] + 0.15}]
    be::rect metal2 [expr {[lindex $xg 2] - 0.2}] [expr {$yb - 0.15}] [expr {$c + $XQ + 0.19}] [expr {$yb + 0.15}]
    bb::v2 [expr {$c + $XQ}] $yb
    # the spines' lower ends: both at the QN gate's via (QP's a stub of the same length)
    dict set out spine_bot L [expr {$ya - 0.15}]
    dict set out spine_bot R [expr {$ya - 0.15}]
    # ---- the input row
    if {$kind eq "m"} { set w $FW(in_m); set l $S(min_l) } else { set w $FW(in_s); set l $S(sin_l) }
    set r [bb::ccrow $nlvt $w $l $c [expr {$Y(e0) + $w / 2.0}]]
    set cols {QN st QP st QN}
    lassign [bb::bands3 $r] rb0 rb1 rb2
    # st: the riser on the axis lands on a wide via2 (right of the DP riser)
    bb::band $r $cols st {*}$rb0 "" [expr {$c + $XST + 0.65}]
    bb::v2b [expr {$c + $XST}] $rb0 1.2
    bb::m3 $c [bb::mid $kb2] [bb::mid $rb0]
    bb::band $r $cols QN {*}$rb1 [expr {$c - $XQ - 0.19}]
    bb::v2b [expr {$c - $XQ}] $rb1
    bb::band $r $cols QP {*}$rb2 "" [expr {$c + $XQ + 0.19}]
    bb::v2b [expr {$c + $XQ}] $rb2
    set xg [dict get $r xg]
    set bar [dict get $r barA]
    bb::v1bar [lindex $xg 0] $bar bottom
    set ya [expr {[lindex $bar 3] - 0.15}]
    bb::v2 [expr {$c - $XIN}] $ya
    dict set out up $n(DP) $ya
    set bar [dict get $r barB]
    bb::v1bar [lindex $xg 2] $bar top
    set yb [expr {[lindex $bar 1] + 0.15}]
    be::rect metal2 [expr {[lindex $xg 2] - 0.2}] [expr {$yb - 0.15}] [expr {$c + $XIN + 0.19}] [expr {$yb + 0.15}]
    bb::v2 [expr {$c + $XIN}] $yb
    dict set out up $n(DN) $yb
    dict set out box [list [expr {$c - $::HL}] $Y(box0) [expr {$c + $::HL}] [expr {[dict get $r d1] + 0.6}]]
    return $out
}

# ---------------------------------------------------------------- an XOR column
# M1 (AP, YP, s1) M3 (AP, YN, s2) | M4 (AN, YP, s2) M2 (AN, YN, s1) in the cross row, M5 (BP, s1) and
# M6 (BN, s2) in the clock row
proc bb::xor {name c} {
    global S Y FW NETS nlvt cell XQ XA XB
    array set n $NETS($name)
    set out [dict create]
    lassign [bb::tail $c $FW(tail) $S(tail_l) $S(tail_nf)] tl_band tdev
    set cyc [expr {$Y(c_d0) + $FW(xb) / 2.0}]
    set m5 [be::mos_at $nlvt $FW(xb) $S(xb_l) $S(xb_nf) [expr {$c - $XQ}] $cyc "guard 0" $cell]
    set m6 [be::mos_at $nlvt $FW(xb) $S(xb_l) $S(xb_nf) [expr {$c + $XQ}] $cyc "guard 0" $cell]
    set clo [bb::lo $m5]
    set chi [bb::hi $m5]
    be::column_vias $m5 {tl s1 tl} tl [expr {[lindex $clo 0] + 0.05}] [expr {[lindex $clo 1] - 0.05}]
    be::column_vias $m6 {tl s2 tl} tl [expr {[lindex $clo 0] + 0.05}] [expr {[lindex $clo 1] - 0.05}]
    be::rect metal2 [expr {[lindex [dict get $m5 xc] 0] - 0.13}] [lindex $clo 0] [expr {[lindex [dict get $m6 xc] end] + 0.13}] [lindex $clo 1]
    bb::v2b $c $tl_band 0.68
    bb::v2b $c $clo 0.68
    bb::m3 $c [bb::mid $tl_band] [bb::mid $clo]
    be::column_vias $m5 {tl s1 tl} s1 [expr {[lindex $chi 0] + 0.05}] [expr {[lindex $chi 1] - 0.05}]
    be::column_vias $m6 {tl s2 tl} s2 [expr {[lindex $chi 0] + 0.05}] [expr {[lindex $chi 1] - 0.05}]
    set xs 0.45
    be::rect metal2 [expr {$c - $XQ - 0.13}] [lindex $chi 0] [expr {$c - $xs + 0.19}] [lindex $chi 1]
    be::rect metal2 [expr {$c + $xs - 0.19}] [lindex $chi 0] [expr {$c + $XQ + 0.13}] [lindex $chi 1]
    bb::v2b [expr {$c - $xs}] $chi
    bb::v2b [expr {$c + $xs}] $chi
    # B gates: top bars, metal2 out to the B risers
    foreach dev [list $m5 $m6] pin {BP BN} s {-1 1} {
        bb::bar2 $dev bottom
        set bar [be::gate_bar $dev top]
        set x [dict get $dev cx]
        bb::v1bar $x $bar top
        set y [expr {[lindex $bar 1] + 0.15}]
        set xr [expr {$c + $s * $XB}]
        be::rect metal2 [expr {min($x, $xr) - 0.2}] [expr {$y - 0.15}] [expr {max($x, $xr) + 0.2}] [expr {$y + 0.15}]
        bb::v2 $xr $y
        dict set out down $n($pin) $y
    }
    # the A row: four two-finger devices
    set cy [expr {$Y(x_d0) + $FW(xa) / 2.0}]
    set xa3 [expr {$XA / 3.0}]
    set devs {}
    foreach u [list -$XA -$xa3 $xa3 $XA] { lappend devs [be::mos_at $nlvt $FW(xa) $S(xa_l) $S(xa_nf) [expr {$c + $u}] $cy "guard 0" $cell] }
    lassign $devs d1 d3 d4 d2
    set d0y [dict get $d1 d0]
    set h [expr {($FW(xa) - 0.2 - 0.6) / 4.0}]
    set b {}
    for {set k 0} {$k < 4} {incr k} { lappend b [list [expr {$d0y + 0.1 + $k * ($h + 0.2)}] [expr {$d0y + 0.1 + $k * ($h + 0.2) + $h}]] }
    lassign $b bs1 bs2 byn byp
    foreach d [list $d1 $d2] { be::column_vias $d {s1 D s1} s1 [expr {[lindex $bs1 0] + 0.05}] [expr {[lindex $bs1 1] - 0.05}] }
    foreach d [list $d3 $d4] { be::column_vias $d {s2 D s2} s2 [expr {[lindex $bs2 0] + 0.05}] [expr {[lindex $bs2 1] - 0.05}] }
    foreach d [list $d3 $d2] { be::column_vias $d {s D s} D [expr {[lindex $byn 0] + 0.05}] [expr {[lindex $byn 1] - 0.05}] }
    foreach d [list $d1 $d4] { be::column_vias $d {s D s} D [expr {[lindex $byp 0] + 0.05}] [expr {[lindex $byp 1] - 0.05}] }
    be::rect metal2 [expr {[lindex [dict get $d1 xc] 0] - 0.13}] [lindex $bs1 0] [expr {[lindex [dict get $d2 xc] end] + 0.13}] [lindex $bs1 1]
    be::rect metal2 [expr {[lindex [dict get $d3 xc] 0] - 0.13}] [lindex $bs2 0] [expr {[lindex [dict get $d4 xc] end] + 0.13}] [lindex $bs2 1]
    be::rect metal2 [expr {[dict get $d3 cx] - 0.13}] [lindex $byn 0] [expr {[dict get $d2 cx] + 0.13}] [lindex $byn 1]
    be::rect metal2 [expr {[dict get $d1 cx] - 0.13}] [lindex $byp 0] [expr {[dict get $d4 cx] + 0.13}] [lindex $byp 1]
    # s1, s2 down to M5's and M6's drains
    bb::v2b [expr {$c - $xs}] $bs1
    bb::v2b [expr {$c + $xs}] $bs2
    bb::m3 [expr {$c - $xs}] [bb::mid $chi] [bb::mid $bs1]
    bb::m3 [expr {$c + $xs}] [bb::mid $chi] [bb::mid $bs2]
    # the output spines land on their bands
    bb::v2 [expr {$c - $XQ}] [bb::mid $byp]
    bb::v2 [expr {$c + $XQ}] [bb::mid $byn]
    dict set out spine_bot L [expr {[bb::mid $byp] - 0.15}]
    dict set out spine_bot R [expr {[bb::mid $byn] - 0.15}]
    # A gates: top bars, M1 with M3 (AP) and M4 with M2 (AN), a via stack each
    set bars {}
    foreach d $devs { lappend bars [be::gate_bar $d top]; bb::bar2 $d bottom }
    lassign $bars g1 g3 g4 g2
    be::rect metal1 [lindex $g1 0] [lindex $g1 1] [lindex $g3 2] [lindex $g1 3]
    be::rect metal1 [lindex $g4 0] [lindex $g4 1] [lindex $g2 2] [lindex $g4 3]
    foreach g [list $g1 $g2] pin {AP AN} {
        set x [expr {([lindex $g 0] + [lindex $g 2]) / 2.0}]
        bb::v1bar $x $g top
        bb::v2 $x [expr {[lindex $g 1] + 0.15}]
        dict set out up $n($pin) [expr {[lindex $g 1] + 0.15}]
    }
    dict set out box [list [expr {$c - $::HX}] $Y(box0) [expr {$c + $::HX}] $Y(boxB1)]
    return $out
}

# ---------------------------------------------------------------- the centre column: XPA over XCK, on the axis
# XCK: loads RL1 (CKB) and RL2 (CK) at -+XKL with RC between them on the axis, the pair M1 (CKP, CKB)
# and M2 (CKN, CK) in the cross row at -+XKL, the tail at AX - XTK. The output spines carry on down to
# their clock line and jog to the axis on metal3 over it: CKB to ckb (the lower line), CK to ck.
# XPA: loads RL1 (OUTN = pan) and RL2 (OUTP = pap) at -+XPAL, the input row on the axis: M1 (A: INP,
# drain pan) and M2 (B: INN, drain pap) as A B B A A B B A with a dummy finger (XMD) at each end, in
# its own p-tap ring; drains pan (lowest band) and pap (top band) leave on metal3 risers at AX +- XIN,
# the middles of the samplers' inputs; the gates on two lines over the row (near: B = DINN, far: A =
# DINP); the sources (s) down a metal4 riser on the axis to the tail at AX + XTP.
proc bb::centre {c} {
    global S Y FW nlvt nsvt cell XKL XPAL XIN XDI XCKP XTK XTP n_pa
    set out [dict create]
    # ---- XCK
    lassign [bb::tail [expr {$c - $XTK}] $FW(cktail) $S(ckb_tail_l) $S(ckb_tail_nf) [expr {$c - $XKL - 1.1}]] ktl ktdev
    set cy [expr {$Y(x_d0) + $FW(ckin) / 2.0}]
    set m1 [be::mos_at $nlvt $FW(ckin) $S(ckb_in_l) $S(ckb_in_nf) [expr {$c - $XKL}] $cy "guard 0" $cell]
    set m2 [be::mos_at $nlvt $FW(ckin) $S(ckb_in_l) $S(ckb_in_nf) [expr {$c + $XKL}] $cy "guard 0" $cell]
    set lo [bb::lo $m1]
    set hi [bb::hi $m1]
    set cols [bb::alt $S(ckb_in_nf) t D]
    be::column_vias $m1 $cols t [expr {[lindex $lo 0] + 0.05}] [expr {[lindex $lo 1] - 0.05}]
    be::column_vias $m2 $cols t [expr {[lindex $lo 0] + 0.05}] [expr {[lindex $lo 1] - 0.05}]
    set xr [expr {$c - $XKL - 0.9}]
    be::rect metal2 [expr {$xr - 0.19}] [lindex $lo 0] [expr {[lindex [dict get $m2 xc] end] + 0.13}] [lindex $lo 1]
    bb::v2b $xr $lo 0.68
    bb::v2b $xr $ktl 0.68
    bb::m3 $xr [bb::mid $ktl] [bb::mid $lo] 0.74
    foreach d [list $m1 $m2] s {-1 1} pin {CKP CKN} y0 [list $Y(ckL0) $Y(ckU0)] y1 [list $Y(ckL1) $Y(ckU1)] {
        set x [dict get $d cx]
        bb::colstack $x {*}$hi
        bb::bar2 $d bottom
        set bar [be::gate_bar $d top]
        bb::v1bar $x $bar top
        set y [expr {[lindex $bar 1] + 0.15}]
        set xp [expr {$c + $s * $XCKP}]
        be::rect metal2 [expr {min($x, $xp) - 0.2}] [expr {$y - 0.15}] [expr {max($x, $xp) + 0.2}] [expr {$y + 0.15}]
        bb::v2 $xp $y
        dict set out gate $pin [list $xp $y]
        # the output jog to the axis over its clock line
        set ym [expr {($y0 + $y1) / 2.0}]
        be::rect metal3 [expr {min($c, $x) - 0.17}] [expr {$ym - 0.15}] [expr {max($c, $x) + 0.17}] [expr {$ym + 0.15}]
        bb::v2 $c $ym
        dict set out spine_bot $pin [expr {$ym - 0.15}]
    }
    # loads: bottoms at load0 (RL1, RL2 and RC), tops on vl (a metal2 band), RC's foot on VDD (metal4)
    foreach l [list $S(ckb_rl_l) $S(ckb_rc_l)] xs [list [list [expr {$c - $XKL}] [expr {$c + $XKL}]] [list $c]] {
        set p [be::gen_safe $S(load_model) "l $l guard 0"]
        lassign [be::unit_size $S(load_model) $p $cell] ww hh
        foreach x $xs {
            be::place_at $S(load_model) $p [expr {$x - $ww / 2.0}] $Y(load0)
            set top($x) [expr {$Y(load0) + $hh}]
        }
    }
    set vl0 [expr {$top([expr {$c - $XKL}]) - 1.98}]
    set vl1 [expr {$top($c) - 0.18}]
    foreach x [list [expr {$c - $XKL}] $c [expr {$c + $XKL}]] { be::vias [expr {$x - 0.5}] $vl0 [expr {$x + 0.5}] $vl1 1 2 }
    be::rect metal2 [expr {$c - $XKL - 0.5}] $vl0 [expr {$c + $XKL + 0.5}] $vl1
    be::vias [expr {$c - 0.5}] [expr {$Y(load0) + 0.18}] [expr {$c + 0.5}] [expr {$Y(load0) + 1.98}] 1 4
    be::rect metal4 [expr {$c - 0.5}] [expr {$Y(load0) + 0.18}] [expr {$c + 0.5}] $Y(vdd0)
    foreach x [list [expr {$c - $XKL}] [expr {$c + $XKL}]] pin {CKP CKN} {
        be::vias [expr {$x - 0.5}] [expr {$Y(load0) + 0.18}] [expr {$x + 0.5}] [expr {$Y(load0) + 1.98}] 1 3
        bb::m3 $x [dict get $out spine_bot $pin] [expr {$Y(load0) + 1.0}]
    }
    # ---- XPA
    lassign [bb::tail [expr {$c + $XTP}] $FW(pa_tail) $S(pa_tail_l) $S(pa_tail_nf) [expr {$c - 0.3}]] ptl ptdev
    set cy [expr {$Y(e0) + $FW(pa) / 2.0}]
    set r [be::mos_at $nsvt $FW(pa) $S(pa_in_l) $n_pa $c $cy "guard 0" $cell]
    set xdum [expr {[lindex [dict get $r xc] end] - $c + 0.145 + 0.35 + $S(pa_in_l) / 2.0 + 0.29}]
    set dl [be::mos_at $nsvt $FW(pa) $S(pa_in_l) 1 [expr {$c - $xdum}] $cy "guard 0" $cell]
    set dr [be::mos_at $nsvt $FW(pa) $S(pa_in_l) 1 [expr {$c + $xdum}] $cy "guard 0" $cell]
    set cols {}
    for {set i 0} {$i <= $n_pa} {incr i} { lappend cols [expr {$i % 2 ? "s" : ($i % 4 == 0 ? "pan" : "pap")}] }
    set e0 [dict get $r d0]
    set h [expr {($FW(pa) - 0.2 - 0.6) / 3.0}]
    set bn [list [expr {$e0 + 0.1}] [expr {$e0 + 0.1 + $h}]]
    set bs [list [expr {[lindex $bn 1] + 0.3}] [expr {[lindex $bn 1] + 0.3 + $h}]]
    set bp [list [expr {[lindex $bs 1] + 0.3}] [expr {[lindex $bs 1] + 0.3 + $h}]]
    bb::band $r $cols pan {*}$bn [expr {$c - $XPAL - 0.19}] [expr {$c + $XIN + 0.19}]
    bb::band $r $cols pap {*}$bp [expr {$c - $XIN - 0.19}] [expr {$c + $XPAL + 0.19}]
    be::column_vias $r $cols s [expr {[lindex $bs 0] + 0.05}] [expr {[lindex $bs 1] - 0.05}]
    foreach d [list $dl $dr] { be::column_vias $d {s s} s [expr {[lindex $bs 0] + 0.05}] [expr {[lindex $bs 1] - 0.05}] }
    be::rect metal2 [expr {[lindex [dict get $dl xc] 0] - 0.13}] [lindex $bs 0] [expr {[lindex [dict get $dr xc] end] + 0.13}] [lindex $bs 1]
    # outputs: spines land at -+XPAL, risers leave at -+XIN (pap at AX - XIN, pan at AX + XIN)
    bb::v2 [expr {$c - $XPAL}] [bb::mid $bn]
    bb::v2 [expr {$c + $XPAL}] [bb::mid $bp]
    bb::v2 [expr {$c + $XIN}] [bb::mid $bn]
    bb::v2 [expr {$c - $XIN}] [bb::mid $bp]
    dict set out up pan [bb::mid $bn]
    dict set out up pap [bb::mid $bp]
    # sources: a metal4 riser on the axis down to the tail's drain band (carried to the axis)
    lassign $ptl t0 t1
    be::stack $c [bb::mid $ptl] 0.4 1.2 2 4
    be::stack $c [bb::mid $bs] 0.4 1.2 2 4
    be::rect metal4 [expr {$c - 0.4}] [expr {[bb::mid $ptl] - 0.65}] [expr {$c + 0.4}] [expr {[bb::mid $bs] + 0.65}]
    # gates: every finger has a contact at both ends; the top ones go to the lines (near B, far A)
    set j 0
    foreach g [dict get $r xg] {
        set a [expr {$j % 4 == 0 || $j % 4 == 3}]
        if {$a} {
            be::rect metal1 [expr {$g - 0.145}] $Y(nt0) [expr {$g + 0.145}] [expr {$Y(ft1) + 0.05}]
            be::via1 [expr {$g - 0.15}] $Y(ft0) [expr {$g + 0.15}] $Y(ft1) h
        } else {
            be::via1 [expr {$g - 0.15}] $Y(nt0) [expr {$g + 0.15}] $Y(nt1) h
        }
        set y [expr {$e0 - 0.16}]
        be::rect metal1 [expr {$g - 0.145}] [expr {$y - 0.33}] [expr {$g + 0.145}] $y
        incr j
    }
    set xg [dict get $r xg]
    be::rect metal2 [expr {[lindex $xg 0] - 0.2}] $Y(nt0) [expr {[lindex $xg end] + 0.2}] $Y(nt1)
    be::rect metal2 [expr {min([lindex $xg 0], $c - $XDI) - 0.2}] $Y(ft0) [expr {max([lindex $xg end], $c + $XDI) + 0.2}] $Y(ft1)
    be::rect metal2 [expr {$c + $XDI - 0.2}] $Y(nt0) [expr {[lindex $xg end] + 0.2}] $Y(nt1)
    # DINP onto the far line (A), DINN onto the near line (B), from the top edge
    set ya [expr {($Y(ft0) + $Y(ft1)) / 2.0}]
    set yb [expr {($Y(nt0) + $Y(nt1)) / 2.0}]
    bb::v2 [expr {$c - $XDI}] $ya
    bb::v2 [expr {$c + $XDI}] $yb
    bb::m3 [expr {$c - $XDI}] $ya $Y(top) 0.4
    bb::m3 [expr {$c + $XDI}] $yb $Y(top) 0.4
    # dummies (gate VSS): bottom contacts down to the ring, top ones a patch
    foreach d [list $dl $dr] {
        bb::bar2 $d top
        set x [dict get $d cx]
        be::rect metal1 [expr {$x - 0.145}] [expr {$Y(boxA0) - 0.75}] [expr {$x + 0.145}] [expr {$e0 - 0.16}]
    }
    # loads (tops at load1, on VDD), spines down to the bands
    lassign [bb::loads $c $XPAL $S(load_model) $S(pa_load_l) $Y(load1) VDD] sp_top band
    bb::m3 [expr {$c - $XPAL}] [expr {[bb::mid $bn] - 0.15}] $sp_top
    bb::m3 [expr {$c + $XPAL}] [expr {[bb::mid $bp] - 0.15}] $sp_top
    dict set out ringA [list [expr {$c - $xdum - 0.55}] $Y(boxA0) [expr {$c + $xdum + 0.55}] $Y(boxA1)]
    lassign [dict get $ktdev box] a
    lassign [dict get $ptdev box] - - b
    dict set out box [list [expr {min($a, $c - $XKL - 0.625) - 0.15}] $Y(box0) [expr {max($b, $c + $XKL + 0.625) + 0.15}] $Y(boxB1)]
    return $out
}

# ---------------------------------------------------------------- the bias (left of the columns)
# Left to right: the resistors (RPB; RB under RA; RS3, RS2, RS1 stacked), a trunk channel (metal3,
# pitch 1.2), the MOS rows of the kit's library: nfets MNV, MND, MO3/MO4 in a p-tap ring, pfets
# MO1/MO2, MPD/MPM, MPB/MOT in an n-tap ring; CC (MiM) over the nfet rows. Resistor feet on VSS go
# straight up to the VSS strap, RA's head to the VDD strap; three straps (pb, vdiv, vs) reach the
# trunks. Returns the bias's right edge.
proc bb::xhead {x0 y0 x1 y1} {
    # a res_xhigh head (li only): contact to metal1
    be::rect viali $x0 [expr {$y0 + 0.15}] $x1 [expr {$y1 - 0.15}]
    be::rect metal1 [expr {$x0 - 0.03}] $y0 [expr {$x1 + 0.03}] $y1
}
# a finger width for a kit row (be::mosrow, which calls the generator itself) formatted so that
# every unit's cell name is free (see be::gen_safe)
proc bb::wsafe {gen w l nfs} {
    foreach v [list $w [format %.2f $w] [format %.3f $w] [format %.4f $w] [format %.5f $w]] {
        set ok 1
        foreach nf $nfs { if {[be::gen_safe $gen "w $v l $l nf $nf guard 0"] ne "w $v l $l nf $nf guard 0"} { set ok 0 } }
        if {$ok} { return $v }
    }
    error "bb::wsafe: $gen w $w"
}
proc bb::bias {x0} {
    global S Y xres nsvt nlvt psvt plvt cell
    set yr 0.6
    # RPB (VSS - pb): a snake of nx segments, its first head (bottom left) on VSS
    set l [bb::seg $S(rpb_l) $S(rpb_nx)]
    set xa [expr {$x0 + 0.6}]
    # (raised so that its pb strap crosses RA's and the RS stack's bodies, not their heads)
    lassign [be::place $xres [be::gen_safe $xres "w 0.35 l $l nx $S(rpb_nx) snake 1 guard 0"] $xa [expr {$yr + 3.7}]] cx cy ww hh
    set rpb [list [expr {$cx - $ww / 2.0}] [expr {$cy - $hh / 2.0}] [expr {$cx + $ww / 2.0}] [expr {$cy + $hh / 2.0}]]
    lassign $rpb a0 b0 a1 b1
    bb::xhead $a0 $b0 [expr {$a0 + 0.35}] [expr {$b0 + 2.16}]
    be::stack [expr {$a0 + 0.175}] [expr {$b0 + 1.08}] 0.26 1.6 1 4
    be::rect metal4 [expr {$a0 - 0.1}] $Y(vss0) [expr {$a0 + 0.45}] [expr {$b0 + 1.9}]
    bb::xhead [expr {$a1 - 0.35}] [expr {$b1 - 2.16}] $a1 $b1
    set pb_y [expr {$b1 - 1.6}]
    # RB (VSS - vdiv) straight, RA (vdiv - VDD) a snake above it, their vdiv heads joined
    set xb [expr {$a1 + 1.0}]
    lassign [be::place $xres [be::gen_safe $xres "w 0.35 l $S(rb_l) guard 0"] $xb $yr] cx cy ww hh
    set rb [list [expr {$cx - $ww / 2.0}] [expr {$cy - $hh / 2.0}] [expr {$cx + $ww / 2.0}] [expr {$cy + $hh / 2.0}]]
    lassign $rb c0 d0 c1 d1
    bb::xhead $c0 $d0 $c1 [expr {$d0 + 2.16}]
    be::stack [expr {$c0 + 0.175}] [expr {$d0 + 1.08}] 0.26 1.6 1 4
    bb::xhead $c0 [expr {$d1 - 2.16}] $c1 $d1
    set l [bb::seg $S(ra_l) $S(ra_nx)]
    lassign [be::place $xres [be::gen_safe $xres "w 0.35 l $l nx $S(ra_nx) snake 1 guard 0"] $xb [expr {$d1 + 0.6}]] cx cy ww hh
    set ra [list [expr {$cx - $ww / 2.0}] [expr {$cy - $hh / 2.0}] [expr {$cx + $ww / 2.0}] [expr {$cy + $hh / 2.0}]]
    lassign $ra e0 f0 e1 f1
    if {abs($e0 - $c0) > 0.01} { error "RA's first head is not over RB's ($e0 $c0)" }
    bb::xhead $e0 $f0 [expr {$e0 + 0.35}] [expr {$f0 + 2.16}]
    be::rect metal1 [expr {$c0 - 0.03}] [expr {$d1 - 1.0}] [expr {$c1 + 0.03}] [expr {$f0 + 1.0}]
    set vdiv_y [expr {$f0 + 0.55}]
    bb::xhead [expr {$e1 - 0.35}] [expr {$f1 - 2.16}] $e1 $f1
    be::stack [expr {$e1 - 0.175}] [expr {$f1 - 1.08}] 0.26 1.6 1 4
    be::rect metal4 [expr {$e1 - 0.6}] [expr {$f1 - 1.9}] [expr {$e1 + 0.25}] $Y(vdd1)
    # RS3 (VSS - net2), RS2, RS1 (net1 - vs) stacked, heads joined on metal1
    set xs [expr {$e1 + 1.0}]
    set p [be::gen_safe $S(load_model) "l $S(rs_l) guard 0"]
    lassign [be::unit_size $S(load_model) $p $cell] ww hh
    set y $yr
    for {set k 0} {$k < $S(rs_n)} {incr k} {
        be::place_at $S(load_model) $p $xs $y
        if {$k == 0} { be::stack [expr {$xs + $ww / 2.0}] [expr {$y + 1.08}] 1.0 1.6 1 4 }
        if {$k > 0} { be::rect metal1 [expr {$xs + 0.05}] [expr {$y - 1.0}] [expr {$xs + $ww - 0.05}] [expr {$y + 1.0}] }
        set y [expr {$y + $hh + 0.6}]
    }
    set vs_y [expr {$y - 0.6 - 0.8}]
    set x_res [expr {$xs + $ww}]
    # MNV (one 20 um finger) beside the resistors in its own p-tap ring: source vs, drain pd, gate ng
    # on metal4 to their trunks like the resistors' nets
    set xm [expr {$x_res + 0.7 + 1.17 + 0.6}]
    set w [bb::fw $S(mnv_w) $S(mnv_nf)]
    set mnv [be::mos_at $nlvt $w $S(mnv_l) $S(mnv_nf) $xm [expr {2.3 + $w / 2.0}] "guard 0" $cell]
    bb::bar2 $mnv bottom
    set gbar [be::gate_bar $mnv top]
    lassign [dict get $mnv box] mx0 my0 mx1 my1
    set mring [be::ring ptap [list $mx0 $my0 $mx1 $my1] VSS 1.0 0]
    lassign $mring ra rb rc rd
    be::vias [expr {$ra + 0.2}] $rb [expr {$rc - 0.2}] [expr {$rb + 0.5}] 1 4
    # the trunk channel
    set nets {VSS VDD VBN vdiv pb vs ng o1 ot pd}
    set xt [expr {$rc + 1.4}]
    be::set_trunks $xt 1.2 $nets
    # the nets on metal4: a via stack at each end (the resistors' heads, MNV's columns and gate)
    # (the gate leaves its bar upwards on metal1, inside the ring)
    set ng_y [expr {[dict get $mnv d1] + 0.95}]
    be::rect metal1 [expr {$xm - 0.15}] [lindex $gbar 1] [expr {$xm + 0.15}] [expr {$ng_y + 0.3}]
    be::rect metal3 [expr {$xm - 0.3}] [expr {$ng_y - 0.25}] [expr {$xm + 0.3}] [expr {$ng_y + 0.25}]
    lassign [dict get $mnv xc] xsrc xdrn
    foreach net {pb vdiv vs vs pd ng} y [list $pb_y $vdiv_y $vs_y [expr {$pb_y - 1.9}] [expr {$pb_y - 3.9}] $ng_y] \
            xh [list [expr {$a1 - 0.175}] [expr {$e0 + 0.175}] [expr {$xs + $ww / 2.0}] $xsrc $xdrn $xm] {
        set tx [dict get $be::trunk_x $net]
        be::stack $xh $y 0.26 [expr {$net eq "ng" ? 0.5 : 0.8}] 1 4
        be::rect metal4 [expr {$xh - 0.3}] [expr {$y - 0.4}] [expr {$tx + 0.3}] [expr {$y + 0.4}]
        be::vias [expr {$tx - 0.4}] [expr {$y - 0.4}] [expr {$tx + 0.4}] [expr {$y + 0.4}] 3 4
        lassign [expr {[dict exists $be::trunk_y $net] ? [dict get $be::trunk_y $net] : [list $y $y]}] a b
        dict set be::trunk_y $net [list [expr {min($a, $y - 0.4)}] [expr {max($b, $y + 0.4)}]]
    }
    # the rows right of the channel, their straps running left to the trunks: nfets MND, MO3/MO4 in a
    # p-tap ring, pfets MO1/MO2, MPD/MPM, MPB/MOT in an n-tap ring over them
    set x [expr {$xt + ([llength $nets] - 1) * 1.2 + 0.4 + 2.2}]
    set n1 [be::mosrow $nsvt [bb::wsafe $nsvt [bb::fw $S(mnd_w) $S(mnd_nf)] $S(mnd_l) $S(mnd_nf)] $S(mnd_l) \
                [list [list $S(mnd_nf) [bb::alt $S(mnd_nf) VSS VBN] VBN]] $x 2.75]
    set n2 [be::mosrow $nsvt [bb::wsafe $nsvt $S(mo34_w) $S(mo34_l) 1] $S(mo34_l) [list {1 {VSS o1} o1} {1 {VSS ng} o1}] $x [expr {[lindex $n1 3] + 0.7}]]
    set nbox [list $x [lindex $n1 1] [expr {max([lindex $n1 2], [lindex $n2 2])}] [lindex $n2 3]]
    set nring [be::ring ptap $nbox VSS]
    set n $S(mo12_nf)
    set p1 [be::mosrow $psvt [bb::wsafe $psvt [bb::fw $S(mo12_w) $n] $S(mo12_l) $n] $S(mo12_l) \
                [list [list $n [bb::alt $n o1 ot] vdiv] [list $n [bb::alt $n ng ot] vs]] $x [expr {[lindex $nring 3] + 1.6}]]
    set n $S(mpdm_nf)
    set p2 [be::mosrow $plvt [bb::wsafe $plvt [bb::fw $S(mpd_w) $n] $S(mpdm_l) $n] $S(mpdm_l) \
                [list [list $n [bb::alt $n VDD pd] pd] [list $n [bb::alt $n VDD VBN] pd]] $x [expr {[lindex $p1 3] + 0.8}]]
    set p3 [be::mosrow $plvt [bb::wsafe $plvt $S(mpb_w) $S(pb_l) 1] $S(pb_l) [list {1 {VDD pb} pb} {1 {VDD ot} pb}] $x [expr {[lindex $p2 3] + 0.8}]]
    set pbox [list $x [lindex $p1 1] [expr {max([lindex $p1 2], [lindex $p2 2], [lindex $p3 2])}] [lindex $p3 3]]
    set pring [be::ring ntap $pbox VDD]
    # CC over the nfet rows (they route on metal1 and metal2)
    set cbox [be::mim $S(cap_w) $S(cap_l) ng VSS [expr {$x + 0.2}] [expr {max([lindex $nbox 1] + 0.4, $Y(vss1) + 0.7)}]]
    puts "BE_PLAN bias res $rpb $rb $ra MNV $mring channel $xt nfets $nring pfets $pring cap $cbox"
    # supplies: trunks reach the straps
    foreach net {VSS VDD} y0 [list $Y(vss0) $Y(vdd0)] y1 [list $Y(vss1) $Y(vdd1)] {
        lassign [dict get $be::trunk_y $net] a b
        dict set be::trunk_y $net [list [expr {min($a, $y0 + 0.3)}] [expr {max($b, $y1 - 0.3)}]]
        set tx [dict get $be::trunk_x $net]
        be::vias [expr {$tx - 0.4}] [expr {$y0 + 0.3}] [expr {$tx + 0.4}] [expr {$y1 - 0.3}] 3 4
    }
    return [expr {max([lindex $nring 2], [lindex $pring 2], [lindex $cbox 2])}]
}

# ================================================================ assembly
set XL 0.0
set xb1 [bb::bias $XL]
set X0 [expr {$xb1 + 0.6 + 4.35}]
foreach {name kind} $cols { set X($name) [expr {$X0 + $REL($name)}] }
set AX $X(C)
set XR [expr {$X(XDN) + 4.35 + 0.3}]
# the VBN line under the tails, from its trunk
be::strap VBN $Y(vbn0) $Y(vbn1) $XR
be::draw_trunks
puts "BE_AXIS AX $AX"

# columns
foreach {name kind} $cols {
    set c $X($name)
    switch $kind {
        s - m { set OUT($name) [bb::latch $name $c $kind] }
        xor { set OUT($name) [bb::xor $name $c] }
        c { set OUT($name) [bb::centre $c] }
    }
}

# loads and spines of the latches and XORs
foreach {name kind} $cols {
    if {$kind eq "c"} { continue }
    set c $X($name)
    array set n $NETS($name)
    set vl [expr {[info exists n(VL)] ? $n(VL) : "VDD"}]
    unset n
    lassign [bb::loads $c $XQ $S(load_model) $S(load_l) $Y(load1) $vl] sp_top band
    if {$vl ne "VDD"} {
        # RCE (VDD - vle) beside the loads, its foot joined to their heads
        set p [be::gen_safe $S(load_model) "l $S(rce_l) guard 0"]
        lassign [be::unit_size $S(load_model) $p $cell] ww hh
        set xr [expr {$c + $XRCE}]
        set y0 [expr {$Y(load1) - $hh}]
        be::place_at $S(load_model) $p [expr {$xr - $ww / 2.0}] $y0
        be::vias [expr {$xr - 0.5}] [expr {$Y(load1) - 1.98}] [expr {$xr + 0.5}] [expr {$Y(load1) - 0.18}] 1 4
        be::vias [expr {$xr - 0.5}] [expr {$y0 + 0.18}] [expr {$xr + 0.5}] [expr {$y0 + 1.98}] 1 2
        set xj [expr {$c + ($XQ + $XRCE) / 2.0}]
        be::rect metal2 [expr {$c - $XQ - 0.5}] [lindex $band 0] [expr {$xj + 0.19}] [lindex $band 1]
        be::rect metal2 [expr {$xj - 0.19}] [expr {$y0 + 0.18}] [expr {$xr + 0.5}] [expr {$y0 + 1.98}]
        set ya [bb::mid $band]
        set yb [expr {$y0 + 1.08}]
        bb::v2 $xj $ya
        bb::v2 $xj $yb
        bb::m3 $xj $yb $ya
    }
    foreach s {-1 1} side {L R} {
        bb::m3 [expr {$c + $s * $XQ}] [dict get $OUT($name) spine_bot $side] $sp_top
    }
}

# rings: one p-tap ring per column; in the centre, XPA's ring over the ring of XCK and XPA's tail
proc bb::ring_tied {box} {
    set r [be::ring ptap $box VSS 0.7 0]
    lassign $r a b c d
    foreach x [list [expr {$a + 0.8}] [expr {$c - 0.8}]] {
        be::vias [expr {$x - 0.4}] $b [expr {$x + 0.4}] [expr {$b + 0.5}] 1 4
    }
    return $r
}
foreach {name kind} $cols { set RING($name) [bb::ring_tied [dict get $OUT($name) box]] }
set RING_PA [be::ring ptap [dict get $OUT(C) ringA] VSS 0.7 0]
if {abs([lindex $RING_PA 1] - [lindex $RING(C) 3] + 0.23) > 0.001} { puts "BE_PLAN note: XPA's ring does not share the lower ring's side" }

# CKP, CKN: down to XCK's gates
foreach pin {CKP CKN} {
    lassign [dict get $OUT(C) gate $pin] x y
    bb::m3 $x $y $Y(top) 0.4
}

# the clock lines: ckb (lower), ck (upper), across the six latches and XCK's feed on the axis
set xs [list $AX]
foreach {name kind} $cols { if {[dict exists $OUT($name) clock]} { foreach t [dict get $OUT($name) clock] { lappend xs [lindex $t 1] } } }
set xc0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
set xc1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
be::rect metal2 $xc0 $Y(ckL0) $xc1 $Y(ckL1)
be::rect metal2 $xc0 $Y(ckU0) $xc1 $Y(ckU1)
foreach {name kind} $cols {
    if {![dict exists $OUT($name) clock]} { continue }
    foreach t [dict get $OUT($name) clock] {
        lassign $t net x
        puts [format "BE_CLOCK %s %s %.2f" $name $net [expr {abs($x - $AX)}]]
    }
}

# the channel: one metal2 track per net (shared where spans are apart), via2 onto every tap
dict for {net ab} $spans {
    lassign $ab a b
    set y0 [bb::track_y [dict get $TRACK $net]]
    be::rect metal2 [expr {$X0 + $a - 0.19}] $y0 [expr {$X0 + $b + 0.19}] [expr {$y0 + 0.3}]
    set TRACK_Y($net) [expr {$y0 + 0.15}]
}
set PIN_X [dict create]
foreach {name kind} $cols {
    foreach t [bb::taps $name $X($name)] {
        lassign $t net x tk
        set ym $TRACK_Y($net)
        bb::v2 $x $ym
        switch $tk {
            up { bb::m3 $x [dict get $OUT($name) up $net] $ym }
            down { bb::m3 $x [dict get $OUT($name) down $net] $ym }
            pin { bb::m3 $x $ym $Y(top) 0.4; dict set PIN_X $net $x }
        }
    }
}

# labels on the internal nets the R+C extraction is read for (the clock lines at the axis, the
# preamplifier's outputs on their channel tracks at AX -+ XIN): Magic names those nets by them
foreach {net layer x y} [list ckb metal2 $AX [expr {($Y(ckL0) + $Y(ckL1)) / 2.0}] ck metal2 $AX [expr {($Y(ckU0) + $Y(ckU1)) / 2.0}] \
                             pap metal2 [expr {$AX - $XIN}] $TRACK_Y(pap) pan metal2 [expr {$AX + $XIN}] $TRACK_Y(pan)] {
    box values [be::u [expr {$x - 0.1}]] [be::u [expr {$y - 0.1}]] [be::u [expr {$x + 0.1}]] [be::u [expr {$y + 0.1}]]
    label $net c $layer
}

# supply straps (metal4) across the block
be::rect metal4 $XL $Y(vss0) $XR $Y(vss1)
be::rect metal4 $XL $Y(vdd0) $XR $Y(vdd1)
be::strap_label VDD metal4 [expr {$XL + 3.0}] [expr {($Y(vdd0) + $Y(vdd1)) / 2.0}]
be::strap_label VSS metal4 [expr {$XL + 3.0}] [expr {($Y(vss0) + $Y(vss1)) / 2.0}]

# ---------------------------------------------------------------- pins
foreach net {VDD VSS} index {1 2} use {power ground} y0 [list $Y(vdd0) $Y(vss0)] y1 [list $Y(vdd1) $Y(vss1)] {
    be::pin_rect $net $index $use inout metal4 $XL $y0 [expr {$XL + 0.8}] $y1 w
}
dict set PIN_X DINP [expr {$AX - $XDI}]
dict set PIN_X DINN [expr {$AX + $XDI}]
dict set PIN_X CKP [lindex [dict get $OUT(C) gate CKP] 0]
dict set PIN_X CKN [lindex [dict get $OUT(C) gate CKN] 0]
set index 3
foreach net {DINP DINN CKP CKN UPP UPN DNP DNN DOUTP DOUTN} {
    set x [dict get $PIN_X $net]
    set class [expr {$index <= 6 ? "input" : "output"}]
    be::pin_rect $net $index signal $class metal3 [expr {$x - 0.2}] [expr {$Y(top) - 0.8}] [expr {$x + 0.2}] $Y(top) n
    incr index
}

# ---------------------------------------------------------------- for the planted faults
set f_upp [list [dict get $PIN_X UPP] [expr {($Y(vdd0) + $Y(vdd1)) / 2.0}]]   ;# UPP's riser under the VDD strap
set f_space [list [dict get $PIN_X UPP] [dict get $PIN_X UPN] [expr {$Y(top) - 2.0}]]      ;# UPP's and UPN's risers (0.3 apart)
# matched routes (um): XPA's outputs to the samplers' gates, XCK's outputs to the clock pairs
set up_pa [expr {$TRACK_Y(pap) - [dict get $OUT(C) up pap]}]
set up_pn [expr {$TRACK_Y(pan) - [dict get $OUT(C) up pan]}]
foreach s {XDM XEM} {
    puts [format "BE_ROUTE pap XPA->%s %.2f (riser %.2f, track %.2f, gate riser %.2f)" $s [expr {$up_pa + $PC + $TRACK_Y(pap) - [dict get $OUT($s) up pap]}] $up_pa $PC [expr {$TRACK_Y(pap) - [dict get $OUT($s) up pap]}]]
    puts [format "BE_ROUTE pan XPA->%s %.2f (riser %.2f, track %.2f, gate riser %.2f)" $s [expr {$up_pn + $PC + $TRACK_Y(pan) - [dict get $OUT($s) up pan]}] $up_pn $PC [expr {$TRACK_Y(pan) - [dict get $OUT($s) up pan]}]]
}
set ck_common [expr {$XKL + ($Y(x_d0) + $FW(ckin) * 0.75) - ($Y(ckU0) + 0.15)}]
set ckb_common [expr {$XKL + ($Y(x_d0) + $FW(ckin) * 0.75) - ($Y(ckL0) + 0.15)}]
foreach {name kind} $cols {
    if {![dict exists $OUT($name) clock]} { continue }
    foreach t [dict get $OUT($name) clock] {
        lassign $t net x stub
        set common [expr {$net eq "ck" ? $ck_common : $ckb_common}]
        puts [format "BE_ROUTE %s XCK->%s %.2f (drain to axis %.2f, line %.2f, stub %.2f)" $net $name [expr {$common + abs($x - $AX) + $stub}] $common [expr {abs($x - $AX)}] $stub]
    }
}
puts [format "BE_ROUTE DINP pin->XPA %.2f DINN pin->XPA %.2f" [expr {$Y(top) - ($Y(ft0) + 0.15)}] [expr {$Y(top) - ($Y(nt0) + 0.15)}]]
puts "BE_PLAN width [expr {$XR - $XL}] height $Y(top)"
