* ------------------------------------------------------------------
*  wg_cmfb.cir   differential-difference common-mode sensor
* ------------------------------------------------------------------
.subckt wg_cmfb VDD VSS OUTP OUTN VCM ICMFB CMO

* tail reference
XMT0   ICMFB ICMFB VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4    L=2
XMT1   TA    ICMFB VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=2    $ half of ICMFB each
XMT2   TB    ICMFB VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=2

* sense pairs
XMA1   SX    OUTP  TA    VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4    $ 0.2 V overdrive, linear over 1 Vpp and enough gain for 30 mV of CM error
XMA2   SY    VCM   TA    VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4
XMB1   SX    OUTN  TB    VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4
XMB2   SY    VCM   TB    VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4

* loads
XMX0   SX    SX    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=2    L=2
XMY0   SY    SY    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=2    L=2

* output diode
XMX1   XD    SX    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=2    L=2
XMX2   CMO   CMO   XD    XD   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=2    $ level shift: XMX1 sees about 1.3 V at 3.6 V, not 2.75 V, so little impact-ionisation current
XMO    CMO   CMO   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4    L=2    $ low-impedance CMO, no second slow pole

* ------------------------------------------------------------------
*  estimated wire loads, 0.1 fF per um of route
* ------------------------------------------------------------------
* across several groups or an array, 100 um
CWTA   TA   VSS   10f   $ estimated wire load
CWTB   TB   VSS   10f   $ estimated wire load
CWSX   SX   VSS   10f   $ estimated wire load
CWSY   SY   VSS   10f   $ estimated wire load

* inside one group, 20 um
CWXD   XD   VSS   2f    $ estimated wire load
.ends
