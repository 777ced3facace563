# planted fault: one metal3 spacing cut below the rule, no short: a bump 0.45 um wide on the right side
# of the vp trunk, 2 um long, 0.15 um from the vn trunk (met3.2 asks 0.3)
set ym [expr {$yd_a + 10.0}]
be::rect metal3 [expr {$XT(vp) + 0.3}] [expr {$ym - 1.0}] [expr {$XT(vn) - 0.45}] [expr {$ym + 1.0}]
