* ------------------------------------------------------------------
*  bad_load.cir   a capacitor that is not a wire load
* ------------------------------------------------------------------
.subckt bad_load D G S
XM1   D     G     S     S    sky130_fd_pr__nfet_g5v0d10v5 W=1   L=1
C1    D     S     1p         $ compensation
.ends
