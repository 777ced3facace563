# planted fault: the p-tap guard ring around the input pair broken by a 1 um gap in its left side
lassign $pair_ring x0 y0 x1 y1
set ym [expr {($y0 + $y1) / 2.0}]
box values [be::u [expr {$x0 - 0.1}]] [be::u [expr {$ym - 0.5}]] [be::u [expr {$x0 + 0.4}]] [be::u [expr {$ym + 0.5}]]
erase psubdiff
erase psubdiffcont
