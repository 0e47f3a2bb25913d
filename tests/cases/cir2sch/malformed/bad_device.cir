* ------------------------------------------------------------------
*  bad_device.cir   a core device in a cell source
* ------------------------------------------------------------------
.subckt bad_device D G S
XM1   D     G     S     S    sky130_fd_pr__nfet_g5v0d10v5 W=1   L=1
XM2   D     G     S     S    sky130_fd_pr__nfet_01v8      W=1   L=0.15
.ends
