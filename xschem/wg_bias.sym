v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
*  wg_bias.sym   symbol of the cell
* ------------------------------------------------------------------
* Typed out by tools/cir2sch.py from cells/wg_bias.cir. Edit the .cir and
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
P 4 5 -90 -80 90 -80 90 80 -90 80 -90 -80 {}
L 4 -110 -60 -90 -60 {}
B 5 -112.5 -62.5 -107.5 -57.5 {name=VDD dir=inout pinnumber=1}
T {VDD} -85 -66 0 0 0.2 0.2 {}
L 4 -110 -40 -90 -40 {}
B 5 -112.5 -42.5 -107.5 -37.5 {name=VSS dir=inout pinnumber=2}
T {VSS} -85 -46 0 0 0.2 0.2 {}
L 4 -110 -20 -90 -20 {}
B 5 -112.5 -22.5 -107.5 -17.5 {name=IREF dir=inout pinnumber=3}
T {IREF} -85 -26 0 0 0.2 0.2 {}
L 4 -110 0 -90 0 {}
B 5 -112.5 -2.5 -107.5 2.5 {name=RANGE dir=inout pinnumber=4}
T {RANGE} -85 -6 0 0 0.2 0.2 {}
L 4 -110 20 -90 20 {}
B 5 -112.5 17.5 -107.5 22.5 {name=TRIM4 dir=inout pinnumber=5}
T {TRIM4} -85 14 0 0 0.2 0.2 {}
L 4 -110 40 -90 40 {}
B 5 -112.5 37.5 -107.5 42.5 {name=TRIM3 dir=inout pinnumber=6}
T {TRIM3} -85 34 0 0 0.2 0.2 {}
L 4 -110 60 -90 60 {}
B 5 -112.5 57.5 -107.5 62.5 {name=TRIM2 dir=inout pinnumber=7}
T {TRIM2} -85 54 0 0 0.2 0.2 {}
L 4 110 -60 90 -60 {}
B 5 107.5 -62.5 112.5 -57.5 {name=TRIM1 dir=inout pinnumber=8}
T {TRIM1} 85 -66 0 1 0.2 0.2 {}
L 4 110 -40 90 -40 {}
B 5 107.5 -42.5 112.5 -37.5 {name=TRIM0 dir=inout pinnumber=9}
T {TRIM0} 85 -46 0 1 0.2 0.2 {}
L 4 110 -20 90 -20 {}
B 5 107.5 -22.5 112.5 -17.5 {name=ITAIL dir=inout pinnumber=10}
T {ITAIL} 85 -26 0 1 0.2 0.2 {}
L 4 110 0 90 0 {}
B 5 107.5 -2.5 112.5 2.5 {name=IFOLD dir=inout pinnumber=11}
T {IFOLD} 85 -6 0 1 0.2 0.2 {}
L 4 110 20 90 20 {}
B 5 107.5 17.5 112.5 22.5 {name=ICMFB dir=inout pinnumber=12}
T {ICMFB} 85 14 0 1 0.2 0.2 {}
L 4 110 40 90 40 {}
B 5 107.5 37.5 112.5 42.5 {name=RH dir=inout pinnumber=13}
T {RH} 85 34 0 1 0.2 0.2 {}
L 4 110 60 90 60 {}
B 5 107.5 57.5 112.5 62.5 {name=RHB dir=inout pinnumber=14}
T {RHB} 85 54 0 1 0.2 0.2 {}
T {@symname} -90 -110 0 0 0.3 0.3 {}
T {@name} -90 85 0 0 0.2 0.2 {}
