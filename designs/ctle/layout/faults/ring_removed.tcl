# planted fault: the p-tap guard ring around the input pair taken out (its tap diffusion and
# contacts erased; the metal above it stays)
lassign $pair_ring x0 y0 x1 y1
box values [be::u $x0] [be::u $y0] [be::u $x1] [be::u $y1]
erase psubdiff
erase psubdiffcont
