* ------------------------------------------------------------------
*  wg_input.cir   complementary input pairs with square-root gm control
* ------------------------------------------------------------------
.subckt wg_input VDD VSS INP INN ITAIL RH RHB DNP DNN DPP DPN ICN ICP

* tail reference
XMPR   ITAIL ITAIL VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=16   L=4   $ L = 4 um holds the P tail current within 5 % over the P-only range

* unit 1 pairs
XMN1A  DNP   INP   SN1   SN1  sky130_fd_pr__nfet_g5v0d10v5 W=5.2  L=4   $ four times the first cut's gate area, same W/L
XMN1B  DNN   INN   SN1   SN1  sky130_fd_pr__nfet_g5v0d10v5 W=5.2  L=4
XMP1A  DPP   INP   SP1   SP1  sky130_fd_pr__pfet_g5v0d10v5 W=14   L=4   $ gm of the N pair at 3 I_T
XMP1B  DPN   INN   SP1   SP1  sky130_fd_pr__pfet_g5v0d10v5 W=14   L=4

* P-pair replica
XMRA   RD    INP   SP1   SP1  sky130_fd_pr__pfet_g5v0d10v5 W=14   L=4   $ a copy of the pair device, interleaved with it
XMRB   RD    INN   SP1   SP1  sky130_fd_pr__pfet_g5v0d10v5 W=14   L=4

* replica current to the loop
XMRN0A RD    RD    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=16   L=4   $ low diode voltage keeps the replica saturated at CM 0.1 V
XMRN0B RD    RD    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=16   L=4
XMRN0C RD    RD    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=16   L=4
XMRN1  RQ    RD    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=16   L=4   $ I_P/3 to the loop
XMRP0A RQ    RQ    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=4   $ XMRP0 and XMRP1 in halves, drawn ABBA
XMRP0B RQ    RQ    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=4
XMRP1A RP    RQ    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=4
XMRP1B RP    RQ    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=4

* unit 1 P tail, 3 I_T for the pair and 3 I_T for the replica
XMTP1A SP1   ITAIL VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=16   L=4
XMTP1B SP1   ITAIL VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=16   L=4
XMTP1C SP1   ITAIL VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=16   L=4
XMTP1D SP1   ITAIL VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=16   L=4
XMTP1E SP1   ITAIL VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=16   L=4
XMTP1F SP1   ITAIL VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=16   L=4

* unit 1 N tail, three parts of the master's size
XMTN1A SN1   NT    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4
XMTN1B SN1   NT    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4
XMTN1C SN1   NT    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4

* unit 2 pairs and tails
XMN2A  DNP   INP   SN2   SN2  sky130_fd_pr__nfet_g5v0d10v5 W=5.2  L=4
XMN2B  DNN   INN   SN2   SN2  sky130_fd_pr__nfet_g5v0d10v5 W=5.2  L=4
XMP2A  DPP   INP   SP2   SP2  sky130_fd_pr__pfet_g5v0d10v5 W=14   L=4
XMP2B  DPN   INN   SP2   SP2  sky130_fd_pr__pfet_g5v0d10v5 W=14   L=4
XMTP2A SP2   PTS   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=16   L=4
XMTP2B SP2   PTS   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=16   L=4
XMTP2C SP2   PTS   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=16   L=4
XMTN2A SN2   NTS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4
XMTN2B SN2   NTS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4
XMTN2C SN2   NTS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4

* unit 3 pairs and tails
XMN3A  DNP   INP   SN3   SN3  sky130_fd_pr__nfet_g5v0d10v5 W=5.2  L=4
XMN3B  DNN   INN   SN3   SN3  sky130_fd_pr__nfet_g5v0d10v5 W=5.2  L=4
XMP3A  DPP   INP   SP3   SP3  sky130_fd_pr__pfet_g5v0d10v5 W=14   L=4
XMP3B  DPN   INN   SP3   SP3  sky130_fd_pr__pfet_g5v0d10v5 W=14   L=4
XMTP3A SP3   PTS   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=16   L=4
XMTP3B SP3   PTS   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=16   L=4
XMTP3C SP3   PTS   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=16   L=4
XMTN3A SN3   NTS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4
XMTN3B SN3   NTS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4
XMTN3C SN3   NTS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4

* unit 4 pairs and tails
XMN4A  DNP   INP   SN4   SN4  sky130_fd_pr__nfet_g5v0d10v5 W=5.2  L=4
XMN4B  DNN   INN   SN4   SN4  sky130_fd_pr__nfet_g5v0d10v5 W=5.2  L=4
XMP4A  DPP   INP   SP4   SP4  sky130_fd_pr__pfet_g5v0d10v5 W=14   L=4
XMP4B  DPN   INN   SP4   SP4  sky130_fd_pr__pfet_g5v0d10v5 W=14   L=4
XMTP4A SP4   PTS   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=16   L=4
XMTP4B SP4   PTS   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=16   L=4
XMTP4C SP4   PTS   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=16   L=4
XMTN4A SN4   NTS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4
XMTN4B SN4   NTS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4
XMTN4C SN4   NTS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4

