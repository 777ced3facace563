# planted fault: the net rp opened, its channel track (metal2) cut 1 um wide midway between XUP and
# XRS: XRS's output QP (with its loads and spine) on one side, XUP's AP gates on the other, floating
set xm [expr {($X(XUP) + $X(XRS)) / 2.0}]
set ym $TRACK_Y(rp)
box values [be::u [expr {$xm - 0.5}]] [be::u [expr {$ym - 0.15}]] [be::u [expr {$xm + 0.5}]] [be::u [expr {$ym + 0.15}]]
erase metal2
