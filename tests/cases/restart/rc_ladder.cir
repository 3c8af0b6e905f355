* ---------------------------------------------------------------------------
* rc_ladder.cir
* Two RC sections with a magic-style middle net, stepped at time zero
* ---------------------------------------------------------------------------
Vin   in   0   pwl(0 0 1p 1)
Xrc   in   out  ladder

.subckt ladder in out
R1  in        a_27_47#  1k
C1  a_27_47#  0         1p
R2  a_27_47#  out       1k
C2  out       0         1p
.ends
.end
