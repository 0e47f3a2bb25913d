* ------------------------------------------------------------------
*  bad_pins.cir   a MOS line with three pins
* ------------------------------------------------------------------
.subckt bad_pins D G S

XM1   D     G     S          sky130_fd_pr__nfet_g5v0d10v5 W=1   L=1
.ends
