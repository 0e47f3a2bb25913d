* ------------------------------------------------------------------
*  bad_element.cir   a plain SPICE resistor in a cell source
* ------------------------------------------------------------------
.subckt bad_element D G S
XM1   D     G     S     S    sky130_fd_pr__nfet_g5v0d10v5 W=1   L=1

R1    D     S     10k
.ends
