* ------------------------------------------------------------------
*  wg_fcasc.cir   complementary folded cascode, fully differential
* ------------------------------------------------------------------
.subckt wg_fcasc VDD VSS DNP DNN DPP DPN ICN ICP IFOLD RH RHB CMI OUTP OUTN

* branch reference
XMB0   IFOLD IFOLD VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=2    $ unit top source, 5 uA
XMB1   BN    IFOLD VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=2
XMB2   BN    BN    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4    L=2    $ unit bottom sink, 5 uA
XMB3   CN    IFOLD VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=2
XMB4   CN    CN    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1    L=2    $ Vgs of a cascode plus 0.25 V for the sink
XMB5   CP    BN    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4    L=2
XMB6   CP    CP    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1.8  L=2    $ Vsg of a cascode plus 0.3 V for the source

* pair-current copies
XMQN   ICN   ICN   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=2    $ carries I_N/3 of one unit
XMQP0  ICP   ICP   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=2    $ carries I_P/3 of one unit
XMQP1  QP    ICP   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=2
XMQP2  QP    QP    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=2

* unit 1 top, each side I_C plus half the N-pair current
XMT1P  DNN   IFOLD VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=2
XMT1N  DNP   IFOLD VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=2
XMU1P  DNN   ICN   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=12   L=2    $ 3/2 of ICN is half the unit's N-pair current
XMU1N  DNP   ICN   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=12   L=2
XMC1P  OUTP  CP    DNN   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=1
XMC1N  OUTN  CP    DNP   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=1

* unit 1 bottom, each side I_C from the CMFB plus half the P-pair current
XMK1P  OUTP  CN    DPN   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4    L=1
XMK1N  OUTN  CN    DPP   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4    L=1
XMF1P  DPN   CMI   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=8    L=2    $ all of I_C, 5 uA when CMO carries 2.5 uA, for CM accuracy in the low range
XMF1N  DPP   CMI   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=8    L=2
XMV1P  DPN   QP    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=3    L=2    $ 3/2 of ICP is half the unit's P-pair current
XMV1N  DPP   QP    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=3    L=2

* units 2 to 4 top
XMT2P  DNN   BPS   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=2
XMT2N  DNP   BPS   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=2
XMU2P  DNN   QNS   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=12   L=2
XMU2N  DNP   QNS   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=12   L=2
XMC2P  OUTP  CPS   DNN   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=1
XMC2N  OUTN  CPS   DNP   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=1
XMT3P  DNN   BPS   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=2
XMT3N  DNP   BPS   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=2
XMU3P  DNN   QNS   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=12   L=2
XMU3N  DNP   QNS   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=12   L=2
XMC3P  OUTP  CPS   DNN   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=1
XMC3N  OUTN  CPS   DNP   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=1
XMT4P  DNN   BPS   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=2
XMT4N  DNP   BPS   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=2
XMU4P  DNN   QNS   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=12   L=2
XMU4N  DNP   QNS   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=12   L=2
XMC4P  OUTP  CPS   DNN   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=1
XMC4N  OUTN  CPS   DNP   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=1

* units 2 to 4 bottom, 0.7 I_C fixed and 0.3 I_C from the CMFB, which
* keeps the high range's CMFB crossover below the fold pole
XMK2P  OUTP  CNS   DPN   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4    L=1
XMK2N  OUTN  CNS   DPP   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4    L=1
XMS2P  DPN   BNS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2.8  L=2
XMS2N  DPP   BNS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2.8  L=2
XMF2P  DPN   CMS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2.4  L=2
XMF2N  DPP   CMS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2.4  L=2
XMV2P  DPN   QPS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=3    L=2
XMV2N  DPP   QPS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=3    L=2
XMK3P  OUTP  CNS   DPN   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4    L=1
XMK3N  OUTN  CNS   DPP   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4    L=1
XMS3P  DPN   BNS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2.8  L=2
XMS3N  DPP   BNS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2.8  L=2
XMF3P  DPN   CMS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2.4  L=2
XMF3N  DPP   CMS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2.4  L=2
XMV3P  DPN   QPS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=3    L=2
XMV3N  DPP   QPS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=3    L=2
XMK4P  OUTP  CNS   DPN   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4    L=1
XMK4N  OUTN  CNS   DPP   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4    L=1
XMS4P  DPN   BNS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2.8  L=2
XMS4N  DPP   BNS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2.8  L=2
XMF4P  DPN   CMS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2.4  L=2
XMF4N  DPP   CMS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2.4  L=2
XMV4P  DPN   QPS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=3    L=2
XMV4N  DPP   QPS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=3    L=2

* range switches, PMOS gate lines
XMW1   BPS   RHB   IFOLD VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1    L=0.5
XMW2   BPS   RH    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1    L=0.5
XMW3   QNS   RHB   ICN   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1    L=0.5
XMW4   QNS   RH    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1    L=0.5
XMW5   CPS   RHB   CP    VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1    L=0.5
XMW6   CPS   RH    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1    L=0.5

* range switches, NMOS gate lines
XMW7   BNS   RH    BN    VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1    L=0.5
XMW8   BNS   RHB   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1    L=0.5
XMW9   CMS   RH    CMI   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1    L=0.5
XMW10  CMS   RHB   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1    L=0.5
XMW11  QPS   RH    QP    VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1    L=0.5
XMW12  QPS   RHB   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1    L=0.5
XMW13  CNS   RH    CN    VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1    L=0.5
XMW14  CNS   RHB   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1    L=0.5

* ------------------------------------------------------------------
*  estimated wire loads, 0.1 fF per um of route
* ------------------------------------------------------------------
* across several groups or an array, 100 um
CWBN    BN    VSS   10f   $ estimated wire load
CWCN    CN    VSS   10f   $ estimated wire load
CWCP    CP    VSS   10f   $ estimated wire load
CWQP    QP    VSS   10f   $ estimated wire load
CWBPS   BPS   VSS   10f   $ estimated wire load
CWQNS   QNS   VSS   10f   $ estimated wire load
CWCPS   CPS   VSS   10f   $ estimated wire load
CWCNS   CNS   VSS   10f   $ estimated wire load
CWBNS   BNS   VSS   10f   $ estimated wire load
CWCMS   CMS   VSS   10f   $ estimated wire load
CWQPS   QPS   VSS   10f   $ estimated wire load
.ends
