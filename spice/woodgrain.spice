* ------------------------------------------------------------------
*  woodgrain.spice   transconductor top levels, hand-written
* ------------------------------------------------------------------

* open CMFB loop: CMO and CMI are separate pins for the loop-gain bench
.subckt woodgrain_open VDD VSS INP INN OUTP OUTN VCM IREF RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMO CMI
XBIAS  VDD VSS IREF RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ITAIL IFOLD ICMFB RH RHB  wg_bias
XIN    VDD VSS INP INN ITAIL RH RHB DNP DNN DPP DPN ICN ICP                     wg_input
XFC    VDD VSS DNP DNN DPP DPN ICN ICP IFOLD RH RHB CMI OUTP OUTN               wg_fcasc
XCM    VDD VSS OUTP OUTN VCM ICMFB CMO                                          wg_cmfb

* ------------------------------------------------------------------
*  estimated wire loads, 200 um of route between cells
* ------------------------------------------------------------------
CWITAIL  ITAIL  VSS  20f   $ estimated wire load
CWIFOLD  IFOLD  VSS  20f   $ estimated wire load
CWICMFB  ICMFB  VSS  20f   $ estimated wire load
CWRH     RH     VSS  20f   $ estimated wire load
CWRHB    RHB    VSS  20f   $ estimated wire load
CWDNP    DNP    VSS  20f   $ estimated wire load
CWDNN    DNN    VSS  20f   $ estimated wire load
CWDPP    DPP    VSS  20f   $ estimated wire load
CWDPN    DPN    VSS  20f   $ estimated wire load
CWICN    ICN    VSS  20f   $ estimated wire load
CWICP    ICP    VSS  20f   $ estimated wire load
CWOUTP   OUTP   VSS  20f   $ estimated wire load
CWOUTN   OUTN   VSS  20f   $ estimated wire load

* the CM route, split at the loop-gain break
CWCMO    CMO    VSS  10f   $ estimated wire load
CWCMI    CMI    VSS  10f   $ estimated wire load
.ends

* closed CMFB loop
.subckt woodgrain VDD VSS INP INN OUTP OUTN VCM IREF RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XOPEN  VDD VSS INP INN OUTP OUTN VCM IREF RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CM CM  woodgrain_open
.ends
