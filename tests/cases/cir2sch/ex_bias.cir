* ------------------------------------------------------------------
*  ex_bias.cir   mirror bank with fingers and continuations
* ------------------------------------------------------------------
.subckt ex_bias VDD VSS IREF
+ NB PB

* reference diode
* kept separate from the bank
XMREF NB    NB    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=4   nf=1   mult=1

* unit bank
XMU0  PB    NB    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=4   m=1
XMU1  PB    NB    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=4
XMU2  PB    NB    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=4
XMU3  PB    NB    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=4
XMU4  PB    NB    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5
+                            W=2   L=4                              $ fifth unit wraps to a second row
XMP   PB    PB    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=6   L=2   nf=3

* source degeneration
XR1   IREF  NB    VSS        sky130_fd_pr__res_high_po_1p41 L=14.1
XR2   IREF  NB    VSS        sky130_fd_pr__res_high_po_5p73 L=5.73
XC2   NB    VSS              sky130_fd_pr__cap_mim_m3_1     W=5   L=8   MF=1
CW    PB    VSS   2.5f       $ estimated wire load
.ends
