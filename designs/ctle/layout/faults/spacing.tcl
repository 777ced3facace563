# planted fault: two metal1 shapes 0.10 um apart (met1.2 asks 0.14), above the capacitor
be::rect metal1 $X0 [expr {$y + 40.0}] [expr {$X0 + 1.0}] [expr {$y + 41.0}]
be::rect metal1 [expr {$X0 + 1.1}] [expr {$y + 40.0}] [expr {$X0 + 2.1}] [expr {$y + 41.0}]
