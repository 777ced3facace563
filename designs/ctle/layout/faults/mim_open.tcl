# planted fault: the peaking capacitor's top plate cut off from s1 (a 1 um gap in its metal4 strap)
lassign $be::mim_top_strap x0 y0 x1 y1
box values [be::u $x0] [be::u [expr {$y0 - 0.2}]] [be::u $x1] [be::u [expr {$y1 + 0.2}]]
erase metal4
