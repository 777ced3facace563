# planted fault: UPP shorted to VDD, one via3 (0.32 um) where UPP's metal3 riser passes under the VDD
# strap (metal4) on its way to the pin
lassign $f_upp x y
be::rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
