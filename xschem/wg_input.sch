v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
*  wg_input.sch   schematic of the cell
* ------------------------------------------------------------------
* Typed out by tools/cir2sch.py from cells/wg_input.cir. Edit the .cir and
* rerun make schematics, never this file by hand.
}
G {}
K {}
V {}
S {}
E {}
T {wg_input   typed out by tools/cir2sch.py from cells/wg_input.cir, do not edit by hand} -360 -190 0 0 0.5 0.5 {}
T {ports} -360 -110 0 0 0.4 0.4 {}
C {devices/iopin.sym} -360 0 0 0 {name=p1
lab=VDD}
C {devices/iopin.sym} -360 40 0 0 {name=p2
lab=VSS}
C {devices/iopin.sym} -360 80 0 0 {name=p3
lab=INP}
C {devices/iopin.sym} -360 120 0 0 {name=p4
lab=INN}
C {devices/iopin.sym} -360 160 0 0 {name=p5
lab=ITAIL}
C {devices/iopin.sym} -360 200 0 0 {name=p6
lab=RH}
C {devices/iopin.sym} -360 240 0 0 {name=p7
lab=RHB}
C {devices/iopin.sym} -360 280 0 0 {name=p8
lab=DNP}
C {devices/iopin.sym} -360 320 0 0 {name=p9
lab=DNN}
C {devices/iopin.sym} -360 360 0 0 {name=p10
lab=DPP}
C {devices/iopin.sym} -360 400 0 0 {name=p11
lab=DPN}
C {devices/iopin.sym} -360 440 0 0 {name=p12
lab=ICN}
C {devices/iopin.sym} -360 480 0 0 {name=p13
lab=ICP}
T {tail reference} 0 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 0 0 0 {name=MPR
W=16
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 30 100 50 {}
C {devices/lab_pin.sym} 100 50 0 1 {name=l1
lab=ITAIL}
C {devices/lab_pin.sym} 60 0 0 0 {name=l2
lab=ITAIL}
N 100 -30 100 -50 {}
C {devices/lab_pin.sym} 100 -50 0 1 {name=l3
lab=VDD}
N 100 0 220 0 {}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4
lab=VDD}
T {L = 4 um holds the P tail current within 5 % over the P-only range} 40 70 0 0 0.25 0.25 {}
T {unit 1 pairs} 0 230 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 340 0 0 {name=MN1A
W=5.2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 310 100 290 {}
C {devices/lab_pin.sym} 100 290 0 1 {name=l5
lab=DNP}
C {devices/lab_pin.sym} 60 340 0 0 {name=l6
lab=INP}
N 100 370 100 390 {}
C {devices/lab_pin.sym} 100 390 0 1 {name=l7
lab=SN1}
N 100 340 220 340 {}
C {devices/lab_pin.sym} 220 340 0 1 {name=l8
lab=SN1}
T {four times the first cut's gate area, same W/L} 40 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 340 0 0 {name=MN1B
W=5.2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 310 540 290 {}
C {devices/lab_pin.sym} 540 290 0 1 {name=l9
lab=DNN}
C {devices/lab_pin.sym} 500 340 0 0 {name=l10
lab=INN}
N 540 370 540 390 {}
C {devices/lab_pin.sym} 540 390 0 1 {name=l11
lab=SN1}
N 540 340 660 340 {}
C {devices/lab_pin.sym} 660 340 0 1 {name=l12
lab=SN1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 340 0 0 {name=MP1A
W=14
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 980 370 980 390 {}
C {devices/lab_pin.sym} 980 390 0 1 {name=l13
lab=DPP}
C {devices/lab_pin.sym} 940 340 0 0 {name=l14
lab=INP}
N 980 310 980 290 {}
C {devices/lab_pin.sym} 980 290 0 1 {name=l15
lab=SP1}
N 980 340 1100 340 {}
C {devices/lab_pin.sym} 1100 340 0 1 {name=l16
lab=SP1}
T {gm of the N pair at 3 I_T} 920 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 340 0 0 {name=MP1B
W=14
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 1420 370 1420 390 {}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l17
lab=DPN}
C {devices/lab_pin.sym} 1380 340 0 0 {name=l18
lab=INN}
N 1420 310 1420 290 {}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l19
lab=SP1}
N 1420 340 1540 340 {}
C {devices/lab_pin.sym} 1540 340 0 1 {name=l20
lab=SP1}
T {P-pair replica} 0 570 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 680 0 0 {name=MRA
W=14
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 710 100 730 {}
C {devices/lab_pin.sym} 100 730 0 1 {name=l21
lab=RD}
C {devices/lab_pin.sym} 60 680 0 0 {name=l22
lab=INP}
N 100 650 100 630 {}
C {devices/lab_pin.sym} 100 630 0 1 {name=l23
lab=SP1}
N 100 680 220 680 {}
C {devices/lab_pin.sym} 220 680 0 1 {name=l24
lab=SP1}
T {a copy of the pair device, interleaved with it} 40 750 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 680 0 0 {name=MRB
W=14
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 710 540 730 {}
C {devices/lab_pin.sym} 540 730 0 1 {name=l25
lab=RD}
C {devices/lab_pin.sym} 500 680 0 0 {name=l26
lab=INN}
N 540 650 540 630 {}
C {devices/lab_pin.sym} 540 630 0 1 {name=l27
lab=SP1}
N 540 680 660 680 {}
C {devices/lab_pin.sym} 660 680 0 1 {name=l28
lab=SP1}
T {replica current to the loop} 0 910 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 1020 0 0 {name=MRN0A
W=16
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 990 100 970 {}
C {devices/lab_pin.sym} 100 970 0 1 {name=l29
lab=RD}
C {devices/lab_pin.sym} 60 1020 0 0 {name=l30
lab=RD}
N 100 1050 100 1070 {}
C {devices/lab_pin.sym} 100 1070 0 1 {name=l31
lab=VSS}
N 100 1020 220 1020 {}
C {devices/lab_pin.sym} 220 1020 0 1 {name=l32
lab=VSS}
T {low diode voltage keeps the replica saturated at CM 0.1 V} 40 1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1020 0 0 {name=MRN0B
W=16
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 990 540 970 {}
C {devices/lab_pin.sym} 540 970 0 1 {name=l33
lab=RD}
C {devices/lab_pin.sym} 500 1020 0 0 {name=l34
lab=RD}
N 540 1050 540 1070 {}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l35
lab=VSS}
N 540 1020 660 1020 {}
C {devices/lab_pin.sym} 660 1020 0 1 {name=l36
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 1020 0 0 {name=MRN0C
W=16
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 980 990 980 970 {}
C {devices/lab_pin.sym} 980 970 0 1 {name=l37
lab=RD}
C {devices/lab_pin.sym} 940 1020 0 0 {name=l38
lab=RD}
N 980 1050 980 1070 {}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l39
lab=VSS}
N 980 1020 1100 1020 {}
C {devices/lab_pin.sym} 1100 1020 0 1 {name=l40
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1020 0 0 {name=MRN1
W=16
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 1420 990 1420 970 {}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l41
lab=RQ}
C {devices/lab_pin.sym} 1380 1020 0 0 {name=l42
lab=RD}
N 1420 1050 1420 1070 {}
C {devices/lab_pin.sym} 1420 1070 0 1 {name=l43
lab=VSS}
N 1420 1020 1540 1020 {}
C {devices/lab_pin.sym} 1540 1020 0 1 {name=l44
lab=VSS}
T {I_P/3 to the loop} 1360 1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 1240 0 0 {name=MRP0A
W=8
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 1270 100 1290 {}
C {devices/lab_pin.sym} 100 1290 0 1 {name=l45
lab=RQ}
C {devices/lab_pin.sym} 60 1240 0 0 {name=l46
lab=RQ}
N 100 1210 100 1190 {}
C {devices/lab_pin.sym} 100 1190 0 1 {name=l47
lab=VDD}
N 100 1240 220 1240 {}
C {devices/lab_pin.sym} 220 1240 0 1 {name=l48
lab=VDD}
T {XMRP0 and XMRP1 in halves, drawn ABBA} 40 1310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1240 0 0 {name=MRP0B
W=8
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 1270 540 1290 {}
C {devices/lab_pin.sym} 540 1290 0 1 {name=l49
lab=RQ}
C {devices/lab_pin.sym} 500 1240 0 0 {name=l50
lab=RQ}
N 540 1210 540 1190 {}
C {devices/lab_pin.sym} 540 1190 0 1 {name=l51
lab=VDD}
N 540 1240 660 1240 {}
C {devices/lab_pin.sym} 660 1240 0 1 {name=l52
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 1240 0 0 {name=MRP1A
W=8
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 980 1270 980 1290 {}
C {devices/lab_pin.sym} 980 1290 0 1 {name=l53
lab=RP}
C {devices/lab_pin.sym} 940 1240 0 0 {name=l54
lab=RQ}
N 980 1210 980 1190 {}
C {devices/lab_pin.sym} 980 1190 0 1 {name=l55
lab=VDD}
N 980 1240 1100 1240 {}
C {devices/lab_pin.sym} 1100 1240 0 1 {name=l56
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 1240 0 0 {name=MRP1B
W=8
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 1420 1270 1420 1290 {}
C {devices/lab_pin.sym} 1420 1290 0 1 {name=l57
lab=RP}
C {devices/lab_pin.sym} 1380 1240 0 0 {name=l58
lab=RQ}
N 1420 1210 1420 1190 {}
C {devices/lab_pin.sym} 1420 1190 0 1 {name=l59
lab=VDD}
N 1420 1240 1540 1240 {}
C {devices/lab_pin.sym} 1540 1240 0 1 {name=l60
lab=VDD}
T {unit 1 P tail, 3 I_T for the pair and 3 I_T for the replica} 0 1470 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 1580 0 0 {name=MTP1A
W=16
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 1610 100 1630 {}
C {devices/lab_pin.sym} 100 1630 0 1 {name=l61
lab=SP1}
C {devices/lab_pin.sym} 60 1580 0 0 {name=l62
lab=ITAIL}
N 100 1550 100 1530 {}
C {devices/lab_pin.sym} 100 1530 0 1 {name=l63
lab=VDD}
N 100 1580 220 1580 {}
C {devices/lab_pin.sym} 220 1580 0 1 {name=l64
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1580 0 0 {name=MTP1B
W=16
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 1610 540 1630 {}
C {devices/lab_pin.sym} 540 1630 0 1 {name=l65
lab=SP1}
C {devices/lab_pin.sym} 500 1580 0 0 {name=l66
lab=ITAIL}
N 540 1550 540 1530 {}
C {devices/lab_pin.sym} 540 1530 0 1 {name=l67
lab=VDD}
N 540 1580 660 1580 {}
C {devices/lab_pin.sym} 660 1580 0 1 {name=l68
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 1580 0 0 {name=MTP1C
W=16
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 980 1610 980 1630 {}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l69
lab=SP1}
C {devices/lab_pin.sym} 940 1580 0 0 {name=l70
lab=ITAIL}
N 980 1550 980 1530 {}
C {devices/lab_pin.sym} 980 1530 0 1 {name=l71
lab=VDD}
N 980 1580 1100 1580 {}
C {devices/lab_pin.sym} 1100 1580 0 1 {name=l72
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 1580 0 0 {name=MTP1D
W=16
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 1420 1610 1420 1630 {}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l73
lab=SP1}
C {devices/lab_pin.sym} 1380 1580 0 0 {name=l74
lab=ITAIL}
N 1420 1550 1420 1530 {}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l75
lab=VDD}
N 1420 1580 1540 1580 {}
C {devices/lab_pin.sym} 1540 1580 0 1 {name=l76
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 1800 0 0 {name=MTP1E
W=16
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 1830 100 1850 {}
C {devices/lab_pin.sym} 100 1850 0 1 {name=l77
lab=SP1}
C {devices/lab_pin.sym} 60 1800 0 0 {name=l78
lab=ITAIL}
N 100 1770 100 1750 {}
C {devices/lab_pin.sym} 100 1750 0 1 {name=l79
lab=VDD}
N 100 1800 220 1800 {}
C {devices/lab_pin.sym} 220 1800 0 1 {name=l80
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1800 0 0 {name=MTP1F
W=16
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 1830 540 1850 {}
C {devices/lab_pin.sym} 540 1850 0 1 {name=l81
lab=SP1}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l82
lab=ITAIL}
N 540 1770 540 1750 {}
C {devices/lab_pin.sym} 540 1750 0 1 {name=l83
lab=VDD}
N 540 1800 660 1800 {}
C {devices/lab_pin.sym} 660 1800 0 1 {name=l84
lab=VDD}
T {unit 1 N tail, three parts of the master's size} 0 2030 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 2140 0 0 {name=MTN1A
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 2110 100 2090 {}
C {devices/lab_pin.sym} 100 2090 0 1 {name=l85
lab=SN1}
C {devices/lab_pin.sym} 60 2140 0 0 {name=l86
lab=NT}
N 100 2170 100 2190 {}
C {devices/lab_pin.sym} 100 2190 0 1 {name=l87
lab=VSS}
N 100 2140 220 2140 {}
C {devices/lab_pin.sym} 220 2140 0 1 {name=l88
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 2140 0 0 {name=MTN1B
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 2110 540 2090 {}
C {devices/lab_pin.sym} 540 2090 0 1 {name=l89
lab=SN1}
C {devices/lab_pin.sym} 500 2140 0 0 {name=l90
lab=NT}
N 540 2170 540 2190 {}
C {devices/lab_pin.sym} 540 2190 0 1 {name=l91
lab=VSS}
N 540 2140 660 2140 {}
C {devices/lab_pin.sym} 660 2140 0 1 {name=l92
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 2140 0 0 {name=MTN1C
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 980 2110 980 2090 {}
C {devices/lab_pin.sym} 980 2090 0 1 {name=l93
lab=SN1}
C {devices/lab_pin.sym} 940 2140 0 0 {name=l94
lab=NT}
N 980 2170 980 2190 {}
C {devices/lab_pin.sym} 980 2190 0 1 {name=l95
lab=VSS}
N 980 2140 1100 2140 {}
C {devices/lab_pin.sym} 1100 2140 0 1 {name=l96
lab=VSS}
T {unit 2 pairs and tails} 0 2370 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 2480 0 0 {name=MN2A
W=5.2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 2450 100 2430 {}
C {devices/lab_pin.sym} 100 2430 0 1 {name=l97
lab=DNP}
C {devices/lab_pin.sym} 60 2480 0 0 {name=l98
lab=INP}
N 100 2510 100 2530 {}
C {devices/lab_pin.sym} 100 2530 0 1 {name=l99
lab=SN2}
N 100 2480 220 2480 {}
C {devices/lab_pin.sym} 220 2480 0 1 {name=l100
lab=SN2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 2480 0 0 {name=MN2B
W=5.2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 2450 540 2430 {}
C {devices/lab_pin.sym} 540 2430 0 1 {name=l101
lab=DNN}
C {devices/lab_pin.sym} 500 2480 0 0 {name=l102
lab=INN}
N 540 2510 540 2530 {}
C {devices/lab_pin.sym} 540 2530 0 1 {name=l103
lab=SN2}
N 540 2480 660 2480 {}
C {devices/lab_pin.sym} 660 2480 0 1 {name=l104
lab=SN2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 2480 0 0 {name=MP2A
W=14
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 980 2510 980 2530 {}
C {devices/lab_pin.sym} 980 2530 0 1 {name=l105
lab=DPP}
C {devices/lab_pin.sym} 940 2480 0 0 {name=l106
lab=INP}
N 980 2450 980 2430 {}
C {devices/lab_pin.sym} 980 2430 0 1 {name=l107
lab=SP2}
N 980 2480 1100 2480 {}
C {devices/lab_pin.sym} 1100 2480 0 1 {name=l108
lab=SP2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 2480 0 0 {name=MP2B
W=14
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 1420 2510 1420 2530 {}
C {devices/lab_pin.sym} 1420 2530 0 1 {name=l109
lab=DPN}
C {devices/lab_pin.sym} 1380 2480 0 0 {name=l110
lab=INN}
N 1420 2450 1420 2430 {}
C {devices/lab_pin.sym} 1420 2430 0 1 {name=l111
lab=SP2}
N 1420 2480 1540 2480 {}
C {devices/lab_pin.sym} 1540 2480 0 1 {name=l112
lab=SP2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 2700 0 0 {name=MTP2A
W=16
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 2730 100 2750 {}
C {devices/lab_pin.sym} 100 2750 0 1 {name=l113
lab=SP2}
C {devices/lab_pin.sym} 60 2700 0 0 {name=l114
lab=PTS}
N 100 2670 100 2650 {}
C {devices/lab_pin.sym} 100 2650 0 1 {name=l115
lab=VDD}
N 100 2700 220 2700 {}
C {devices/lab_pin.sym} 220 2700 0 1 {name=l116
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2700 0 0 {name=MTP2B
W=16
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 2730 540 2750 {}
C {devices/lab_pin.sym} 540 2750 0 1 {name=l117
lab=SP2}
C {devices/lab_pin.sym} 500 2700 0 0 {name=l118
lab=PTS}
N 540 2670 540 2650 {}
C {devices/lab_pin.sym} 540 2650 0 1 {name=l119
lab=VDD}
N 540 2700 660 2700 {}
C {devices/lab_pin.sym} 660 2700 0 1 {name=l120
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 2700 0 0 {name=MTP2C
W=16
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 980 2730 980 2750 {}
C {devices/lab_pin.sym} 980 2750 0 1 {name=l121
lab=SP2}
C {devices/lab_pin.sym} 940 2700 0 0 {name=l122
lab=PTS}
N 980 2670 980 2650 {}
C {devices/lab_pin.sym} 980 2650 0 1 {name=l123
lab=VDD}
N 980 2700 1100 2700 {}
C {devices/lab_pin.sym} 1100 2700 0 1 {name=l124
lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 2700 0 0 {name=MTN2A
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 1420 2670 1420 2650 {}
C {devices/lab_pin.sym} 1420 2650 0 1 {name=l125
lab=SN2}
C {devices/lab_pin.sym} 1380 2700 0 0 {name=l126
lab=NTS}
N 1420 2730 1420 2750 {}
C {devices/lab_pin.sym} 1420 2750 0 1 {name=l127
lab=VSS}
N 1420 2700 1540 2700 {}
C {devices/lab_pin.sym} 1540 2700 0 1 {name=l128
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 2920 0 0 {name=MTN2B
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 2890 100 2870 {}
C {devices/lab_pin.sym} 100 2870 0 1 {name=l129
lab=SN2}
C {devices/lab_pin.sym} 60 2920 0 0 {name=l130
lab=NTS}
N 100 2950 100 2970 {}
C {devices/lab_pin.sym} 100 2970 0 1 {name=l131
lab=VSS}
N 100 2920 220 2920 {}
C {devices/lab_pin.sym} 220 2920 0 1 {name=l132
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 2920 0 0 {name=MTN2C
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 2890 540 2870 {}
C {devices/lab_pin.sym} 540 2870 0 1 {name=l133
lab=SN2}
C {devices/lab_pin.sym} 500 2920 0 0 {name=l134
lab=NTS}
N 540 2950 540 2970 {}
C {devices/lab_pin.sym} 540 2970 0 1 {name=l135
lab=VSS}
N 540 2920 660 2920 {}
C {devices/lab_pin.sym} 660 2920 0 1 {name=l136
lab=VSS}
T {unit 3 pairs and tails} 0 3150 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 3260 0 0 {name=MN3A
W=5.2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 3230 100 3210 {}
C {devices/lab_pin.sym} 100 3210 0 1 {name=l137
lab=DNP}
C {devices/lab_pin.sym} 60 3260 0 0 {name=l138
lab=INP}
N 100 3290 100 3310 {}
C {devices/lab_pin.sym} 100 3310 0 1 {name=l139
lab=SN3}
N 100 3260 220 3260 {}
C {devices/lab_pin.sym} 220 3260 0 1 {name=l140
lab=SN3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 3260 0 0 {name=MN3B
W=5.2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 3230 540 3210 {}
C {devices/lab_pin.sym} 540 3210 0 1 {name=l141
lab=DNN}
C {devices/lab_pin.sym} 500 3260 0 0 {name=l142
lab=INN}
N 540 3290 540 3310 {}
C {devices/lab_pin.sym} 540 3310 0 1 {name=l143
lab=SN3}
N 540 3260 660 3260 {}
C {devices/lab_pin.sym} 660 3260 0 1 {name=l144
lab=SN3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 3260 0 0 {name=MP3A
W=14
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 980 3290 980 3310 {}
C {devices/lab_pin.sym} 980 3310 0 1 {name=l145
lab=DPP}
C {devices/lab_pin.sym} 940 3260 0 0 {name=l146
lab=INP}
N 980 3230 980 3210 {}
C {devices/lab_pin.sym} 980 3210 0 1 {name=l147
lab=SP3}
N 980 3260 1100 3260 {}
C {devices/lab_pin.sym} 1100 3260 0 1 {name=l148
lab=SP3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 3260 0 0 {name=MP3B
W=14
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 1420 3290 1420 3310 {}
C {devices/lab_pin.sym} 1420 3310 0 1 {name=l149
lab=DPN}
C {devices/lab_pin.sym} 1380 3260 0 0 {name=l150
lab=INN}
N 1420 3230 1420 3210 {}
C {devices/lab_pin.sym} 1420 3210 0 1 {name=l151
lab=SP3}
N 1420 3260 1540 3260 {}
C {devices/lab_pin.sym} 1540 3260 0 1 {name=l152
lab=SP3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 3480 0 0 {name=MTP3A
W=16
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 3510 100 3530 {}
C {devices/lab_pin.sym} 100 3530 0 1 {name=l153
lab=SP3}
C {devices/lab_pin.sym} 60 3480 0 0 {name=l154
lab=PTS}
N 100 3450 100 3430 {}
C {devices/lab_pin.sym} 100 3430 0 1 {name=l155
lab=VDD}
N 100 3480 220 3480 {}
C {devices/lab_pin.sym} 220 3480 0 1 {name=l156
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 3480 0 0 {name=MTP3B
W=16
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 3510 540 3530 {}
C {devices/lab_pin.sym} 540 3530 0 1 {name=l157
lab=SP3}
C {devices/lab_pin.sym} 500 3480 0 0 {name=l158
lab=PTS}
N 540 3450 540 3430 {}
C {devices/lab_pin.sym} 540 3430 0 1 {name=l159
lab=VDD}
N 540 3480 660 3480 {}
C {devices/lab_pin.sym} 660 3480 0 1 {name=l160
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 3480 0 0 {name=MTP3C
W=16
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 980 3510 980 3530 {}
C {devices/lab_pin.sym} 980 3530 0 1 {name=l161
lab=SP3}
C {devices/lab_pin.sym} 940 3480 0 0 {name=l162
lab=PTS}
N 980 3450 980 3430 {}
C {devices/lab_pin.sym} 980 3430 0 1 {name=l163
lab=VDD}
N 980 3480 1100 3480 {}
C {devices/lab_pin.sym} 1100 3480 0 1 {name=l164
lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 3480 0 0 {name=MTN3A
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 1420 3450 1420 3430 {}
C {devices/lab_pin.sym} 1420 3430 0 1 {name=l165
lab=SN3}
C {devices/lab_pin.sym} 1380 3480 0 0 {name=l166
lab=NTS}
N 1420 3510 1420 3530 {}
C {devices/lab_pin.sym} 1420 3530 0 1 {name=l167
lab=VSS}
N 1420 3480 1540 3480 {}
C {devices/lab_pin.sym} 1540 3480 0 1 {name=l168
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 3700 0 0 {name=MTN3B
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 3670 100 3650 {}
C {devices/lab_pin.sym} 100 3650 0 1 {name=l169
lab=SN3}
C {devices/lab_pin.sym} 60 3700 0 0 {name=l170
lab=NTS}
N 100 3730 100 3750 {}
C {devices/lab_pin.sym} 100 3750 0 1 {name=l171
lab=VSS}
N 100 3700 220 3700 {}
C {devices/lab_pin.sym} 220 3700 0 1 {name=l172
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 3700 0 0 {name=MTN3C
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 3670 540 3650 {}
C {devices/lab_pin.sym} 540 3650 0 1 {name=l173
lab=SN3}
C {devices/lab_pin.sym} 500 3700 0 0 {name=l174
lab=NTS}
N 540 3730 540 3750 {}
C {devices/lab_pin.sym} 540 3750 0 1 {name=l175
lab=VSS}
N 540 3700 660 3700 {}
C {devices/lab_pin.sym} 660 3700 0 1 {name=l176
lab=VSS}
T {unit 4 pairs and tails} 0 3930 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 4040 0 0 {name=MN4A
W=5.2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 4010 100 3990 {}
C {devices/lab_pin.sym} 100 3990 0 1 {name=l177
lab=DNP}
C {devices/lab_pin.sym} 60 4040 0 0 {name=l178
lab=INP}
N 100 4070 100 4090 {}
C {devices/lab_pin.sym} 100 4090 0 1 {name=l179
lab=SN4}
N 100 4040 220 4040 {}
C {devices/lab_pin.sym} 220 4040 0 1 {name=l180
lab=SN4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 4040 0 0 {name=MN4B
W=5.2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 4010 540 3990 {}
C {devices/lab_pin.sym} 540 3990 0 1 {name=l181
lab=DNN}
C {devices/lab_pin.sym} 500 4040 0 0 {name=l182
lab=INN}
N 540 4070 540 4090 {}
C {devices/lab_pin.sym} 540 4090 0 1 {name=l183
lab=SN4}
N 540 4040 660 4040 {}
C {devices/lab_pin.sym} 660 4040 0 1 {name=l184
lab=SN4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 4040 0 0 {name=MP4A
W=14
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 980 4070 980 4090 {}
C {devices/lab_pin.sym} 980 4090 0 1 {name=l185
lab=DPP}
C {devices/lab_pin.sym} 940 4040 0 0 {name=l186
lab=INP}
N 980 4010 980 3990 {}
C {devices/lab_pin.sym} 980 3990 0 1 {name=l187
lab=SP4}
N 980 4040 1100 4040 {}
C {devices/lab_pin.sym} 1100 4040 0 1 {name=l188
lab=SP4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 4040 0 0 {name=MP4B
W=14
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 1420 4070 1420 4090 {}
C {devices/lab_pin.sym} 1420 4090 0 1 {name=l189
lab=DPN}
C {devices/lab_pin.sym} 1380 4040 0 0 {name=l190
lab=INN}
N 1420 4010 1420 3990 {}
C {devices/lab_pin.sym} 1420 3990 0 1 {name=l191
lab=SP4}
N 1420 4040 1540 4040 {}
C {devices/lab_pin.sym} 1540 4040 0 1 {name=l192
lab=SP4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 4260 0 0 {name=MTP4A
W=16
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 4290 100 4310 {}
C {devices/lab_pin.sym} 100 4310 0 1 {name=l193
lab=SP4}
C {devices/lab_pin.sym} 60 4260 0 0 {name=l194
lab=PTS}
N 100 4230 100 4210 {}
C {devices/lab_pin.sym} 100 4210 0 1 {name=l195
lab=VDD}
N 100 4260 220 4260 {}
C {devices/lab_pin.sym} 220 4260 0 1 {name=l196
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 4260 0 0 {name=MTP4B
W=16
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 4290 540 4310 {}
C {devices/lab_pin.sym} 540 4310 0 1 {name=l197
lab=SP4}
C {devices/lab_pin.sym} 500 4260 0 0 {name=l198
lab=PTS}
N 540 4230 540 4210 {}
C {devices/lab_pin.sym} 540 4210 0 1 {name=l199
lab=VDD}
N 540 4260 660 4260 {}
C {devices/lab_pin.sym} 660 4260 0 1 {name=l200
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 4260 0 0 {name=MTP4C
W=16
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 980 4290 980 4310 {}
C {devices/lab_pin.sym} 980 4310 0 1 {name=l201
lab=SP4}
C {devices/lab_pin.sym} 940 4260 0 0 {name=l202
lab=PTS}
N 980 4230 980 4210 {}
C {devices/lab_pin.sym} 980 4210 0 1 {name=l203
lab=VDD}
N 980 4260 1100 4260 {}
C {devices/lab_pin.sym} 1100 4260 0 1 {name=l204
lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 4260 0 0 {name=MTN4A
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 1420 4230 1420 4210 {}
C {devices/lab_pin.sym} 1420 4210 0 1 {name=l205
lab=SN4}
C {devices/lab_pin.sym} 1380 4260 0 0 {name=l206
lab=NTS}
N 1420 4290 1420 4310 {}
C {devices/lab_pin.sym} 1420 4310 0 1 {name=l207
lab=VSS}
N 1420 4260 1540 4260 {}
C {devices/lab_pin.sym} 1540 4260 0 1 {name=l208
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 4480 0 0 {name=MTN4B
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 4450 100 4430 {}
C {devices/lab_pin.sym} 100 4430 0 1 {name=l209
lab=SN4}
C {devices/lab_pin.sym} 60 4480 0 0 {name=l210
lab=NTS}
N 100 4510 100 4530 {}
C {devices/lab_pin.sym} 100 4530 0 1 {name=l211
lab=VSS}
N 100 4480 220 4480 {}
C {devices/lab_pin.sym} 220 4480 0 1 {name=l212
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 4480 0 0 {name=MTN4C
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 4450 540 4430 {}
C {devices/lab_pin.sym} 540 4430 0 1 {name=l213
lab=SN4}
C {devices/lab_pin.sym} 500 4480 0 0 {name=l214
lab=NTS}
N 540 4510 540 4530 {}
C {devices/lab_pin.sym} 540 4530 0 1 {name=l215
lab=VSS}
N 540 4480 660 4480 {}
C {devices/lab_pin.sym} 660 4480 0 1 {name=l216
lab=VSS}
T {range switches, units 2 to 4} 0 4710 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 4820 0 0 {name=MSP1
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 4850 100 4870 {}
C {devices/lab_pin.sym} 100 4870 0 1 {name=l217
lab=PTS}
C {devices/lab_pin.sym} 60 4820 0 0 {name=l218
lab=RHB}
N 100 4790 100 4770 {}
C {devices/lab_pin.sym} 100 4770 0 1 {name=l219
lab=ITAIL}
N 100 4820 220 4820 {}
C {devices/lab_pin.sym} 220 4820 0 1 {name=l220
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 4820 0 0 {name=MSP2
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 4850 540 4870 {}
C {devices/lab_pin.sym} 540 4870 0 1 {name=l221
lab=PTS}
C {devices/lab_pin.sym} 500 4820 0 0 {name=l222
lab=RH}
N 540 4790 540 4770 {}
C {devices/lab_pin.sym} 540 4770 0 1 {name=l223
lab=VDD}
N 540 4820 660 4820 {}
C {devices/lab_pin.sym} 660 4820 0 1 {name=l224
lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 4820 0 0 {name=MSN1
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 980 4790 980 4770 {}
C {devices/lab_pin.sym} 980 4770 0 1 {name=l225
lab=NTS}
C {devices/lab_pin.sym} 940 4820 0 0 {name=l226
lab=RH}
N 980 4850 980 4870 {}
C {devices/lab_pin.sym} 980 4870 0 1 {name=l227
lab=NT}
N 980 4820 1100 4820 {}
C {devices/lab_pin.sym} 1100 4820 0 1 {name=l228
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 4820 0 0 {name=MSN2
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 1420 4790 1420 4770 {}
C {devices/lab_pin.sym} 1420 4770 0 1 {name=l229
lab=NTS}
C {devices/lab_pin.sym} 1380 4820 0 0 {name=l230
lab=RHB}
N 1420 4850 1420 4870 {}
C {devices/lab_pin.sym} 1420 4870 0 1 {name=l231
lab=VSS}
N 1420 4820 1540 4820 {}
C {devices/lab_pin.sym} 1540 4820 0 1 {name=l232
lab=VSS}
T {translinear loop references} 0 5050 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 5160 0 0 {name=MRC
W=16
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 5190 100 5210 {}
C {devices/lab_pin.sym} 100 5210 0 1 {name=l233
lab=LA}
C {devices/lab_pin.sym} 60 5160 0 0 {name=l234
lab=ITAIL}
N 100 5130 100 5110 {}
C {devices/lab_pin.sym} 100 5110 0 1 {name=l235
lab=VDD}
N 100 5160 220 5160 {}
C {devices/lab_pin.sym} 220 5160 0 1 {name=l236
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 5160 0 0 {name=MRD
W=16
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 5190 540 5210 {}
C {devices/lab_pin.sym} 540 5210 0 1 {name=l237
lab=LS}
C {devices/lab_pin.sym} 500 5160 0 0 {name=l238
lab=ITAIL}
N 540 5130 540 5110 {}
C {devices/lab_pin.sym} 540 5110 0 1 {name=l239
lab=VDD}
N 540 5160 660 5160 {}
C {devices/lab_pin.sym} 660 5160 0 1 {name=l240
lab=VDD}
T {translinear loop} 0 5390 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 5500 0 0 {name=ML1A
W=1.6
L=16
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 5470 100 5450 {}
C {devices/lab_pin.sym} 100 5450 0 1 {name=l241
lab=LA}
C {devices/lab_pin.sym} 60 5500 0 0 {name=l242
lab=LA}
N 100 5530 100 5550 {}
C {devices/lab_pin.sym} 100 5550 0 1 {name=l243
lab=VSS}
N 100 5500 220 5500 {}
C {devices/lab_pin.sym} 220 5500 0 1 {name=l244
lab=VSS}
T {strong inversion, L = 16 um keeps edge effects out of the loop constant} 40 5570 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 5500 0 0 {name=ML1B
W=1.6
L=16
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 5470 540 5450 {}
C {devices/lab_pin.sym} 540 5450 0 1 {name=l245
lab=LA}
C {devices/lab_pin.sym} 500 5500 0 0 {name=l246
lab=LA}
N 540 5530 540 5550 {}
C {devices/lab_pin.sym} 540 5550 0 1 {name=l247
lab=VSS}
N 540 5500 660 5500 {}
C {devices/lab_pin.sym} 660 5500 0 1 {name=l248
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 5500 0 0 {name=ML1C
W=1.6
L=16
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 980 5470 980 5450 {}
C {devices/lab_pin.sym} 980 5450 0 1 {name=l249
lab=LA}
C {devices/lab_pin.sym} 940 5500 0 0 {name=l250
lab=LA}
N 980 5530 980 5550 {}
C {devices/lab_pin.sym} 980 5550 0 1 {name=l251
lab=VSS}
N 980 5500 1100 5500 {}
C {devices/lab_pin.sym} 1100 5500 0 1 {name=l252
lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 5500 0 0 {name=ML2A
W=1.6
L=7.2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 1420 5530 1420 5550 {}
C {devices/lab_pin.sym} 1420 5550 0 1 {name=l253
lab=VSS}
C {devices/lab_pin.sym} 1380 5500 0 0 {name=l254
lab=LA}
N 1420 5470 1420 5450 {}
C {devices/lab_pin.sym} 1420 5450 0 1 {name=l255
lab=LS}
N 1420 5500 1540 5500 {}
C {devices/lab_pin.sym} 1540 5500 0 1 {name=l256
lab=LS}
T {same K as the NMOS loop devices} 1360 5570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 5720 0 0 {name=ML2B
W=1.6
L=7.2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 5750 100 5770 {}
C {devices/lab_pin.sym} 100 5770 0 1 {name=l257
lab=VSS}
C {devices/lab_pin.sym} 60 5720 0 0 {name=l258
lab=LA}
N 100 5690 100 5670 {}
C {devices/lab_pin.sym} 100 5670 0 1 {name=l259
lab=LS}
N 100 5720 220 5720 {}
C {devices/lab_pin.sym} 220 5720 0 1 {name=l260
lab=LS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 5720 0 0 {name=ML2C
W=1.6
L=7.2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 5750 540 5770 {}
C {devices/lab_pin.sym} 540 5770 0 1 {name=l261
lab=VSS}
C {devices/lab_pin.sym} 500 5720 0 0 {name=l262
lab=LA}
N 540 5690 540 5670 {}
C {devices/lab_pin.sym} 540 5670 0 1 {name=l263
lab=LS}
N 540 5720 660 5720 {}
C {devices/lab_pin.sym} 660 5720 0 1 {name=l264
lab=LS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 5720 0 0 {name=ML4
W=1.5
L=16
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 980 5690 980 5670 {}
C {devices/lab_pin.sym} 980 5670 0 1 {name=l265
lab=RP}
C {devices/lab_pin.sym} 940 5720 0 0 {name=l266
lab=RP}
N 980 5750 980 5770 {}
C {devices/lab_pin.sym} 980 5770 0 1 {name=l267
lab=VSS}
N 980 5720 1100 5720 {}
C {devices/lab_pin.sym} 1100 5720 0 1 {name=l268
lab=VSS}
T {W of ML4 and ML3 sets the N residual, centred on the transient CM sweep} 920 5790 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 5720 0 0 {name=ML3
W=2
L=7.2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 1420 5750 1420 5770 {}
C {devices/lab_pin.sym} 1420 5770 0 1 {name=l269
lab=NL}
C {devices/lab_pin.sym} 1380 5720 0 0 {name=l270
lab=RP}
N 1420 5690 1420 5670 {}
C {devices/lab_pin.sym} 1420 5670 0 1 {name=l271
lab=LS}
N 1420 5720 1540 5720 {}
C {devices/lab_pin.sym} 1540 5720 0 1 {name=l272
lab=LS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 5940 0 0 {name=ML5
W=2
L=6
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 5910 100 5890 {}
C {devices/lab_pin.sym} 100 5890 0 1 {name=l273
lab=NL}
C {devices/lab_pin.sym} 60 5940 0 0 {name=l274
lab=NL}
N 100 5970 100 5990 {}
C {devices/lab_pin.sym} 100 5990 0 1 {name=l275
lab=VSS}
N 100 5940 220 5940 {}
C {devices/lab_pin.sym} 220 5940 0 1 {name=l276
lab=VSS}
T {0.3 V overdrive near I_T for matching} 40 6010 0 0 0.25 0.25 {}
T {I_N returned to the loop node, FB at three times the loop current} 0 6170 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 6280 0 0 {name=MF1A
W=2
L=6
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 6250 100 6230 {}
C {devices/lab_pin.sym} 100 6230 0 1 {name=l277
lab=FB}
C {devices/lab_pin.sym} 60 6280 0 0 {name=l278
lab=NL}
N 100 6310 100 6330 {}
C {devices/lab_pin.sym} 100 6330 0 1 {name=l279
lab=VSS}
N 100 6280 220 6280 {}
C {devices/lab_pin.sym} 220 6280 0 1 {name=l280
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 6280 0 0 {name=MF1B
W=2
L=6
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 6250 540 6230 {}
C {devices/lab_pin.sym} 540 6230 0 1 {name=l281
lab=FB}
C {devices/lab_pin.sym} 500 6280 0 0 {name=l282
lab=NL}
N 540 6310 540 6330 {}
C {devices/lab_pin.sym} 540 6330 0 1 {name=l283
lab=VSS}
N 540 6280 660 6280 {}
C {devices/lab_pin.sym} 660 6280 0 1 {name=l284
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 6280 0 0 {name=MF1C
W=2
L=6
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 980 6250 980 6230 {}
C {devices/lab_pin.sym} 980 6230 0 1 {name=l285
lab=FB}
C {devices/lab_pin.sym} 940 6280 0 0 {name=l286
lab=NL}
N 980 6310 980 6330 {}
C {devices/lab_pin.sym} 980 6330 0 1 {name=l287
lab=VSS}
N 980 6280 1100 6280 {}
C {devices/lab_pin.sym} 1100 6280 0 1 {name=l288
lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 6280 0 0 {name=MF2A
W=8
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 1420 6310 1420 6330 {}
C {devices/lab_pin.sym} 1420 6330 0 1 {name=l289
lab=FB}
C {devices/lab_pin.sym} 1380 6280 0 0 {name=l290
lab=FB}
N 1420 6250 1420 6230 {}
C {devices/lab_pin.sym} 1420 6230 0 1 {name=l291
lab=VDD}
N 1420 6280 1540 6280 {}
C {devices/lab_pin.sym} 1540 6280 0 1 {name=l292
lab=VDD}
T {carries the unit's I_N; W/L = 2 keeps XMF3 saturated in the handover at ss_cold} 1360 6350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 6500 0 0 {name=MF2B
W=8
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 6530 100 6550 {}
C {devices/lab_pin.sym} 100 6550 0 1 {name=l293
lab=FB}
C {devices/lab_pin.sym} 60 6500 0 0 {name=l294
lab=FB}
N 100 6470 100 6450 {}
C {devices/lab_pin.sym} 100 6450 0 1 {name=l295
lab=VDD}
N 100 6500 220 6500 {}
C {devices/lab_pin.sym} 220 6500 0 1 {name=l296
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 6500 0 0 {name=MF2C
W=8
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 6530 540 6550 {}
C {devices/lab_pin.sym} 540 6550 0 1 {name=l297
lab=FB}
C {devices/lab_pin.sym} 500 6500 0 0 {name=l298
lab=FB}
N 540 6470 540 6450 {}
C {devices/lab_pin.sym} 540 6450 0 1 {name=l299
lab=VDD}
N 540 6500 660 6500 {}
C {devices/lab_pin.sym} 660 6500 0 1 {name=l300
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 6500 0 0 {name=MF3
W=8
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 980 6530 980 6550 {}
C {devices/lab_pin.sym} 980 6550 0 1 {name=l301
lab=LS}
C {devices/lab_pin.sym} 940 6500 0 0 {name=l302
lab=FB}
N 980 6470 980 6450 {}
C {devices/lab_pin.sym} 980 6450 0 1 {name=l303
lab=VDD}
N 980 6500 1100 6500 {}
C {devices/lab_pin.sym} 1100 6500 0 1 {name=l304
lab=VDD}
T {returns I_N/3 so that ML2 carries I_T} 920 6570 0 0 0.25 0.25 {}
T {N tail master, fed through the clamp device XMK2} 0 6730 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 6840 0 0 {name=MK4A
W=8
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 6870 100 6890 {}
C {devices/lab_pin.sym} 100 6890 0 1 {name=l305
lab=NY}
C {devices/lab_pin.sym} 60 6840 0 0 {name=l306
lab=FB}
N 100 6810 100 6790 {}
C {devices/lab_pin.sym} 100 6790 0 1 {name=l307
lab=VDD}
N 100 6840 220 6840 {}
C {devices/lab_pin.sym} 220 6840 0 1 {name=l308
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 6840 0 0 {name=MK4B
W=8
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 6870 540 6890 {}
C {devices/lab_pin.sym} 540 6890 0 1 {name=l309
lab=NY}
C {devices/lab_pin.sym} 500 6840 0 0 {name=l310
lab=FB}
N 540 6810 540 6790 {}
C {devices/lab_pin.sym} 540 6790 0 1 {name=l311
lab=VDD}
N 540 6840 660 6840 {}
C {devices/lab_pin.sym} 660 6840 0 1 {name=l312
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 6840 0 0 {name=MK4C
W=8
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 980 6870 980 6890 {}
C {devices/lab_pin.sym} 980 6890 0 1 {name=l313
lab=NY}
C {devices/lab_pin.sym} 940 6840 0 0 {name=l314
lab=FB}
N 980 6810 980 6790 {}
C {devices/lab_pin.sym} 980 6790 0 1 {name=l315
lab=VDD}
N 980 6840 1100 6840 {}
C {devices/lab_pin.sym} 1100 6840 0 1 {name=l316
lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 6840 0 0 {name=MK2A
W=8
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 1420 6810 1420 6790 {}
C {devices/lab_pin.sym} 1420 6790 0 1 {name=l317
lab=NY}
C {devices/lab_pin.sym} 1380 6840 0 0 {name=l318
lab=NK}
N 1420 6870 1420 6890 {}
C {devices/lab_pin.sym} 1420 6890 0 1 {name=l319
lab=NT}
N 1420 6840 1540 6840 {}
C {devices/lab_pin.sym} 1540 6840 0 1 {name=l320
lab=VSS}
T {triode below 3 I_T, saturates at 3 I_T, so NT carries min(I_N, 3 I_T)} 1360 6910 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 7060 0 0 {name=MK2B
W=8
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 7030 100 7010 {}
C {devices/lab_pin.sym} 100 7010 0 1 {name=l321
lab=NY}
C {devices/lab_pin.sym} 60 7060 0 0 {name=l322
lab=NK}
N 100 7090 100 7110 {}
C {devices/lab_pin.sym} 100 7110 0 1 {name=l323
lab=NT}
N 100 7060 220 7060 {}
C {devices/lab_pin.sym} 220 7060 0 1 {name=l324
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 7060 0 0 {name=MK2C
W=8
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 7030 540 7010 {}
C {devices/lab_pin.sym} 540 7010 0 1 {name=l325
lab=NY}
C {devices/lab_pin.sym} 500 7060 0 0 {name=l326
lab=NK}
N 540 7090 540 7110 {}
C {devices/lab_pin.sym} 540 7110 0 1 {name=l327
lab=NT}
N 540 7060 660 7060 {}
C {devices/lab_pin.sym} 660 7060 0 1 {name=l328
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 7060 0 0 {name=MK5A
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 980 7030 980 7010 {}
C {devices/lab_pin.sym} 980 7010 0 1 {name=l329
lab=NT}
C {devices/lab_pin.sym} 940 7060 0 0 {name=l330
lab=NT}
N 980 7090 980 7110 {}
C {devices/lab_pin.sym} 980 7110 0 1 {name=l331
lab=VSS}
N 980 7060 1100 7060 {}
C {devices/lab_pin.sym} 1100 7060 0 1 {name=l332
lab=VSS}
T {one part a tail part, 1:1 with every unit's tail} 920 7130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 7060 0 0 {name=MK5B
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 1420 7030 1420 7010 {}
C {devices/lab_pin.sym} 1420 7010 0 1 {name=l333
lab=NT}
C {devices/lab_pin.sym} 1380 7060 0 0 {name=l334
lab=NT}
N 1420 7090 1420 7110 {}
C {devices/lab_pin.sym} 1420 7110 0 1 {name=l335
lab=VSS}
N 1420 7060 1540 7060 {}
C {devices/lab_pin.sym} 1540 7060 0 1 {name=l336
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 7280 0 0 {name=MK5C
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 7250 100 7230 {}
C {devices/lab_pin.sym} 100 7230 0 1 {name=l337
lab=NT}
C {devices/lab_pin.sym} 60 7280 0 0 {name=l338
lab=NT}
N 100 7310 100 7330 {}
C {devices/lab_pin.sym} 100 7330 0 1 {name=l339
lab=VSS}
N 100 7280 220 7280 {}
C {devices/lab_pin.sym} 220 7280 0 1 {name=l340
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 7280 0 0 {name=MCN
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 7250 540 7230 {}
C {devices/lab_pin.sym} 540 7230 0 1 {name=l341
lab=ICN}
C {devices/lab_pin.sym} 500 7280 0 0 {name=l342
lab=NT}
N 540 7310 540 7330 {}
C {devices/lab_pin.sym} 540 7330 0 1 {name=l343
lab=VSS}
N 540 7280 660 7280 {}
C {devices/lab_pin.sym} 660 7280 0 1 {name=l344
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 7280 0 0 {name=MCP
W=16
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 980 7250 980 7230 {}
C {devices/lab_pin.sym} 980 7230 0 1 {name=l345
lab=ICP}
C {devices/lab_pin.sym} 940 7280 0 0 {name=l346
lab=RD}
N 980 7310 980 7330 {}
C {devices/lab_pin.sym} 980 7330 0 1 {name=l347
lab=VSS}
N 980 7280 1100 7280 {}
C {devices/lab_pin.sym} 1100 7280 0 1 {name=l348
lab=VSS}
T {clamp reference, 3 I_T through copies of XMK2 over copies of XMK5} 0 7510 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 7620 0 0 {name=MRKA
W=17
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 7650 100 7670 {}
C {devices/lab_pin.sym} 100 7670 0 1 {name=l349
lab=NK}
C {devices/lab_pin.sym} 60 7620 0 0 {name=l350
lab=ITAIL}
N 100 7590 100 7570 {}
C {devices/lab_pin.sym} 100 7570 0 1 {name=l351
lab=VDD}
N 100 7620 220 7620 {}
C {devices/lab_pin.sym} 220 7620 0 1 {name=l352
lab=VDD}
T {6 % over I_T sets the N-only gm to the P-only gm} 40 7690 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 7620 0 0 {name=MRKB
W=17
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 7650 540 7670 {}
C {devices/lab_pin.sym} 540 7670 0 1 {name=l353
lab=NK}
C {devices/lab_pin.sym} 500 7620 0 0 {name=l354
lab=ITAIL}
N 540 7590 540 7570 {}
C {devices/lab_pin.sym} 540 7570 0 1 {name=l355
lab=VDD}
N 540 7620 660 7620 {}
C {devices/lab_pin.sym} 660 7620 0 1 {name=l356
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 7620 0 0 {name=MRKC
W=17
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 980 7650 980 7670 {}
C {devices/lab_pin.sym} 980 7670 0 1 {name=l357
lab=NK}
C {devices/lab_pin.sym} 940 7620 0 0 {name=l358
lab=ITAIL}
N 980 7590 980 7570 {}
C {devices/lab_pin.sym} 980 7570 0 1 {name=l359
lab=VDD}
N 980 7620 1100 7620 {}
C {devices/lab_pin.sym} 1100 7620 0 1 {name=l360
lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 7620 0 0 {name=MK0A
W=8
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 1420 7590 1420 7570 {}
C {devices/lab_pin.sym} 1420 7570 0 1 {name=l361
lab=NK}
C {devices/lab_pin.sym} 1380 7620 0 0 {name=l362
lab=NK}
N 1420 7650 1420 7670 {}
C {devices/lab_pin.sym} 1420 7670 0 1 {name=l363
lab=NKS}
N 1420 7620 1540 7620 {}
C {devices/lab_pin.sym} 1540 7620 0 1 {name=l364
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 7840 0 0 {name=MK0B
W=8
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 7810 100 7790 {}
C {devices/lab_pin.sym} 100 7790 0 1 {name=l365
lab=NK}
C {devices/lab_pin.sym} 60 7840 0 0 {name=l366
lab=NK}
N 100 7870 100 7890 {}
C {devices/lab_pin.sym} 100 7890 0 1 {name=l367
lab=NKS}
N 100 7840 220 7840 {}
C {devices/lab_pin.sym} 220 7840 0 1 {name=l368
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 7840 0 0 {name=MK0C
W=8
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 7810 540 7790 {}
C {devices/lab_pin.sym} 540 7790 0 1 {name=l369
lab=NK}
C {devices/lab_pin.sym} 500 7840 0 0 {name=l370
lab=NK}
N 540 7870 540 7890 {}
C {devices/lab_pin.sym} 540 7890 0 1 {name=l371
lab=NKS}
N 540 7840 660 7840 {}
C {devices/lab_pin.sym} 660 7840 0 1 {name=l372
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 7840 0 0 {name=MK7A
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 980 7810 980 7790 {}
C {devices/lab_pin.sym} 980 7790 0 1 {name=l373
lab=NKS}
C {devices/lab_pin.sym} 940 7840 0 0 {name=l374
lab=NKS}
N 980 7870 980 7890 {}
C {devices/lab_pin.sym} 980 7890 0 1 {name=l375
lab=VSS}
N 980 7840 1100 7840 {}
C {devices/lab_pin.sym} 1100 7840 0 1 {name=l376
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 7840 0 0 {name=MK7B
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 1420 7810 1420 7790 {}
C {devices/lab_pin.sym} 1420 7790 0 1 {name=l377
lab=NKS}
C {devices/lab_pin.sym} 1380 7840 0 0 {name=l378
lab=NKS}
N 1420 7870 1420 7890 {}
C {devices/lab_pin.sym} 1420 7890 0 1 {name=l379
lab=VSS}
N 1420 7840 1540 7840 {}
C {devices/lab_pin.sym} 1540 7840 0 1 {name=l380
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 8060 0 0 {name=MK7C
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 8030 100 8010 {}
C {devices/lab_pin.sym} 100 8010 0 1 {name=l381
lab=NKS}
C {devices/lab_pin.sym} 60 8060 0 0 {name=l382
lab=NKS}
N 100 8090 100 8110 {}
C {devices/lab_pin.sym} 100 8110 0 1 {name=l383
lab=VSS}
N 100 8060 220 8060 {}
C {devices/lab_pin.sym} 220 8060 0 1 {name=l384
lab=VSS}
T {power-on detector} 0 8290 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 8400 0 0 {name=MD1
W=1
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 8430 100 8450 {}
C {devices/lab_pin.sym} 100 8450 0 1 {name=l385
lab=PX}
C {devices/lab_pin.sym} 60 8400 0 0 {name=l386
lab=PX}
N 100 8370 100 8350 {}
C {devices/lab_pin.sym} 100 8350 0 1 {name=l387
lab=VDD}
N 100 8400 220 8400 {}
C {devices/lab_pin.sym} 220 8400 0 1 {name=l388
lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 8400 0 0 {name=MD2A
W=0.42
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 8370 540 8350 {}
C {devices/lab_pin.sym} 540 8350 0 1 {name=l389
lab=PX}
C {devices/lab_pin.sym} 500 8400 0 0 {name=l390
lab=VDD}
N 540 8430 540 8450 {}
C {devices/lab_pin.sym} 540 8450 0 1 {name=l391
lab=PD1}
N 540 8400 660 8400 {}
C {devices/lab_pin.sym} 660 8400 0 1 {name=l392
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 8400 0 0 {name=MD2B
W=0.42
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 980 8370 980 8350 {}
C {devices/lab_pin.sym} 980 8350 0 1 {name=l393
lab=PD1}
C {devices/lab_pin.sym} 940 8400 0 0 {name=l394
lab=VDD}
N 980 8430 980 8450 {}
C {devices/lab_pin.sym} 980 8450 0 1 {name=l395
lab=PD2}
N 980 8400 1100 8400 {}
C {devices/lab_pin.sym} 1100 8400 0 1 {name=l396
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 8400 0 0 {name=MD2C
W=0.42
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 1420 8370 1420 8350 {}
C {devices/lab_pin.sym} 1420 8350 0 1 {name=l397
lab=PD2}
C {devices/lab_pin.sym} 1380 8400 0 0 {name=l398
lab=VDD}
N 1420 8430 1420 8450 {}
C {devices/lab_pin.sym} 1420 8450 0 1 {name=l399
lab=PD3}
N 1420 8400 1540 8400 {}
C {devices/lab_pin.sym} 1540 8400 0 1 {name=l400
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 8620 0 0 {name=MD2D
W=0.42
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 8590 100 8570 {}
C {devices/lab_pin.sym} 100 8570 0 1 {name=l401
lab=PD3}
C {devices/lab_pin.sym} 60 8620 0 0 {name=l402
lab=VDD}
N 100 8650 100 8670 {}
C {devices/lab_pin.sym} 100 8670 0 1 {name=l403
lab=VSS}
N 100 8620 220 8620 {}
C {devices/lab_pin.sym} 220 8620 0 1 {name=l404
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 8620 0 0 {name=MD3
W=1
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 8590 540 8570 {}
C {devices/lab_pin.sym} 540 8570 0 1 {name=l405
lab=PY}
C {devices/lab_pin.sym} 500 8620 0 0 {name=l406
lab=PX}
N 540 8650 540 8670 {}
C {devices/lab_pin.sym} 540 8670 0 1 {name=l407
lab=VSS}
N 540 8620 660 8620 {}
C {devices/lab_pin.sym} 660 8620 0 1 {name=l408
lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 8620 0 0 {name=MD4A
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 980 8650 980 8670 {}
C {devices/lab_pin.sym} 980 8670 0 1 {name=l409
lab=PY}
C {devices/lab_pin.sym} 940 8620 0 0 {name=l410
lab=VSS}
N 980 8590 980 8570 {}
C {devices/lab_pin.sym} 980 8570 0 1 {name=l411
lab=PU1}
N 980 8620 1100 8620 {}
C {devices/lab_pin.sym} 1100 8620 0 1 {name=l412
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 8620 0 0 {name=MD4B
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 1420 8650 1420 8670 {}
C {devices/lab_pin.sym} 1420 8670 0 1 {name=l413
lab=PU1}
C {devices/lab_pin.sym} 1380 8620 0 0 {name=l414
lab=VSS}
N 1420 8590 1420 8570 {}
C {devices/lab_pin.sym} 1420 8570 0 1 {name=l415
lab=PU2}
N 1420 8620 1540 8620 {}
C {devices/lab_pin.sym} 1540 8620 0 1 {name=l416
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 8840 0 0 {name=MD4C
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 8870 100 8890 {}
C {devices/lab_pin.sym} 100 8890 0 1 {name=l417
lab=PU2}
C {devices/lab_pin.sym} 60 8840 0 0 {name=l418
lab=VSS}
N 100 8810 100 8790 {}
C {devices/lab_pin.sym} 100 8790 0 1 {name=l419
lab=PU3}
N 100 8840 220 8840 {}
C {devices/lab_pin.sym} 220 8840 0 1 {name=l420
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 8840 0 0 {name=MD4D
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 8870 540 8890 {}
C {devices/lab_pin.sym} 540 8890 0 1 {name=l421
lab=PU3}
C {devices/lab_pin.sym} 500 8840 0 0 {name=l422
lab=VSS}
N 540 8810 540 8790 {}
C {devices/lab_pin.sym} 540 8790 0 1 {name=l423
lab=VDD}
N 540 8840 660 8840 {}
C {devices/lab_pin.sym} 660 8840 0 1 {name=l424
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 8840 0 0 {name=MI1
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 980 8870 980 8890 {}
C {devices/lab_pin.sym} 980 8890 0 1 {name=l425
lab=PZ}
C {devices/lab_pin.sym} 940 8840 0 0 {name=l426
lab=PY}
N 980 8810 980 8790 {}
C {devices/lab_pin.sym} 980 8790 0 1 {name=l427
lab=VDD}
N 980 8840 1100 8840 {}
C {devices/lab_pin.sym} 1100 8840 0 1 {name=l428
lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 8840 0 0 {name=MI2
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 1420 8810 1420 8790 {}
C {devices/lab_pin.sym} 1420 8790 0 1 {name=l429
lab=PZ}
C {devices/lab_pin.sym} 1380 8840 0 0 {name=l430
lab=PY}
N 1420 8870 1420 8890 {}
C {devices/lab_pin.sym} 1420 8890 0 1 {name=l431
lab=VSS}
N 1420 8840 1540 8840 {}
C {devices/lab_pin.sym} 1540 8840 0 1 {name=l432
lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 9060 0 0 {name=MI3
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 9090 100 9110 {}
C {devices/lab_pin.sym} 100 9110 0 1 {name=l433
lab=POR}
C {devices/lab_pin.sym} 60 9060 0 0 {name=l434
lab=PZ}
N 100 9030 100 9010 {}
C {devices/lab_pin.sym} 100 9010 0 1 {name=l435
lab=VDD}
N 100 9060 220 9060 {}
C {devices/lab_pin.sym} 220 9060 0 1 {name=l436
lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 9060 0 0 {name=MI4
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 9030 540 9010 {}
C {devices/lab_pin.sym} 540 9010 0 1 {name=l437
lab=POR}
C {devices/lab_pin.sym} 500 9060 0 0 {name=l438
lab=PZ}
N 540 9090 540 9110 {}
C {devices/lab_pin.sym} 540 9110 0 1 {name=l439
lab=VSS}
N 540 9060 660 9060 {}
C {devices/lab_pin.sym} 660 9060 0 1 {name=l440
lab=VSS}
T {power-up switch} 0 9290 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 9400 0 0 {name=MSU
W=1
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 9370 100 9350 {}
C {devices/lab_pin.sym} 100 9350 0 1 {name=l441
lab=LS}
C {devices/lab_pin.sym} 60 9400 0 0 {name=l442
lab=POR}
N 100 9430 100 9450 {}
C {devices/lab_pin.sym} 100 9450 0 1 {name=l443
lab=NL}
N 100 9400 220 9400 {}
C {devices/lab_pin.sym} 220 9400 0 1 {name=l444
lab=VSS}
