* ------------------------------------------------------------------
*  ex_sensor.cir   common-mode sensor, one of every device
* ------------------------------------------------------------------
.subckt ex_sensor VDD VSS OUTP OUTN VCM ICMFB CMO

* sense pairs
XM1   A     OUTP  TAIL1 VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4   L=2        $ long L keeps the pairs linear over 1 Vpp
XM2   B     VCM   TAIL1 VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4   L=2
XM3   A     OUTN  TAIL1 VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4   L=2
XM4   B     VCM   TAIL1 VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4   L=2

* loads and tail
XM5   A     A     VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8   L=1   nf=2
XM6   B     A     VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8   L=1   nf=2
XM7   TAIL1 ICMFB VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=4
XR1   B     CMO   VSS        sky130_fd_pr__res_high_po_0p35 L=20       $ sets the output swing of the sensor
XR2   CMO   VSS   VSS        sky130_fd_pr__res_high_po      W=1   L=10
XC1   CMO   VSS              sky130_fd_pr__cap_mim_m3_1     W=10  L=10  MF=1
C1    A     VSS   15f        $ estimated wire load
.ends
