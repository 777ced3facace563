# planted fault: one Q8 unit's emitter opened, the via1 between its emitter (metal1) and its VBE8 track
# (metal2) taken out (the lower-left unit of the 3 x 3 core; both metals stay): the unit's emitter
# floats, Q8 has seven units
lassign [dict get $tm::marks q8_via] x0 y0 x1 y1
box values [be::u $x0] [be::u $y0] [be::u $x1] [be::u $y1]
erase via1
paint metal1
paint metal2
