# bench-eye layout library: rows of generator devices, tap rings and a met3 trunk channel.
# All coordinates in microns.
# Routing plan: every device terminal leaves its row on a horizontal metal2 strap that runs
# left to a vertical metal3 trunk of its net in the channel; gates are tied by metal1 straps
# over the gate contacts; rings are p-tap (nfets) or n-tap in n-well (pfets).

namespace eval be {
    variable trunk_x [dict create]   ;# net -> trunk centre x
    variable trunk_y [dict create]   ;# net -> {ymin ymax} of its straps
    variable trunk_w 0.8
    variable nunits 0
    variable mim_top_strap {}        ;# a stretch of the capacitor's top-plate strap (for the planted fault)
}

# a length for Magic's box command (plain numbers there are lambda, 10 nm; "box values" reads back
# internal units, 5 nm)
proc be::u {x} { return [format "%.3fum" [expr {round($x * 200.0) / 200.0}]] }

proc be::rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}

# a via1 with its metal1 and metal2 carried 0.05 um past it along dir (h or v), for the
# one-direction enclosure rules
proc be::via1 {x0 y0 x1 y1 dir} {
    if {$dir eq "h"} { set ex 0.05; set ey 0 } else { set ex 0; set ey 0.05 }
    foreach layer {metal1 metal2} {
        rect $layer [expr {min($x0,$x1) - $ex}] [expr {min($y0,$y1) - $ey}] [expr {max($x0,$x1) + $ex}] [expr {max($y0,$y1) + $ey}]
    }
    rect via1 $x0 $y0 $x1 $y1
}

proc be::set_trunks {x0 pitch nets} {
    variable trunk_x
    set i 0
    foreach n $nets {
        dict set trunk_x $n [expr {$x0 + $i * $pitch}]
        incr i
    }
}

# a metal2 strap from the trunk of $net to x_end between y0 and y1, with a via2 on the trunk
# (x_begin, optional: the strap's left end, used when the trunk lies right of x_end)
proc be::strap {net y0 y1 x_end {x_begin ""}} {
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    variable trunk_x
    variable trunk_y
    variable trunk_w
    if {![dict exists $trunk_x $net]} { error "no trunk for net $net" }
    set tx [dict get $trunk_x $net]
    if {$x_begin ne "" && $tx > $x_end} {
        rect metal2 $x_begin $y0 [expr {$tx + $trunk_w / 2 + 0.1}] $y1
    } else {
        rect metal2 [expr {$tx - $trunk_w / 2 - 0.1}] $y0 $x_end $y1
    }
    rect via2 [expr {$tx - 0.2}] $y0 [expr {$tx + 0.2}] $y1
    if {[dict exists $trunk_y $net]} {
        lassign [dict get $trunk_y $net] a b
        dict set trunk_y $net [list [expr {min($a, $y0)}] [expr {max($b, $y1)}]]
    } else {
        dict set trunk_y $net [list $y0 $y1]
    }
}

proc be::draw_trunks {} {
    variable trunk_y
    dict for {net span} $trunk_y { draw_trunk $net }
}

proc be::draw_trunk {net} {
    variable trunk_x
    variable trunk_y
    variable trunk_w
    lassign [dict get $trunk_y $net] a b
    set tx [dict get $trunk_x $net]
    rect metal3 [expr {$tx - $trunk_w / 2.0}] [expr {$a - 0.2}] [expr {$tx + $trunk_w / 2.0}] [expr {$b + 0.2}]
    # every trunk is labelled with its net's schematic name (pins get a port on top of this)
    box values [u [expr {$tx - 0.2}]] [u [expr {$a - 0.1}]] [u [expr {$tx + 0.2}]] [u [expr {$a + 0.1}]]
    label $net c metal3
}

# draw the trunks of these nets now and forget their spans, so that a net can get a second trunk
# elsewhere (set_trunks again); the two must be joined by other metal
proc be::flush_trunks {nets} {
    variable trunk_y
    foreach net $nets {
        if {[dict exists $trunk_y $net]} { draw_trunk $net; dict unset trunk_y $net }
    }
}

# pin: the trunk of $net carried up to y_top (the cell's top edge) on metal3, with a label and a
# port on its last 0.8 um there, so that the LEF shows every pin on the boundary
proc be::pin {net index use direction y_top} {
    variable trunk_x
    variable trunk_y
    variable trunk_w
    set tx [dict get $trunk_x $net]
    set b [lindex [dict get $trunk_y $net] 1]
    if {$y_top < $b} { error "pin $net: the cell top $y_top is below its trunk" }
    rect metal3 [expr {$tx - $trunk_w / 2.0}] $b [expr {$tx + $trunk_w / 2.0}] $y_top
    box values [u [expr {$tx - $trunk_w / 2.0}]] [u [expr {$y_top - 0.8}]] [u [expr {$tx + $trunk_w / 2.0}]] [u $y_top]
    label $net n metal3
    port make $index
    port use $use
    port class $direction
}

