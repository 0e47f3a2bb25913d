* ------------------------------------------------------------------
*  wg_bias.cir   reference mirrors and 5-bit tail trim DAC
* ------------------------------------------------------------------
.subckt wg_bias VDD VSS IREF RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ITAIL IFOLD ICMFB RH RHB

* reference diode
XMCREF     IREF    IREF    NREF    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=16   L=2   $ 1 um per 0.625 uA, the density of every NMOS cascode
XMREF0     NREF    NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10  $ DAC unit density, so one cascode rail suits both
XMREF1     NREF    NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMREF2     NREF    NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMREF3     NREF    NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMREF4     NREF    NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMREF5     NREF    NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMREF6     NREF    NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMREF7     NREF    NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMREF8     NREF    NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMREF9     NREF    NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMREF10    NREF    NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMREF11    NREF    NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMREF12    NREF    NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMREF13    NREF    NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMREF14    NREF    NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMREF15    NREF    NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10

* fold sink
XMCFOLD    IFOLD   IREF    FOLDS   VSS    sky130_fd_pr__nfet_g5v0d10v5 W=8    L=2
XMFOLD0    FOLDS   NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMFOLD1    FOLDS   NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMFOLD2    FOLDS   NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMFOLD3    FOLDS   NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMFOLD4    FOLDS   NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMFOLD5    FOLDS   NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMFOLD6    FOLDS   NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMFOLD7    FOLDS   NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10

* link to the DAC
XMCLINK    PLINK   IREF    LINKS   VSS    sky130_fd_pr__nfet_g5v0d10v5 W=3    L=2
XMLINK0    LINKS   NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMLINK1    LINKS   NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMLINK2    LINKS   NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMPLINKD   PLINK   PLINK   VDD     VDD    sky130_fd_pr__pfet_g5v0d10v5 W=10   L=8   $ long L for matching of the 1:1 link
XMPLINK    LINKP   PLINK   VDD     VDD    sky130_fd_pr__pfet_g5v0d10v5 W=10   L=8
XMPCLINK   NUNIT   PCAS    LINKP   LINKP  sky130_fd_pr__pfet_g5v0d10v5 W=40   L=1

* PMOS cascode bias
XMBIAS0    PCAS    NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMBIAS1    PCAS    NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMBIAS2    PCAS    NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMPBIAS    PBIAS   PBIAS   VDD     VDD    sky130_fd_pr__pfet_g5v0d10v5 W=10   L=8
XMPCAS     PCAS    PCAS    PBIAS   PBIAS  sky130_fd_pr__pfet_g5v0d10v5 W=40   L=1   $ low Vsg, so the stack leaves 0.4 V for the sink at 3.0 V

* common-mode sensor source
XMCCMFB    PCMFB   IREF    CMFBS   VSS    sky130_fd_pr__nfet_g5v0d10v5 W=4    L=2
XMCMFB0    CMFBS   NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMCMFB1    CMFBS   NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMCMFB2    CMFBS   NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMCMFB3    CMFBS   NREF    VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=5    L=10
XMPCMFBD   PCMFB   PCMFB   VDD     VDD    sky130_fd_pr__pfet_g5v0d10v5 W=10   L=8
XMPCMFB0   CMFBP   PCMFB   VDD     VDD    sky130_fd_pr__pfet_g5v0d10v5 W=10   L=8
XMPCMFB1   CMFBP   PCMFB   VDD     VDD    sky130_fd_pr__pfet_g5v0d10v5 W=10   L=8
XMPCCMFB   ICMFB   PCAS    CMFBP   CMFBP  sky130_fd_pr__pfet_g5v0d10v5 W=100  L=1

* DAC reference, N0 + 16 units
XMUNIT0    NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10  $ 39.1 nA a unit, small gates so the DAC is up within 1 us of the supply
XMUNIT1    NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT2    NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT3    NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT4    NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT5    NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT6    NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT7    NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT8    NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT9    NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT10   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT11   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT12   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT13   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT14   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT15   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT16   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT17   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT18   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT19   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT20   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT21   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT22   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT23   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT24   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT25   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT26   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT27   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT28   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT29   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT30   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT31   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT32   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT33   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT34   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT35   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT36   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT37   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT38   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT39   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT40   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT41   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT42   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT43   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT44   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT45   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT46   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMUNIT47   NUNIT   NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10

* tail cascode
XMCTAIL    ITAIL   IREF    SUM     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=3    L=2   $ reference cascode density at code 16

* always-on units, N0 = 32 so that a code step stays under 2 % of gm
XMON0      SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON1      SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON2      SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON3      SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON4      SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON5      SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON6      SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON7      SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON8      SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON9      SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON10     SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON11     SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON12     SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON13     SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON14     SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON15     SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON16     SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON17     SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON18     SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON19     SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON20     SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON21     SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON22     SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON23     SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON24     SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON25     SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON26     SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON27     SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON28     SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON29     SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON30     SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMON31     SUM     NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10

* bit 0 units
XMSW0      SUM     SW0     DAC0    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1    L=0.5
XMBIT0_0   DAC0    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10

* bit 1 units
XMSW1      SUM     SW1     DAC1    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1    L=0.5
XMBIT1_0   DAC1    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT1_1   DAC1    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10

* bit 2 units
XMSW2      SUM     SW2     DAC2    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1    L=0.5
XMBIT2_0   DAC2    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT2_1   DAC2    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT2_2   DAC2    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT2_3   DAC2    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10

