* ------------------------------------------------------------------
*  bad_mult.cir   a multiplier in place of separate units
* ------------------------------------------------------------------
.subckt bad_mult D G S

* pair
XM1   D     G     S     S    sky130_fd_pr__nfet_g5v0d10v5 W=1   L=1
XM2   D     G     S     S    sky130_fd_pr__nfet_g5v0d10v5 W=1   L=1   m=2
.ends
