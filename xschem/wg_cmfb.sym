v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
*  wg_cmfb.sym   symbol of the cell
* ------------------------------------------------------------------
* Typed out by tools/cir2sch.py from cells/wg_cmfb.cir. Edit the .cir and
* rerun make schematics, never this file by hand.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -90 -50 90 -50 90 50 -90 50 -90 -50 {}
L 4 -110 -30 -90 -30 {}
B 5 -112.5 -32.5 -107.5 -27.5 {name=VDD dir=inout pinnumber=1}
T {VDD} -85 -36 0 0 0.2 0.2 {}
L 4 -110 -10 -90 -10 {}
B 5 -112.5 -12.5 -107.5 -7.5 {name=VSS dir=inout pinnumber=2}
T {VSS} -85 -16 0 0 0.2 0.2 {}
L 4 -110 10 -90 10 {}
B 5 -112.5 7.5 -107.5 12.5 {name=OUTP dir=inout pinnumber=3}
T {OUTP} -85 4 0 0 0.2 0.2 {}
L 4 -110 30 -90 30 {}
B 5 -112.5 27.5 -107.5 32.5 {name=OUTN dir=inout pinnumber=4}
T {OUTN} -85 24 0 0 0.2 0.2 {}
L 4 110 -30 90 -30 {}
B 5 107.5 -32.5 112.5 -27.5 {name=VCM dir=inout pinnumber=5}
T {VCM} 85 -36 0 1 0.2 0.2 {}
L 4 110 -10 90 -10 {}
B 5 107.5 -12.5 112.5 -7.5 {name=ICMFB dir=inout pinnumber=6}
T {ICMFB} 85 -16 0 1 0.2 0.2 {}
L 4 110 10 90 10 {}
B 5 107.5 7.5 112.5 12.5 {name=CMO dir=inout pinnumber=7}
T {CMO} 85 4 0 1 0.2 0.2 {}
T {@symname} -90 -80 0 0 0.3 0.3 {}
T {@name} -90 55 0 0 0.2 0.2 {}
