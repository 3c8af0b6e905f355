* ---------------------------------------------------------------------------
* magic_cell.spice
* Inverter with magic's unlabelled net names
* ---------------------------------------------------------------------------
.subckt magic_cell in out vdd vss
X0 a_27_47# in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 a_27_47# in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 out a_27_47# vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 out a_27_47# vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
C0 a_27_47# vss 1.2f
R0 out a_105_12# 8.2
C1 a_105_12# vss 0.9f
Xtie unused_port vss tie_pair
.ends

* Both ports reach no device, so neither is a net of the simulator
.subckt tie_pair a b
.ends

Vdd  vdd  0  1.8
Vin  in   0  pwl(0 0 10p 1.8)
Xdut in out vdd 0 magic_cell
Cload out 0 5f
.end
