* ---------------------------------------------------------------------------
* small_kit.spice
* Made-up kit netlist of three levels
* ---------------------------------------------------------------------------
* Small made-up kit: driver uses buffer and inverter, buffer uses inverter.
* The spare cell is never used, and the fets and the diode come from the
* device model library.

.SUBCKT driver IN PAD VDD VSS
XB IN NET VDD VSS buffer
XI NET PAD VDD VSS Inverter
XD PAD VSS sky130_fd_pr__diode_pw2nd_05v5 area=1e12 perim=4e6
.ENDS driver

.SUBCKT spare A B
R1 A B 100
.ENDS

.SUBCKT buffer IN OUT VDD VSS
*.PININFO IN:I OUT:O VDD:B VSS:B
XI1 IN MID VDD VSS inverter
XI2 MID OUT VDD VSS
+ inverter
.ENDS

* Leaf cell
.SUBCKT inverter IN OUT VDD VSS
XP OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5
XN OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0
+ l=0.5 mult=1
.ENDS
