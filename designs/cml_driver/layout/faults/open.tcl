# planted fault: the net vdiv opened, its trunk (metal3, right channel) cut 1 um tall midway between
# RA's foot and RB's head: RA's vdiv end on one side, RB's and O2's gate on the other
lassign $f_vdiv tx y0 y1
set ym [expr {($y0 + $y1) / 2.0}]
box values [be::u [expr {$tx - 0.4}]] [be::u [expr {$ym - 0.5}]] [be::u [expr {$tx + 0.4}]] [be::u [expr {$ym + 0.5}]]
erase metal3
