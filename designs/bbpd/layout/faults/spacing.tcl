# planted fault: one metal3 spacing cut below the rule, no short: a bump 0.15 um wide on the right side
# of UPP's riser, 2 um long, 0.15 um from UPN's riser (met3.2 asks 0.3)
lassign $f_space xp xn y
be::rect metal3 [expr {$xp + 0.2}] [expr {$y - 1.0}] [expr {$xn - 0.35}] [expr {$y + 1.0}]