# place a generator cell with its bounding box lower-left at (x, y); returns {cx cy w h}
proc be::place {gen params x y} {
    variable nunits
    incr nunits
    box values [u $x] [u $y] [u $x] [u $y]
    set inst [eval magic::gencell sky130::$gen u$nunits $params]
    select cell u$nunits
    lassign [box values] x0 y0 x1 y1
    select clear
    return [list [expr {($x0 + $x1) / 400.0}] [expr {($y0 + $y1) / 400.0}] \
                 [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]
}

# width (um) of one generator unit, drawn in a scratch cell and thrown away: rows that share an axis
# need their widths before they are placed
proc be::unit_width {gen params home} {
    load be_probe -silent
    box values 0 0 0 0
    eval magic::gencell sky130::$gen probe $params
    select cell probe
    lassign [box values] x0 y0 x1 y1
    select clear
    load $home -silent
    cellname delete be_probe
    return [expr {($x1 - $x0) / 200.0}]
}

# gate-contact band above the diffusion (offsets from the diffusion edge) per device type
proc be::pad_band {model} {
    if {[string match *pfet* $model]} { return {0.205 0.435} }
    return {0.16 0.39}
}

# A row of MOS units. Each unit: {nf cols gate ?dummy?}; cols lists the net of each of the nf+1
# source/drain columns ("-" = internal, not strapped). Returns the row's {x0 y0 x1 y1}.
# mode "in": metal2 slots over the diffusion; "stub": for narrow devices, the first column
# drops to a strap below the row, the last rises to one above it (gate goes on the top line).
proc be::mosrow {model w l units x y {gap 0.6} {mode in}} {
    set pitch [expr {$l + 0.29}]
    lassign [pad_band $model] p0 p1
    set narrow [expr {$l < 0.5}]
    # nets of the slots and of the gate lines, in order of appearance
    set slots {}
    set gates {}
    foreach unit $units {
        lassign $unit nf cols gate dummy
        foreach c $cols { if {$c ne "-" && [lsearch $slots $c] < 0} { lappend slots $c } }
        if {$dummy ne "dummy" && [lsearch $gates $gate] < 0} { lappend gates $gate }
    }
    if {[llength $gates] > 2} { error "mosrow: more than two gate nets: $gates" }
    # gate lines: first gate net on the bottom line, second on the top one (stub mode: top)
    set gline [dict create]
    if {$mode eq "stub"} {
        dict set gline [lindex $gates 0] top
    } else {
        dict set gline [lindex $gates 0] bottom
        if {[llength $gates] == 2} { dict set gline [lindex $gates 1] top }
    }
    set xc $x
    set placed {}
    foreach unit $units {
        lassign $unit nf cols gate dummy
        if {[llength $cols] != $nf + 1} { error "mosrow: unit $unit needs [expr {$nf + 1}] columns" }
        set g [place $model "w $w l $l nf $nf guard 0" $xc $y]
        lassign $g cx cy ww hh
        lappend placed [list $cx $cy $unit]
        set xc [expr {$xc + $ww + $gap}]
    }
    set cy [lindex $placed 0 1]
    set ytop [expr {$cy + $w / 2.0}]
    set ybot [expr {$cy - $w / 2.0}]
    set xend [expr {$xc - $gap}]
    # slot bands over the diffusion
    set n [llength $slots]
    set band [dict create]
    if {$mode eq "in"} {
        set span [expr {$w - 0.1}]
        set h [expr {min(0.6, ($span - ($n - 1) * 0.3) / $n)}]
        if {$h < 0.3} { error "mosrow: $n slots do not fit in W=$w" }
        set i 0
        foreach s $slots {
            set b0 [expr {$ybot + 0.05 + $i * ($h + 0.3)}]
            dict set band $s [list $b0 [expr {$b0 + $h}]]
            incr i
        }
    }
    # gate line bands (metal2 over the metal1 gate straps)
    set gtop [list [expr {$ytop + $p0}] [expr {$ytop + $p1 + 0.07}]]
    set gbot [list [expr {$ybot - $p1 - 0.07}] [expr {$ybot - $p0}]]
    # the right end of each strap (and its left end, for a trunk right of the row)
    set reach [dict create]
    set lreach [dict create]
    foreach p $placed {
        lassign $p cx cy unit
        lassign $unit nf cols gate dummy
        set x_first [expr {$cx - $nf * $pitch / 2.0}]
        set x_last [expr {$cx + $nf * $pitch / 2.0}]
        # tie the fingers' gates: poly strap (narrow devices alternate their contacts) and metal1 straps
        if {$narrow} {
            set fl [expr {$x_first + 0.145}]
            set fr [expr {$x_last - 0.145}]
            rect poly $fl [expr {$ytop + 0.11}] $fr [expr {$ytop + 0.44}]
            rect poly $fl [expr {$ybot - 0.44}] $fr [expr {$ybot - 0.11}]
        }
        set ml [expr {$x_first + 0.2}]
        set mr [expr {$x_last - 0.2}]
        if {$mr - $ml < 0.4} { set ml [expr {$cx - 0.2}]; set mr [expr {$cx + 0.2}] }
        set top_needed [expr {$narrow || ($dummy ne "dummy" && [dict get $gline $gate] eq "top")}]
        rect metal1 $ml [expr {$ybot - $p1}] $mr [expr {$ybot - $p0}]
        if {$top_needed} { rect metal1 $ml [expr {$ytop + $p0}] $mr [expr {$ytop + $p1}] }
        if {$dummy eq "dummy"} {
            # dummy: gate and both ends tied together by a metal1 block under the row
            rect metal1 [expr {$x_first - 0.115}] [expr {$ybot - $p1}] [expr {$x_last + 0.115}] [expr {$ybot + 0.3}]
        } else {
            set side [dict get $gline $gate]
            set gx0 [expr {$cx - 0.15}]
            set gx1 [expr {$cx + 0.15}]
            if {$side eq "top"} {
                via1 $gx0 [lindex $gtop 0] $gx1 [lindex $gtop 1] h
            } else {
                via1 $gx0 [lindex $gbot 0] $gx1 [lindex $gbot 1] h
            }
            dict set reach "gate:$gate" [expr {max([expr {[dict exists $reach "gate:$gate"] ? [dict get $reach "gate:$gate"] : 0}], $gx1 + 0.15)}]
            if {![dict exists $lreach "gate:$gate"] || [dict get $lreach "gate:$gate"] > $gx0 - 0.15} { dict set lreach "gate:$gate" [expr {$gx0 - 0.15}] }
        }
        # source/drain vias
        set i 0
        foreach c $cols {
            set colx [expr {$x_first + $i * $pitch}]
            incr i
            if {$c eq "-"} { continue }
            if {$dummy eq "dummy" && $i != 1} { continue }
            if {$mode eq "in"} {
                lassign [dict get $band $c] b0 b1
                via1 [expr {$colx - 0.13}] $b0 [expr {$colx + 0.13}] $b1 v
            } else {
                # stub: via on the column, metal2 up or down out of the row
                set yv0 [expr {$cy - 0.13}]
                set yv1 [expr {$cy + 0.13}]
                via1 [expr {$colx - 0.13}] $yv0 [expr {$colx + 0.13}] $yv1 v
                if {$i == 1} {
                    rect metal2 [expr {$colx - 0.13}] [expr {$ybot - $p1 - 0.9}] [expr {$colx + 0.13}] $yv1
                    dict set band $c [list [expr {$ybot - $p1 - 0.9}] [expr {$ybot - $p1 - 0.5}]]
                } else {
                    rect metal2 [expr {$colx - 0.13}] $yv0 [expr {$colx + 0.13}] [expr {$ytop + $p1 + 0.9}]
                    dict set band $c [list [expr {$ytop + $p1 + 0.5}] [expr {$ytop + $p1 + 0.9}]]
                }
            }
            set r [expr {$colx + 0.23}]
            if {![dict exists $reach $c] || [dict get $reach $c] < $r} { dict set reach $c $r }
            set lf [expr {$colx - 0.23}]
            if {![dict exists $lreach $c] || [dict get $lreach $c] > $lf} { dict set lreach $c $lf }
        }
    }
    foreach s $slots {
        if {![dict exists $reach $s]} { continue }
        lassign [dict get $band $s] b0 b1
        strap $s $b0 $b1 [dict get $reach $s] [dict get $lreach $s]
    }
    foreach gnet $gates {
        if {[dict get $gline $gnet] eq "top"} { lassign $gtop b0 b1 } else { lassign $gbot b0 b1 }
        strap $gnet $b0 $b1 [dict get $reach "gate:$gnet"] [dict get $lreach "gate:$gnet"]
    }
    set ylo [expr {$ybot - 0.44}]
    set yhi [expr {$ytop + 0.44}]
    if {$mode eq "stub"} { set ylo [expr {$ybot - $p1 - 0.9}]; set yhi [expr {$ytop + $p1 + 0.9}] }
    return [list $x $ylo $xend $yhi]
}

# A row of poly resistors of one width: each unit {top_net bottom_net}. Returns the row's box.
proc be::resrow {model l units x y {gap 1.2}} {
    set xc $x
    set placed {}
    foreach unit $units {
        set g [place $model "l $l guard 0" $xc $y]
        lassign $g cx cy ww hh
        lappend placed [list $cx $cy $ww $hh $unit]
        set xc [expr {$xc + $ww + $gap}]
    }
    lassign [lindex $placed 0] cx cy ww hh
    set yt [expr {$cy + $hh / 2.0}]
    set yb [expr {$cy - $hh / 2.0}]
    # contact heads are 2.16 um tall at each end; split each head into bands, one per net
    set tops {}
    set bots {}
    foreach p $placed {
        lassign [lindex $p 4] t b
        if {[lsearch $tops $t] < 0} { lappend tops $t }
        if {[lsearch $bots $b] < 0} { lappend bots $b }
    }
    set reach [dict create]
    set lreach [dict create]
    foreach {nets y_head sign} [list $tops $yt -1 $bots $yb 1] {
        set n [llength $nets]
        set h [expr {(1.9 - ($n - 1) * 0.3) / $n}]
        set i 0
        foreach net $nets {
            set b0 [expr {$y_head + $sign * (0.1 + $i * ($h + 0.3))}]
            set b1 [expr {$b0 + $sign * $h}]
            foreach p $placed {
                lassign $p cx cy ww hh unit
                set which [expr {$sign < 0 ? [lindex $unit 0] : [lindex $unit 1]}]
                if {$which ne $net} { continue }
                via1 [expr {$cx - max(0.13, $ww / 2 - 0.1)}] $b0 [expr {$cx + max(0.13, $ww / 2 - 0.1)}] $b1 v
                dict set reach $net [expr {$cx + $ww / 2.0}]
                if {![dict exists $lreach $net]} { dict set lreach $net [expr {$cx - $ww / 2.0}] }
            }
            strap $net $b0 $b1 [dict get $reach $net] [dict get $lreach $net]
            incr i
        }
    }
    return [list $x $yb [expr {$xc - $gap}] $yt]
}

# A tap ring around a box (inner edge $margin outside it). type ptap or ntap; the ring's metal1 is
# strapped to the trunk of $net at its lower-left corner. ntap rings get an n-well over everything.
proc be::ring {type box net {margin 0.7} {tie 1}} {
    lassign $box x0 y0 x1 y1
    set a [expr {$x0 - $margin - 0.17}]
    set b [expr {$y0 - $margin - 0.17}]
    set c [expr {$x1 + $margin + 0.17}]
    set d [expr {$y1 + $margin + 0.17}]
    if {$type eq "ptap"} { set diff psubdiff; set cont psubdiffcont } else { set diff nsubdiff; set cont nsubdiffcont }
    if {$type eq "ntap"} {
        rect nwell [expr {$a - 0.18}] [expr {$b - 0.18}] [expr {$c + 0.18}] [expr {$d + 0.18}]
    }
    set t 0.17
    foreach {p q r s} [list $a $b $c [expr {$b + $t}]  $a [expr {$d - $t}] $c $d \
                            $a $b [expr {$a + $t}] $d  [expr {$c - $t}] $b $c $d] {
        rect $diff $p $q $r $s
        rect locali $p $q $r $s
    }
    # contacts on the four sides, clear of the corners
    set k 0.48
    rect $cont [expr {$a + $k}] $b [expr {$c - $k}] [expr {$b + $t}]
    rect $cont [expr {$a + $k}] [expr {$d - $t}] [expr {$c - $k}] $d
    rect $cont $a [expr {$b + $k}] [expr {$a + $t}] [expr {$d - $k}]
    rect $cont [expr {$c - $t}] [expr {$b + $k}] $c [expr {$d - $k}]
    rect viali [expr {$a + $k}] $b [expr {$c - $k}] [expr {$b + $t}]
    rect viali [expr {$a + $k}] [expr {$d - $t}] [expr {$c - $k}] $d
    rect viali $a [expr {$b + $k}] [expr {$a + $t}] [expr {$d - $k}]
    rect viali [expr {$c - $t}] [expr {$b + $k}] $c [expr {$d - $k}]
    set m 0.03
    foreach {p q r s} [list $a $b $c [expr {$b + $t}]  $a [expr {$d - $t}] $c $d \
                            $a $b [expr {$a + $t}] $d  [expr {$c - $t}] $b $c $d] {
        rect metal1 [expr {$p - $m}] [expr {$q - $m}] [expr {$r + $m}] [expr {$s + $m}]
    }
    # strap the ring at its bottom-left corner (bottom-right when the trunk lies right of the ring;
    # tie 0: not at all, the caller joins the ring's metal1 to its net)
    variable trunk_x
    if {!$tie} {
    } elseif {[dict exists $trunk_x $net] && [dict get $trunk_x $net] > $c} {
        via1 [expr {$c - 0.6}] [expr {$b - $m}] [expr {$c + $m}] [expr {$b + 0.27}] h
        strap $net [expr {$b - $m}] [expr {$b + 0.27}] [expr {$c + $m}] [expr {$c - 0.7}]
    } else {
        via1 [expr {$a - $m}] [expr {$b - $m}] [expr {$a + 0.6}] [expr {$b + 0.27}] h
        strap $net [expr {$b - $m}] [expr {$b + 0.27}] [expr {$a + 0.7}]
    }
    set o [expr {$type eq "ntap" ? 0.18 : 0}]
    return [list [expr {$a - $m - $o}] [expr {$b - $m - $o}] [expr {$c + $m + $o}] [expr {$d + $m + $o}]]
}

# The MiM capacitor with its lower-left at (x, y): the top plate (metal4) goes to the trunk of
# $top_net on a metal4 strap through the plate's middle, the bottom plate (its metal4 strip on the
# right) to the trunk of $bot_net over the top of the capacitor; via3 lands on each trunk.
proc be::mim {w l top_net bot_net x y} {
    variable trunk_x
    variable trunk_y
    lassign [place sky130_fd_pr__cap_mim_m3_1 "w $w l $l" $x $y] cx cy ww hh
    # generator geometry (5 nm units): capm spans x -2646..(w*200-2646), top plate metal4 inside it;
    # bottom-plate metal4 strip at x +2586..+2682 for w=25, y within +-(l/2+0.14)
    set xl [expr {$cx - $ww / 2.0}]
    set xr [expr {$cx + $ww / 2.0}]
    set yt [expr {$cy + $hh / 2.0}]
    variable mim_top_strap [list [expr {$xl - 2.0}] [expr {$cy - 0.4}] [expr {$xl - 1.0}] [expr {$cy + 0.4}]]
    foreach {net y0 y1 xe} [list $top_net [expr {$cy - 0.4}] [expr {$cy + 0.4}] [expr {$xl + 3.0}] \
                                 $bot_net [expr {$yt + 1.0}] [expr {$yt + 1.8}] $xr] {
        set tx [dict get $trunk_x $net]
        rect metal4 [expr {$tx - 0.4}] $y0 $xe $y1
        rect via3 [expr {$tx - 0.2}] [expr {$y0 + 0.05}] [expr {$tx + 0.2}] [expr {$y1 - 0.05}]
        lassign [dict get $trunk_y $net] a b
        dict set trunk_y $net [list [expr {min($a, $y0)}] [expr {max($b, $y1)}]]
    }
    # riser from the bottom-plate strip to the strap above
    rect metal4 [expr {$xr - 0.5}] [expr {$yt - 1.0}] $xr [expr {$yt + 1.8}]
    return [list $xl [expr {$cy - $hh / 2.0}] $xr [expr {$yt + 1.8}]]
}

# A poly resistor drawn as a snake of nx segments of length l (one device; Magic extracts it with the
# segments' and bends' length), lower-left at (x, y). Its first contact head (bottom-left) goes to
# the trunk of $net_a, its last (top-right, nx odd) to the trunk of $net_b, each on a metal2 strap
# at the head's height; the heads carry li only, so each gets an li-metal1 contact and a via1.
# Returns the snake's box.
proc be::snake {model w l nx net_a net_b x y} {
    if {$nx % 2 == 0} { error "be::snake: nx must be odd (the heads at opposite corners)" }
    set g [place $model "w $w l $l nx $nx snake 1 guard 0" $x $y]
    lassign $g cx cy ww hh
    set x0 [expr {$cx - $ww / 2.0}]
    set y0 [expr {$cy - $hh / 2.0}]
    set x1 [expr {$cx + $ww / 2.0}]
    set y1 [expr {$cy + $hh / 2.0}]
    set head 2.16
    foreach {hx0 hy0 hx1 hy1 net} [list $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $head}] $net_a \
                                        [expr {$x1 - $w}] [expr {$y1 - $head}] $x1 $y1 $net_b] {
        rect viali $hx0 [expr {$hy0 + 0.15}] $hx1 [expr {$hy1 - 0.15}]
        rect metal1 [expr {$hx0 - 0.03}] $hy0 [expr {$hx1 + 0.03}] $hy1
        set my [expr {($hy0 + $hy1) / 2.0}]
        via1 [expr {$hx0 + 0.045}] [expr {$my - 0.4}] [expr {$hx1 - 0.045}] [expr {$my + 0.4}] v
        strap $net [expr {$my - 0.4}] [expr {$my + 0.4}] $hx1 $hx0
    }
    return [list $x0 $y0 $x1 $y1]
}


