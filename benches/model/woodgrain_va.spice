* ------------------------------------------------------------------
*  woodgrain_va.spice   Verilog-A model in place of the cells
* ------------------------------------------------------------------
* Needs the card woodgrain_card, written by the model bench, and the
* compiled model loaded with pre_osdi.
.subckt woodgrain VDD VSS INP INN OUTP OUTN VCM IREF RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
NVA  VDD VSS INP INN OUTP OUTN VCM IREF RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0  woodgrain_card
.ends
