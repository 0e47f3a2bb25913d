* ------------------------------------------------------------------
*  woodgrain.spice   transconductor top levels, hand-written
* ------------------------------------------------------------------

* open CMFB loop: CMO and CMI are separate pins for the loop-gain bench
.subckt woodgrain_open VDD VSS INP INN OUTP OUTN VCM IREF RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMO CMI
XBIAS  VDD VSS IREF RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ITAIL IFOLD ICMFB RH RHB  wg_bias
XIN    VDD VSS INP INN ITAIL RH RHB DNP DNN DPP DPN ICN ICP                     wg_input
XFC    VDD VSS DNP DNN DPP DPN ICN ICP IFOLD RH RHB CMI OUTP OUTN               wg_fcasc
XCM    VDD VSS OUTP OUTN VCM ICMFB CMO                                          wg_cmfb
.ends

* closed CMFB loop
.subckt woodgrain VDD VSS INP INN OUTP OUTN VCM IREF RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XOPEN  VDD VSS INP INN OUTP OUTN VCM IREF RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CM CM  woodgrain_open
.ends