# ---------------------------------------------------------------------------------------------------
# Wide straps and via arrays (for nets that carry milliamperes), multi-finger devices wired column by
# column, device origins. Coordinates in microns.

# metal of level k (0 locali, 1 metal1 .. 5 metal5) and the via from level k to k+1
proc be::metal {k} { return [lindex {locali metal1 metal2 metal3 metal4 metal5} $k] }
proc be::via_up {k} { return [lindex {viali via1 via2 via3 via4} $k] }

# a full via array over a box from metal level lo up to hi: every metal in between painted over the
# box, every via over the box less $in on each side (Magic cuts the array at its pitch)
proc be::vias {x0 y0 x1 y1 lo hi {in 0.06}} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    for {set k $lo} {$k <= $hi} {incr k} { rect [metal $k] $x0 $y0 $x1 $y1 }
    for {set k $lo} {$k < $hi} {incr k} {
        rect [via_up $k] [expr {$x0 + $in}] [expr {$y0 + $in}] [expr {$x1 - $in}] [expr {$y1 - $in}]
    }
}

# the label of a wide strap: net name on the strap's own layer at (x, y), and a line for the
# electromigration check: BE_STRAP <net> <layer> <x> <y>
proc be::strap_label {net layer x y} {
    box values [u [expr {$x - 0.2}]] [u [expr {$y - 0.2}]] [u [expr {$x + 0.2}]] [u [expr {$y + 0.2}]]
    label $net c $layer
    puts [format "BE_STRAP %s %s %.3f %.3f" $net $layer $x $y]
}