* range switches, units 2 to 4
XMSP1  PTS   RHB   ITAIL VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1    L=0.5
XMSP2  PTS   RH    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1    L=0.5
XMSN1  NTS   RH    NT    VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1    L=0.5
XMSN2  NTS   RHB   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1    L=0.5

* translinear loop references
XMRC   LA    ITAIL VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=16   L=4
XMRD   LS    ITAIL VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=16   L=4

* translinear loop
XML1A  LA    LA    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1.6  L=16  $ strong inversion, L = 16 um keeps edge effects out of the loop constant
XML1B  LA    LA    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1.6  L=16
XML1C  LA    LA    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1.6  L=16
XML2A  VSS   LA    LS    LS   sky130_fd_pr__pfet_g5v0d10v5 W=1.6  L=7.2 $ same K as the NMOS loop devices
XML2B  VSS   LA    LS    LS   sky130_fd_pr__pfet_g5v0d10v5 W=1.6  L=7.2
XML2C  VSS   LA    LS    LS   sky130_fd_pr__pfet_g5v0d10v5 W=1.6  L=7.2
XML4   RP    RP    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1.5  L=16  $ W of ML4 and ML3 sets the N residual, centred on the transient CM sweep
XML3   NL    RP    LS    LS   sky130_fd_pr__pfet_g5v0d10v5 W=2    L=7.2
XML5   NL    NL    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=6   $ 0.3 V overdrive near I_T for matching

* I_N returned to the loop node, FB at three times the loop current
XMF1A  FB    NL    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=6
XMF1B  FB    NL    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=6
XMF1C  FB    NL    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=6
XMF2A  FB    FB    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=4   $ carries the unit's I_N; W/L = 2 keeps XMF3 saturated in the handover at ss_cold
XMF2B  FB    FB    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=4
XMF2C  FB    FB    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=4
XMF3   LS    FB    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=4   $ returns I_N/3 so that ML2 carries I_T

* N tail master, fed through the clamp device XMK2
XMK4A  NY    FB    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=4
XMK4B  NY    FB    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=4
XMK4C  NY    FB    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=8    L=4
XMK2A  NY    NK    NT    VSS  sky130_fd_pr__nfet_g5v0d10v5 W=8    L=4   $ triode below 3 I_T, saturates at 3 I_T, so NT carries min(I_N, 3 I_T)
XMK2B  NY    NK    NT    VSS  sky130_fd_pr__nfet_g5v0d10v5 W=8    L=4
XMK2C  NY    NK    NT    VSS  sky130_fd_pr__nfet_g5v0d10v5 W=8    L=4
XMK5A  NT    NT    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4   $ one part a tail part, 1:1 with every unit's tail
XMK5B  NT    NT    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4
XMK5C  NT    NT    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4
XMCN   ICN   NT    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4
XMCP   ICP   RD    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=16   L=4

* clamp reference, 3 I_T through copies of XMK2 over copies of XMK5
XMRKA  NK    ITAIL VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=17   L=4   $ 6 % over I_T sets the N-only gm to the P-only gm
XMRKB  NK    ITAIL VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=17   L=4
XMRKC  NK    ITAIL VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=17   L=4
XMK0A  NK    NK    NKS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=8    L=4
XMK0B  NK    NK    NKS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=8    L=4
XMK0C  NK    NK    NKS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=8    L=4
XMK7A  NKS   NKS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4
XMK7B  NKS   NKS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4
XMK7C  NKS   NKS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=4

* power-on detector
XMD1   PX    PX    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1    L=1
XMD2A  PX    VDD   PD1   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20
XMD2B  PD1   VDD   PD2   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20
XMD2C  PD2   VDD   PD3   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20
XMD2D  PD3   VDD   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20
XMD3   PY    PX    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1    L=1
XMD4A  PY    VSS   PU1   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20
XMD4B  PU1   VSS   PU2   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20
XMD4C  PU2   VSS   PU3   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20
XMD4D  PU3   VSS   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20
XMI1   PZ    PY    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1    L=0.5
XMI2   PZ    PY    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1    L=0.5
XMI3   POR   PZ    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 W=1    L=0.5
XMI4   POR   PZ    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1    L=0.5

* power-up switch
XMSU   LS    POR   NL    VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1    L=1

.ends
