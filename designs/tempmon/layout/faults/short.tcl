# planted fault: vp shorted to vn, one metal3 piece (1 um tall) across the 0.6 um gap between their
# trunks in the channel, where the spacing fault puts its bump
set ym [expr {$yd_a + 10.0}]
be::rect metal3 [expr {$XT(vp) + 0.3}] [expr {$ym - 0.5}] [expr {$XT(vn) - 0.3}] [expr {$ym + 0.5}]
