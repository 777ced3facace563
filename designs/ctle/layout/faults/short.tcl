# planted fault: OUTN shorted to VDD, a metal1 strip over the first load resistor joining its heads
lassign $rd_box x0 y0 x1 y1
be::rect metal1 [expr {$x0 + 0.4}] [expr {$y0 + 0.5}] [expr {$x0 + 0.8}] [expr {$y1 - 0.5}]