* bit 3 units
XMSW3      SUM     SW3     DAC3    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1    L=0.5
XMBIT3_0   DAC3    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT3_1   DAC3    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT3_2   DAC3    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT3_3   DAC3    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT3_4   DAC3    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT3_5   DAC3    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT3_6   DAC3    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT3_7   DAC3    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10

* bit 4 units
XMSW4      SUM     SW4     DAC4    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1    L=0.5
XMBIT4_0   DAC4    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT4_1   DAC4    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT4_2   DAC4    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT4_3   DAC4    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT4_4   DAC4    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT4_5   DAC4    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT4_6   DAC4    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT4_7   DAC4    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT4_8   DAC4    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT4_9   DAC4    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT4_10  DAC4    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT4_11  DAC4    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT4_12  DAC4    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT4_13  DAC4    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT4_14  DAC4    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10
XMBIT4_15  DAC4    NUNIT   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=10

* trim buffers
XMTN0      TRIMB0  TRIM0   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=4   $ long L limits the current while an input sits at mid-rail
XMTP0      TRIMB0  TRIM0   VDD     VDD    sky130_fd_pr__pfet_g5v0d10v5 W=1.5  L=4
XMSN0      SW0     TRIMB0  VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=2
XMSP0      SW0     TRIMB0  VDD     VDD    sky130_fd_pr__pfet_g5v0d10v5 W=1.5  L=2
XMTN1      TRIMB1  TRIM1   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=4
XMTP1      TRIMB1  TRIM1   VDD     VDD    sky130_fd_pr__pfet_g5v0d10v5 W=1.5  L=4
XMSN1      SW1     TRIMB1  VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=2
XMSP1      SW1     TRIMB1  VDD     VDD    sky130_fd_pr__pfet_g5v0d10v5 W=1.5  L=2
XMTN2      TRIMB2  TRIM2   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=4
XMTP2      TRIMB2  TRIM2   VDD     VDD    sky130_fd_pr__pfet_g5v0d10v5 W=1.5  L=4
XMSN2      SW2     TRIMB2  VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=2
XMSP2      SW2     TRIMB2  VDD     VDD    sky130_fd_pr__pfet_g5v0d10v5 W=1.5  L=2
XMTN3      TRIMB3  TRIM3   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=4
XMTP3      TRIMB3  TRIM3   VDD     VDD    sky130_fd_pr__pfet_g5v0d10v5 W=1.5  L=4
XMSN3      SW3     TRIMB3  VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=2
XMSP3      SW3     TRIMB3  VDD     VDD    sky130_fd_pr__pfet_g5v0d10v5 W=1.5  L=2
XMTN4      TRIMB4  TRIM4   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=4
XMTP4      TRIMB4  TRIM4   VDD     VDD    sky130_fd_pr__pfet_g5v0d10v5 W=1.5  L=4
XMSN4      SW4     TRIMB4  VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=2
XMSP4      SW4     TRIMB4  VDD     VDD    sky130_fd_pr__pfet_g5v0d10v5 W=1.5  L=2

* range buffers
XMRN0      RANGEB  RANGE   VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=4
XMRP0      RANGEB  RANGE   VDD     VDD    sky130_fd_pr__pfet_g5v0d10v5 W=1.5  L=4
XMRN1      RH      RANGEB  VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1    L=1
XMRP1      RH      RANGEB  VDD     VDD    sky130_fd_pr__pfet_g5v0d10v5 W=3    L=1
XMRN2      RHB     RH      VSS     VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1    L=1
XMRP2      RHB     RH      VDD     VDD    sky130_fd_pr__pfet_g5v0d10v5 W=3    L=1

* ------------------------------------------------------------------
*  estimated wire loads, 0.1 fF per um of route
* ------------------------------------------------------------------
* across several groups or an array, 100 um
CWNREF     NREF     VSS   10f   $ estimated wire load
CWFOLDS    FOLDS    VSS   10f   $ estimated wire load
CWNUNIT    NUNIT    VSS   10f   $ estimated wire load
CWPCAS     PCAS     VSS   10f   $ estimated wire load
CWSUM      SUM      VSS   10f   $ estimated wire load
CWSW0      SW0      VSS   10f   $ estimated wire load
CWSW1      SW1      VSS   10f   $ estimated wire load
CWSW2      SW2      VSS   10f   $ estimated wire load
CWSW3      SW3      VSS   10f   $ estimated wire load
CWDAC3     DAC3     VSS   10f   $ estimated wire load
CWSW4      SW4      VSS   10f   $ estimated wire load
CWDAC4     DAC4     VSS   10f   $ estimated wire load

* inside one group, 20 um
CWPLINK    PLINK    VSS   2f    $ estimated wire load
CWLINKS    LINKS    VSS   2f    $ estimated wire load
CWLINKP    LINKP    VSS   2f    $ estimated wire load
CWPBIAS    PBIAS    VSS   2f    $ estimated wire load
CWPCMFB    PCMFB    VSS   2f    $ estimated wire load
CWCMFBS    CMFBS    VSS   2f    $ estimated wire load
CWCMFBP    CMFBP    VSS   2f    $ estimated wire load
CWDAC0     DAC0     VSS   2f    $ estimated wire load
CWDAC1     DAC1     VSS   2f    $ estimated wire load
CWDAC2     DAC2     VSS   2f    $ estimated wire load
CWTRIMB0   TRIMB0   VSS   2f    $ estimated wire load
CWTRIMB1   TRIMB1   VSS   2f    $ estimated wire load
CWTRIMB2   TRIMB2   VSS   2f    $ estimated wire load
CWTRIMB3   TRIMB3   VSS   2f    $ estimated wire load
CWTRIMB4   TRIMB4   VSS   2f    $ estimated wire load
CWRANGEB   RANGEB   VSS   2f    $ estimated wire load
.ends