# where the origin (0, 0) of a placed instance's cell lies in the parent (the generators draw a
# device centred on its origin: the middle of its diffusion); home is the parent cell
proc be::origin {inst home} {
    select cell $inst
    lassign [box values] px0 py0 px1 py1
    select clear
    set def [instance list celldef $inst]
    load $def -silent
    select top cell
    lassign [box values] dx0 dy0 dx1 dy1
    select clear
    load $home -silent
    return [list [expr {($px0 - $dx0) / 200.0}] [expr {($py0 - $dy0) / 200.0}]]
}

# finger pitch of a generator MOS at this w and l (two probe cells in a scratch cell)
proc be::finger_pitch {gen w l home} {
    set a [unit_width $gen "w $w l $l nf 4 guard 0" $home]
    set b [unit_width $gen "w $w l $l nf 3 guard 0" $home]
    return [expr {round(($a - $b) * 200.0) / 200.0}]
}

# a multi-finger generator MOS with the lower-left of its box at (x, y); params are passed to the
# generator after w, l and nf. Returns a dict: box {x0 y0 x1 y1}, pitch, nf, xc (list of the nf+1
# source/drain column centres), xg (the nf gate centres), d0 d1 (diffusion bottom and top), cx.
# be::place, then the cell moved so that its box's lower-left is exactly at (x, y) (a generator can
# land a fraction of a micron off); returns {cx cy w h}
proc be::place_at {gen params x y} {
    variable nunits
    place $gen $params $x $y
    select cell u$nunits
    move to [u $x] [u $y]
    lassign [box values] x0 y0 x1 y1
    select clear
    return [list [expr {($x0 + $x1) / 400.0}] [expr {($y0 + $y1) / 400.0}] \
                 [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]
}

proc be::fingers {gen w l nf x y params home} {
    variable nunits
    set pitch [finger_pitch $gen $w $l $home]
    set g [place_at $gen "w $w l $l nf $nf $params" $x $y]
    lassign $g cx cy ww hh
    lassign [origin u$nunits $home] ox oy
    set xc {}
    set xg {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend xc [expr {$ox + ($i - $nf / 2.0) * $pitch}]
        if {$i < $nf} { lappend xg [expr {$ox + ($i + 0.5 - $nf / 2.0) * $pitch}] }
    }
    return [dict create box [list [expr {$cx - $ww / 2.0}] [expr {$cy - $hh / 2.0}] [expr {$cx + $ww / 2.0}] [expr {$cy + $hh / 2.0}]] \
                pitch $pitch nf $nf xc $xc xg $xg d0 [expr {$oy - $w / 2.0}] d1 [expr {$oy + $w / 2.0}] cx $ox cy $oy]
}

# via1 strips on source/drain columns: for every column i whose net (nets: one per column, "-" for
# none) is in $want, a via1 0.26 um wide from y0 to y1 (metal1 and metal2 carried 0.05 past it)
proc be::column_vias {dev nets want y0 y1} {
    set i 0
    foreach x [dict get $dev xc] {
        set n [lindex $nets $i]
        incr i
        if {[lsearch -exact $want $n] < 0} { continue }
        via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1 v
    }
}


# ---------------------------------------------------------------------------------------------------
# Devices placed by their origin, gate bars, single via stacks, pins at any rectangle and a greedy
# track allocator for a horizontal routing channel (added for the bbpd floorplan). Microns.

namespace eval be {
    variable size_cache [dict create]    ;# "gen|params" -> {w h ox oy} of a generator unit
    variable pitch_cache [dict create]   ;# "gen|w|l" -> finger pitch
}

# Magic names a generated cell by a short hash of its parameters, and the hash collides (nfet w 2.0
# nf 8 and w 3.0 nf 4 share a name): a generator call whose name exists draws into that cell. This
# returns params for gen, with a tag the generator ignores added where needed, so that its cell
# name is new or names a cell generated with the same parameters.
proc be::gen_name {gen params} {
    set p [magic::gencell_defaults $gen sky130 [dict create {*}$params]]
    set p [dict merge [sky130::${gen}_defaults] $p]
    catch {set p [sky130::${gen}_check $p]}
    if {[dict exists $p gencell]} { set p [dict remove $p gencell] }
    return [list ${gen}_[magic::get_gencell_hash $p] $p]
}
proc be::gen_safe {gen params} {
    for {set k 0} {$k < 8} {incr k} {
        lassign [gen_name $gen $params] name p
        if {[lsearch -exact [cellname list allcells] $name] < 0} { return $params }
        set q [cellname list property $name parameters]
        set same 1
        dict for {key v} $p {
            if {![dict exists $q $key] || [dict get $q $key] ne $v} { set same 0; break }
        }
        if {$same} { return $params }
        # an extra parameter the generator ignores changes the name
        dict set params betag [expr {$k + 1}]
    }
    error "be::gen_safe: no free cell name for $gen $params"
}

# a generator unit's box {w h} and its origin {ox oy} above its lower-left corner (scratch cell,
# cached per generator and parameters). The generators draw a device centred on its origin, so the
# origin is the middle of the box (the def is never loaded: a generator call after loading a
# generated def draws into that def).
proc be::unit_size {gen params home} {
    variable size_cache
    variable nunits
    set key "$gen|$params"
    if {[dict exists $size_cache $key]} { return [dict get $size_cache $key] }
    incr nunits
    set params [gen_safe $gen $params]
    load be_size -silent
    box values 0 0 0 0
    eval magic::gencell sky130::$gen sz$nunits $params
    select cell sz$nunits
    lassign [box values] dx0 dy0 dx1 dy1
    select clear
    load $home -silent
    cellname delete be_size
    set w [expr {($dx1 - $dx0) / 200.0}]
    set h [expr {($dy1 - $dy0) / 200.0}]
    set r [list $w $h [expr {$w / 2.0}] [expr {$h / 2.0}]]
    dict set size_cache $key $r
    return $r
}

# a MOS generator unit (w per finger, nf fingers) placed with its origin (the middle of its
# diffusion) at (cx, cy). Returns a dict: gen w l nf cx cy d0 d1 (diffusion bottom and top), xc (the
# nf+1 source/drain column centres), xg (the nf gate centres), pads (per finger: top, bottom or both,
# where the generator put its gate contact), box {x0 y0 x1 y1}.
proc be::mos_at {gen w l nf cx cy params home} {
    variable pitch_cache
    set p [gen_safe $gen "w $w l $l nf $nf $params"]
    lassign [unit_size $gen $p $home] ww hh ox oy
    place_at $gen $p [expr {$cx - $ox}] [expr {$cy - $oy}]
    if {$nf == 1} {
        set half [expr {$l / 2.0 + 0.145}]
        set xc [list [expr {$cx - $half}] [expr {$cx + $half}]]
        set xg [list $cx]
    } else {
        # finger pitch: the width of 4 fingers less that of 3 (cached)
        set key "$gen|$w|$l"
        if {![dict exists $pitch_cache $key]} {
            set a [lindex [unit_size $gen [gen_safe $gen "w $w l $l nf 4 guard 0"] $home] 0]
            set b [lindex [unit_size $gen [gen_safe $gen "w $w l $l nf 3 guard 0"] $home] 0]
            dict set pitch_cache $key [expr {round(($a - $b) * 200.0) / 200.0}]
        }
        set pitch [dict get $pitch_cache $key]
        set xc {}
        set xg {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend xc [expr {$cx + ($i - $nf / 2.0) * $pitch}]
            if {$i < $nf} { lappend xg [expr {$cx + ($i + 0.5 - $nf / 2.0) * $pitch}] }
        }
    }
    # short gates (l < 0.25) with several fingers alternate their contacts: even fingers below
    set pads {}
    for {set j 0} {$j < $nf} {incr j} {
        if {$l < 0.25 && $nf > 1} { lappend pads [expr {$j % 2 ? "top" : "bottom"}] } else { lappend pads both }
    }
    set x0 [expr {$cx - $ox}]
    set y0 [expr {$cy - $oy}]
    return [dict create gen $gen w $w l $l nf $nf cx $cx cy $cy d0 [expr {$cy - $w / 2.0}] d1 [expr {$cy + $w / 2.0}] \
                xc $xc xg $xg pads $pads box [list $x0 $y0 [expr {$x0 + $ww}] [expr {$y0 + $hh}]]]
}

# tie all gates of a be::mos_at device on one side (top or bottom): a poly strap over the contact
# heads (short multi-finger gates, l < 0.25, whose contacts alternate) and a metal1 bar over the
# contacts.
# Returns the bar {x0 y0 x1 y1}.
proc be::gate_bar {dev side} {
    dict with dev {}
    lassign [pad_band $gen] p0 p1
    if {$side eq "top"} {
        set b0 [expr {$d1 + $p0}]; set b1 [expr {$d1 + $p1}]
        set q0 [expr {$d1 + $p0 - 0.05}]; set q1 [expr {$d1 + $p1 + 0.05}]
    } else {
        set b0 [expr {$d0 - $p1}]; set b1 [expr {$d0 - $p0}]
        set q0 [expr {$d0 - $p1 - 0.05}]; set q1 [expr {$d0 - $p0 + 0.05}]
    }
    if {$l < 0.25 && $nf > 1} {
        rect poly [expr {[lindex $xc 0] + 0.145}] $q0 [expr {[lindex $xc end] - 0.145}] $q1
        set a [expr {[lindex $xc 0] + 0.2}]
        set b [expr {[lindex $xc end] - 0.2}]
    } elseif {$nf == 1} {
        set a [expr {$cx - max(0.145, $l / 2.0 - 0.02)}]
        set b [expr {$cx + max(0.145, $l / 2.0 - 0.02)}]
    } else {
        set a [expr {[lindex $xg 0] - $l / 2.0 + 0.03}]
        set b [expr {[lindex $xg end] + $l / 2.0 - 0.03}]
    }
    rect metal1 $a $b0 $b $b1
    return [list $a $b0 $b $b1]
}

# one via between metal level k and k+1 (1: via1 .. 3: via3) centred at (x, y), w x h, both metals
# carried $ext past it all round
proc be::via {k x y w h {ext 0.05}} {
    set x0 [expr {$x - $w / 2.0}]; set x1 [expr {$x + $w / 2.0}]
    set y0 [expr {$y - $h / 2.0}]; set y1 [expr {$y + $h / 2.0}]
    foreach m [list [metal $k] [metal [expr {$k + 1}]]] {
        rect $m [expr {$x0 - $ext}] [expr {$y0 - $ext}] [expr {$x1 + $ext}] [expr {$y1 + $ext}]
    }
    rect [via_up $k] $x0 $y0 $x1 $y1
}

# vias stacked at (x, y) from metal level lo up to hi, each w x h (at least each via's minimum)
proc be::stack {x y w h lo hi} {
    set mins {0 0.26 0.28 0.32}
    for {set k $lo} {$k < $hi} {incr k} {
        set m [lindex $mins $k]
        via $k $x $y [expr {max($w, $m)}] [expr {max($h, $m)}]
    }
}

# a pin: label and port on a rectangle of a layer (the label sits on its side of the rectangle)
proc be::pin_rect {net index use class layer x0 y0 x1 y1 {side c}} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    label $net $side $layer
    port make $index
    port use $use
    port class $class
}

# tracks of a routing channel, allocated left edge first: segs is a list of {net xmin xmax};
# returns a dict net -> track index (0 the first), with tracks shared by nets whose spans are at
# least $gap apart
proc be::alloc_tracks {segs {gap 1.0}} {
    set order [lsort -real -index 1 $segs]
    set ends {}
    set out [dict create]
    foreach s $order {
        lassign $s net a b
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + $gap > $a} { incr k }
        if {$k == [llength $ends]} { lappend ends $b } else { lset ends $k $b }
        dict set out $net $k
    }
    return $out
}
