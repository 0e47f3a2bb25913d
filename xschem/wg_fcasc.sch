v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
*  wg_fcasc.sch   schematic of the cell
* ------------------------------------------------------------------
* Typed out by tools/cir2sch.py from cells/wg_fcasc.cir. Edit the .cir and
* rerun make schematics, never this file by hand.
}
G {}
K {}
V {}
S {}
E {}
T {wg_fcasc   typed out by tools/cir2sch.py from cells/wg_fcasc.cir, do not edit by hand} -360 -190 0 0 0.5 0.5 {}
T {ports} -360 -110 0 0 0.4 0.4 {}
C {devices/iopin.sym} -360 0 0 0 {name=p1
lab=VDD}
C {devices/iopin.sym} -360 40 0 0 {name=p2
lab=VSS}
C {devices/iopin.sym} -360 80 0 0 {name=p3
lab=DNP}
C {devices/iopin.sym} -360 120 0 0 {name=p4
lab=DNN}
C {devices/iopin.sym} -360 160 0 0 {name=p5
lab=DPP}
C {devices/iopin.sym} -360 200 0 0 {name=p6
lab=DPN}
C {devices/iopin.sym} -360 240 0 0 {name=p7
lab=ICN}
C {devices/iopin.sym} -360 280 0 0 {name=p8
lab=ICP}
C {devices/iopin.sym} -360 320 0 0 {name=p9
lab=IFOLD}
C {devices/iopin.sym} -360 360 0 0 {name=p10
lab=RH}
C {devices/iopin.sym} -360 400 0 0 {name=p11
lab=RHB}
C {devices/iopin.sym} -360 440 0 0 {name=p12
lab=CMI}
C {devices/iopin.sym} -360 480 0 0 {name=p13
lab=OUTP}
C {devices/iopin.sym} -360 520 0 0 {name=p14
lab=OUTN}
T {branch reference} 0 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 0 0 0 {name=MB0
W=8
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 30 100 50 {}
C {devices/lab_pin.sym} 100 50 0 1 {name=l1
lab=IFOLD}
C {devices/lab_pin.sym} 60 0 0 0 {name=l2
lab=IFOLD}
N 100 -30 100 -50 {}
C {devices/lab_pin.sym} 100 -50 0 1 {name=l3
lab=VDD}
N 100 0 220 0 {}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4
lab=VDD}
T {unit top source, 5 uA} 40 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MB1
W=8
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 30 540 50 {}
C {devices/lab_pin.sym} 540 50 0 1 {name=l5
lab=BN}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6
lab=IFOLD}
N 540 -30 540 -50 {}
C {devices/lab_pin.sym} 540 -50 0 1 {name=l7
lab=VDD}
N 540 0 660 0 {}
C {devices/lab_pin.sym} 660 0 0 1 {name=l8
lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 0 0 0 {name=MB2
W=4
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 980 -30 980 -50 {}
C {devices/lab_pin.sym} 980 -50 0 1 {name=l9
lab=BN}
C {devices/lab_pin.sym} 940 0 0 0 {name=l10
lab=BN}
N 980 30 980 50 {}
C {devices/lab_pin.sym} 980 50 0 1 {name=l11
lab=VSS}
N 980 0 1100 0 {}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l12
lab=VSS}
T {unit bottom sink, 5 uA} 920 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MB3
W=8
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 1420 30 1420 50 {}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l13
lab=CN}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l14
lab=IFOLD}
N 1420 -30 1420 -50 {}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l15
lab=VDD}
N 1420 0 1540 0 {}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l16
lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 220 0 0 {name=MB4
W=1
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 190 100 170 {}
C {devices/lab_pin.sym} 100 170 0 1 {name=l17
lab=CN}
C {devices/lab_pin.sym} 60 220 0 0 {name=l18
lab=CN}
N 100 250 100 270 {}
C {devices/lab_pin.sym} 100 270 0 1 {name=l19
lab=VSS}
N 100 220 220 220 {}
C {devices/lab_pin.sym} 220 220 0 1 {name=l20
lab=VSS}
T {Vgs of a cascode plus 0.25 V for the sink} 40 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 220 0 0 {name=MB5
W=4
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 190 540 170 {}
C {devices/lab_pin.sym} 540 170 0 1 {name=l21
lab=CP}
C {devices/lab_pin.sym} 500 220 0 0 {name=l22
lab=BN}
N 540 250 540 270 {}
C {devices/lab_pin.sym} 540 270 0 1 {name=l23
lab=VSS}
N 540 220 660 220 {}
C {devices/lab_pin.sym} 660 220 0 1 {name=l24
lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 220 0 0 {name=MB6
W=1.8
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 980 250 980 270 {}
C {devices/lab_pin.sym} 980 270 0 1 {name=l25
lab=CP}
C {devices/lab_pin.sym} 940 220 0 0 {name=l26
lab=CP}
N 980 190 980 170 {}
C {devices/lab_pin.sym} 980 170 0 1 {name=l27
lab=VDD}
N 980 220 1100 220 {}
C {devices/lab_pin.sym} 1100 220 0 1 {name=l28
lab=VDD}
T {Vsg of a cascode plus 0.3 V for the source} 920 290 0 0 0.25 0.25 {}
T {pair-current copies} 0 450 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 560 0 0 {name=MQN
W=8
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 590 100 610 {}
C {devices/lab_pin.sym} 100 610 0 1 {name=l29
lab=ICN}
C {devices/lab_pin.sym} 60 560 0 0 {name=l30
lab=ICN}
N 100 530 100 510 {}
C {devices/lab_pin.sym} 100 510 0 1 {name=l31
lab=VDD}
N 100 560 220 560 {}
C {devices/lab_pin.sym} 220 560 0 1 {name=l32
lab=VDD}
T {carries I_N/3 of one unit} 40 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 560 0 0 {name=MQP0
W=8
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 590 540 610 {}
C {devices/lab_pin.sym} 540 610 0 1 {name=l33
lab=ICP}
C {devices/lab_pin.sym} 500 560 0 0 {name=l34
lab=ICP}
N 540 530 540 510 {}
C {devices/lab_pin.sym} 540 510 0 1 {name=l35
lab=VDD}
N 540 560 660 560 {}
C {devices/lab_pin.sym} 660 560 0 1 {name=l36
lab=VDD}
T {carries I_P/3 of one unit} 480 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 560 0 0 {name=MQP1
W=8
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 980 590 980 610 {}
C {devices/lab_pin.sym} 980 610 0 1 {name=l37
lab=QP}
C {devices/lab_pin.sym} 940 560 0 0 {name=l38
lab=ICP}
N 980 530 980 510 {}
C {devices/lab_pin.sym} 980 510 0 1 {name=l39
lab=VDD}
N 980 560 1100 560 {}
C {devices/lab_pin.sym} 1100 560 0 1 {name=l40
lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 560 0 0 {name=MQP2
W=2
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 1420 530 1420 510 {}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l41
lab=QP}
C {devices/lab_pin.sym} 1380 560 0 0 {name=l42
lab=QP}
N 1420 590 1420 610 {}
C {devices/lab_pin.sym} 1420 610 0 1 {name=l43
lab=VSS}
N 1420 560 1540 560 {}
C {devices/lab_pin.sym} 1540 560 0 1 {name=l44
lab=VSS}
T {unit 1 top, each side I_C plus half the N-pair current} 0 790 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 900 0 0 {name=MT1P
W=8
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 930 100 950 {}
C {devices/lab_pin.sym} 100 950 0 1 {name=l45
lab=DNN}
C {devices/lab_pin.sym} 60 900 0 0 {name=l46
lab=IFOLD}
N 100 870 100 850 {}
C {devices/lab_pin.sym} 100 850 0 1 {name=l47
lab=VDD}
N 100 900 220 900 {}
C {devices/lab_pin.sym} 220 900 0 1 {name=l48
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 900 0 0 {name=MT1N
W=8
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 930 540 950 {}
C {devices/lab_pin.sym} 540 950 0 1 {name=l49
lab=DNP}
C {devices/lab_pin.sym} 500 900 0 0 {name=l50
lab=IFOLD}
N 540 870 540 850 {}
C {devices/lab_pin.sym} 540 850 0 1 {name=l51
lab=VDD}
N 540 900 660 900 {}
C {devices/lab_pin.sym} 660 900 0 1 {name=l52
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 900 0 0 {name=MU1P
W=12
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 980 930 980 950 {}
C {devices/lab_pin.sym} 980 950 0 1 {name=l53
lab=DNN}
C {devices/lab_pin.sym} 940 900 0 0 {name=l54
lab=ICN}
N 980 870 980 850 {}
C {devices/lab_pin.sym} 980 850 0 1 {name=l55
lab=VDD}
N 980 900 1100 900 {}
C {devices/lab_pin.sym} 1100 900 0 1 {name=l56
lab=VDD}
T {3/2 of ICN is half the unit's N-pair current} 920 970 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 900 0 0 {name=MU1N
W=12
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 1420 930 1420 950 {}
C {devices/lab_pin.sym} 1420 950 0 1 {name=l57
lab=DNP}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l58
lab=ICN}
N 1420 870 1420 850 {}
C {devices/lab_pin.sym} 1420 850 0 1 {name=l59
lab=VDD}
N 1420 900 1540 900 {}
C {devices/lab_pin.sym} 1540 900 0 1 {name=l60
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 1120 0 0 {name=MC1P
W=8
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 1150 100 1170 {}
C {devices/lab_pin.sym} 100 1170 0 1 {name=l61
lab=OUTP}
C {devices/lab_pin.sym} 60 1120 0 0 {name=l62
lab=CP}
N 100 1090 100 1070 {}
C {devices/lab_pin.sym} 100 1070 0 1 {name=l63
lab=DNN}
N 100 1120 220 1120 {}
C {devices/lab_pin.sym} 220 1120 0 1 {name=l64
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1120 0 0 {name=MC1N
W=8
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 1150 540 1170 {}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l65
lab=OUTN}
C {devices/lab_pin.sym} 500 1120 0 0 {name=l66
lab=CP}
N 540 1090 540 1070 {}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l67
lab=DNP}
N 540 1120 660 1120 {}
C {devices/lab_pin.sym} 660 1120 0 1 {name=l68
lab=VDD}
T {unit 1 bottom, each side I_C from the CMFB plus half the P-pair current} 0 1350 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 1460 0 0 {name=MK1P
W=4
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 1430 100 1410 {}
C {devices/lab_pin.sym} 100 1410 0 1 {name=l69
lab=OUTP}
C {devices/lab_pin.sym} 60 1460 0 0 {name=l70
lab=CN}
N 100 1490 100 1510 {}
C {devices/lab_pin.sym} 100 1510 0 1 {name=l71
lab=DPN}
N 100 1460 220 1460 {}
C {devices/lab_pin.sym} 220 1460 0 1 {name=l72
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1460 0 0 {name=MK1N
W=4
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 1430 540 1410 {}
C {devices/lab_pin.sym} 540 1410 0 1 {name=l73
lab=OUTN}
C {devices/lab_pin.sym} 500 1460 0 0 {name=l74
lab=CN}
N 540 1490 540 1510 {}
C {devices/lab_pin.sym} 540 1510 0 1 {name=l75
lab=DPP}
N 540 1460 660 1460 {}
C {devices/lab_pin.sym} 660 1460 0 1 {name=l76
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 1460 0 0 {name=MF1P
W=8
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 980 1430 980 1410 {}
C {devices/lab_pin.sym} 980 1410 0 1 {name=l77
lab=DPN}
C {devices/lab_pin.sym} 940 1460 0 0 {name=l78
lab=CMI}
N 980 1490 980 1510 {}
C {devices/lab_pin.sym} 980 1510 0 1 {name=l79
lab=VSS}
N 980 1460 1100 1460 {}
C {devices/lab_pin.sym} 1100 1460 0 1 {name=l80
lab=VSS}
T {all of I_C, 5 uA when CMO carries 2.5 uA, for CM accuracy in the low range} 920 1530 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1460 0 0 {name=MF1N
W=8
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 1420 1430 1420 1410 {}
C {devices/lab_pin.sym} 1420 1410 0 1 {name=l81
lab=DPP}
C {devices/lab_pin.sym} 1380 1460 0 0 {name=l82
lab=CMI}
N 1420 1490 1420 1510 {}
C {devices/lab_pin.sym} 1420 1510 0 1 {name=l83
lab=VSS}
N 1420 1460 1540 1460 {}
C {devices/lab_pin.sym} 1540 1460 0 1 {name=l84
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 1680 0 0 {name=MV1P
W=3
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 1650 100 1630 {}
C {devices/lab_pin.sym} 100 1630 0 1 {name=l85
lab=DPN}
C {devices/lab_pin.sym} 60 1680 0 0 {name=l86
lab=QP}
N 100 1710 100 1730 {}
C {devices/lab_pin.sym} 100 1730 0 1 {name=l87
lab=VSS}
N 100 1680 220 1680 {}
C {devices/lab_pin.sym} 220 1680 0 1 {name=l88
lab=VSS}
T {3/2 of ICP is half the unit's P-pair current} 40 1750 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1680 0 0 {name=MV1N
W=3
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 1650 540 1630 {}
C {devices/lab_pin.sym} 540 1630 0 1 {name=l89
lab=DPP}
C {devices/lab_pin.sym} 500 1680 0 0 {name=l90
lab=QP}
N 540 1710 540 1730 {}
C {devices/lab_pin.sym} 540 1730 0 1 {name=l91
lab=VSS}
N 540 1680 660 1680 {}
C {devices/lab_pin.sym} 660 1680 0 1 {name=l92
lab=VSS}
T {units 2 to 4 top} 0 1910 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 2020 0 0 {name=MT2P
W=8
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 2050 100 2070 {}
C {devices/lab_pin.sym} 100 2070 0 1 {name=l93
lab=DNN}
C {devices/lab_pin.sym} 60 2020 0 0 {name=l94
lab=BPS}
N 100 1990 100 1970 {}
C {devices/lab_pin.sym} 100 1970 0 1 {name=l95
lab=VDD}
N 100 2020 220 2020 {}
C {devices/lab_pin.sym} 220 2020 0 1 {name=l96
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2020 0 0 {name=MT2N
W=8
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 2050 540 2070 {}
C {devices/lab_pin.sym} 540 2070 0 1 {name=l97
lab=DNP}
C {devices/lab_pin.sym} 500 2020 0 0 {name=l98
lab=BPS}
N 540 1990 540 1970 {}
C {devices/lab_pin.sym} 540 1970 0 1 {name=l99
lab=VDD}
N 540 2020 660 2020 {}
C {devices/lab_pin.sym} 660 2020 0 1 {name=l100
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 2020 0 0 {name=MU2P
W=12
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 980 2050 980 2070 {}
C {devices/lab_pin.sym} 980 2070 0 1 {name=l101
lab=DNN}
C {devices/lab_pin.sym} 940 2020 0 0 {name=l102
lab=QNS}
N 980 1990 980 1970 {}
C {devices/lab_pin.sym} 980 1970 0 1 {name=l103
lab=VDD}
N 980 2020 1100 2020 {}
C {devices/lab_pin.sym} 1100 2020 0 1 {name=l104
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 2020 0 0 {name=MU2N
W=12
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 1420 2050 1420 2070 {}
C {devices/lab_pin.sym} 1420 2070 0 1 {name=l105
lab=DNP}
C {devices/lab_pin.sym} 1380 2020 0 0 {name=l106
lab=QNS}
N 1420 1990 1420 1970 {}
C {devices/lab_pin.sym} 1420 1970 0 1 {name=l107
lab=VDD}
N 1420 2020 1540 2020 {}
C {devices/lab_pin.sym} 1540 2020 0 1 {name=l108
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 2240 0 0 {name=MC2P
W=8
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 2270 100 2290 {}
C {devices/lab_pin.sym} 100 2290 0 1 {name=l109
lab=OUTP}
C {devices/lab_pin.sym} 60 2240 0 0 {name=l110
lab=CPS}
N 100 2210 100 2190 {}
C {devices/lab_pin.sym} 100 2190 0 1 {name=l111
lab=DNN}
N 100 2240 220 2240 {}
C {devices/lab_pin.sym} 220 2240 0 1 {name=l112
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2240 0 0 {name=MC2N
W=8
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 2270 540 2290 {}
C {devices/lab_pin.sym} 540 2290 0 1 {name=l113
lab=OUTN}
C {devices/lab_pin.sym} 500 2240 0 0 {name=l114
lab=CPS}
N 540 2210 540 2190 {}
C {devices/lab_pin.sym} 540 2190 0 1 {name=l115
lab=DNP}
N 540 2240 660 2240 {}
C {devices/lab_pin.sym} 660 2240 0 1 {name=l116
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 2240 0 0 {name=MT3P
W=8
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 980 2270 980 2290 {}
C {devices/lab_pin.sym} 980 2290 0 1 {name=l117
lab=DNN}
C {devices/lab_pin.sym} 940 2240 0 0 {name=l118
lab=BPS}
N 980 2210 980 2190 {}
C {devices/lab_pin.sym} 980 2190 0 1 {name=l119
lab=VDD}
N 980 2240 1100 2240 {}
C {devices/lab_pin.sym} 1100 2240 0 1 {name=l120
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 2240 0 0 {name=MT3N
W=8
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 1420 2270 1420 2290 {}
C {devices/lab_pin.sym} 1420 2290 0 1 {name=l121
lab=DNP}
C {devices/lab_pin.sym} 1380 2240 0 0 {name=l122
lab=BPS}
N 1420 2210 1420 2190 {}
C {devices/lab_pin.sym} 1420 2190 0 1 {name=l123
lab=VDD}
N 1420 2240 1540 2240 {}
C {devices/lab_pin.sym} 1540 2240 0 1 {name=l124
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 2460 0 0 {name=MU3P
W=12
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 2490 100 2510 {}
C {devices/lab_pin.sym} 100 2510 0 1 {name=l125
lab=DNN}
C {devices/lab_pin.sym} 60 2460 0 0 {name=l126
lab=QNS}
N 100 2430 100 2410 {}
C {devices/lab_pin.sym} 100 2410 0 1 {name=l127
lab=VDD}
N 100 2460 220 2460 {}
C {devices/lab_pin.sym} 220 2460 0 1 {name=l128
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2460 0 0 {name=MU3N
W=12
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 2490 540 2510 {}
C {devices/lab_pin.sym} 540 2510 0 1 {name=l129
lab=DNP}
C {devices/lab_pin.sym} 500 2460 0 0 {name=l130
lab=QNS}
N 540 2430 540 2410 {}
C {devices/lab_pin.sym} 540 2410 0 1 {name=l131
lab=VDD}
N 540 2460 660 2460 {}
C {devices/lab_pin.sym} 660 2460 0 1 {name=l132
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 2460 0 0 {name=MC3P
W=8
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 980 2490 980 2510 {}
C {devices/lab_pin.sym} 980 2510 0 1 {name=l133
lab=OUTP}
C {devices/lab_pin.sym} 940 2460 0 0 {name=l134
lab=CPS}
N 980 2430 980 2410 {}
C {devices/lab_pin.sym} 980 2410 0 1 {name=l135
lab=DNN}
N 980 2460 1100 2460 {}
C {devices/lab_pin.sym} 1100 2460 0 1 {name=l136
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 2460 0 0 {name=MC3N
W=8
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 1420 2490 1420 2510 {}
C {devices/lab_pin.sym} 1420 2510 0 1 {name=l137
lab=OUTN}
C {devices/lab_pin.sym} 1380 2460 0 0 {name=l138
lab=CPS}
N 1420 2430 1420 2410 {}
C {devices/lab_pin.sym} 1420 2410 0 1 {name=l139
lab=DNP}
N 1420 2460 1540 2460 {}
C {devices/lab_pin.sym} 1540 2460 0 1 {name=l140
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 2680 0 0 {name=MT4P
W=8
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 2710 100 2730 {}
C {devices/lab_pin.sym} 100 2730 0 1 {name=l141
lab=DNN}
C {devices/lab_pin.sym} 60 2680 0 0 {name=l142
lab=BPS}
N 100 2650 100 2630 {}
C {devices/lab_pin.sym} 100 2630 0 1 {name=l143
lab=VDD}
N 100 2680 220 2680 {}
C {devices/lab_pin.sym} 220 2680 0 1 {name=l144
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2680 0 0 {name=MT4N
W=8
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 2710 540 2730 {}
C {devices/lab_pin.sym} 540 2730 0 1 {name=l145
lab=DNP}
C {devices/lab_pin.sym} 500 2680 0 0 {name=l146
lab=BPS}
N 540 2650 540 2630 {}
C {devices/lab_pin.sym} 540 2630 0 1 {name=l147
lab=VDD}
N 540 2680 660 2680 {}
C {devices/lab_pin.sym} 660 2680 0 1 {name=l148
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 2680 0 0 {name=MU4P
W=12
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 980 2710 980 2730 {}
C {devices/lab_pin.sym} 980 2730 0 1 {name=l149
lab=DNN}
C {devices/lab_pin.sym} 940 2680 0 0 {name=l150
lab=QNS}
N 980 2650 980 2630 {}
C {devices/lab_pin.sym} 980 2630 0 1 {name=l151
lab=VDD}
N 980 2680 1100 2680 {}
C {devices/lab_pin.sym} 1100 2680 0 1 {name=l152
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 2680 0 0 {name=MU4N
W=12
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 1420 2710 1420 2730 {}
C {devices/lab_pin.sym} 1420 2730 0 1 {name=l153
lab=DNP}
C {devices/lab_pin.sym} 1380 2680 0 0 {name=l154
lab=QNS}
N 1420 2650 1420 2630 {}
C {devices/lab_pin.sym} 1420 2630 0 1 {name=l155
lab=VDD}
N 1420 2680 1540 2680 {}
C {devices/lab_pin.sym} 1540 2680 0 1 {name=l156
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 2900 0 0 {name=MC4P
W=8
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 2930 100 2950 {}
C {devices/lab_pin.sym} 100 2950 0 1 {name=l157
lab=OUTP}
C {devices/lab_pin.sym} 60 2900 0 0 {name=l158
lab=CPS}
N 100 2870 100 2850 {}
C {devices/lab_pin.sym} 100 2850 0 1 {name=l159
lab=DNN}
N 100 2900 220 2900 {}
C {devices/lab_pin.sym} 220 2900 0 1 {name=l160
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2900 0 0 {name=MC4N
W=8
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 2930 540 2950 {}
C {devices/lab_pin.sym} 540 2950 0 1 {name=l161
lab=OUTN}
C {devices/lab_pin.sym} 500 2900 0 0 {name=l162
lab=CPS}
N 540 2870 540 2850 {}
C {devices/lab_pin.sym} 540 2850 0 1 {name=l163
lab=DNP}
N 540 2900 660 2900 {}
C {devices/lab_pin.sym} 660 2900 0 1 {name=l164
lab=VDD}
T {units 2 to 4 bottom, 0.7 I_C fixed and 0.3 I_C from the CMFB, which
keeps the high range's CMFB crossover below the fold pole} 0 3110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 3240 0 0 {name=MK2P
W=4
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 3210 100 3190 {}
C {devices/lab_pin.sym} 100 3190 0 1 {name=l165
lab=OUTP}
C {devices/lab_pin.sym} 60 3240 0 0 {name=l166
lab=CNS}
N 100 3270 100 3290 {}
C {devices/lab_pin.sym} 100 3290 0 1 {name=l167
lab=DPN}
N 100 3240 220 3240 {}
C {devices/lab_pin.sym} 220 3240 0 1 {name=l168
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 3240 0 0 {name=MK2N
W=4
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 3210 540 3190 {}
C {devices/lab_pin.sym} 540 3190 0 1 {name=l169
lab=OUTN}
C {devices/lab_pin.sym} 500 3240 0 0 {name=l170
lab=CNS}
N 540 3270 540 3290 {}
C {devices/lab_pin.sym} 540 3290 0 1 {name=l171
lab=DPP}
N 540 3240 660 3240 {}
C {devices/lab_pin.sym} 660 3240 0 1 {name=l172
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 3240 0 0 {name=MS2P
W=2.8
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 980 3210 980 3190 {}
C {devices/lab_pin.sym} 980 3190 0 1 {name=l173
lab=DPN}
C {devices/lab_pin.sym} 940 3240 0 0 {name=l174
lab=BNS}
N 980 3270 980 3290 {}
C {devices/lab_pin.sym} 980 3290 0 1 {name=l175
lab=VSS}
N 980 3240 1100 3240 {}
C {devices/lab_pin.sym} 1100 3240 0 1 {name=l176
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 3240 0 0 {name=MS2N
W=2.8
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 1420 3210 1420 3190 {}
C {devices/lab_pin.sym} 1420 3190 0 1 {name=l177
lab=DPP}
C {devices/lab_pin.sym} 1380 3240 0 0 {name=l178
lab=BNS}
N 1420 3270 1420 3290 {}
C {devices/lab_pin.sym} 1420 3290 0 1 {name=l179
lab=VSS}
N 1420 3240 1540 3240 {}
C {devices/lab_pin.sym} 1540 3240 0 1 {name=l180
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 3460 0 0 {name=MF2P
W=2.4
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 3430 100 3410 {}
C {devices/lab_pin.sym} 100 3410 0 1 {name=l181
lab=DPN}
C {devices/lab_pin.sym} 60 3460 0 0 {name=l182
lab=CMS}
N 100 3490 100 3510 {}
C {devices/lab_pin.sym} 100 3510 0 1 {name=l183
lab=VSS}
N 100 3460 220 3460 {}
C {devices/lab_pin.sym} 220 3460 0 1 {name=l184
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 3460 0 0 {name=MF2N
W=2.4
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 3430 540 3410 {}
C {devices/lab_pin.sym} 540 3410 0 1 {name=l185
lab=DPP}
C {devices/lab_pin.sym} 500 3460 0 0 {name=l186
lab=CMS}
N 540 3490 540 3510 {}
C {devices/lab_pin.sym} 540 3510 0 1 {name=l187
lab=VSS}
N 540 3460 660 3460 {}
C {devices/lab_pin.sym} 660 3460 0 1 {name=l188
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 3460 0 0 {name=MV2P
W=3
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 980 3430 980 3410 {}
C {devices/lab_pin.sym} 980 3410 0 1 {name=l189
lab=DPN}
C {devices/lab_pin.sym} 940 3460 0 0 {name=l190
lab=QPS}
N 980 3490 980 3510 {}
C {devices/lab_pin.sym} 980 3510 0 1 {name=l191
lab=VSS}
N 980 3460 1100 3460 {}
C {devices/lab_pin.sym} 1100 3460 0 1 {name=l192
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 3460 0 0 {name=MV2N
W=3
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 1420 3430 1420 3410 {}
C {devices/lab_pin.sym} 1420 3410 0 1 {name=l193
lab=DPP}
C {devices/lab_pin.sym} 1380 3460 0 0 {name=l194
lab=QPS}
N 1420 3490 1420 3510 {}
C {devices/lab_pin.sym} 1420 3510 0 1 {name=l195
lab=VSS}
N 1420 3460 1540 3460 {}
C {devices/lab_pin.sym} 1540 3460 0 1 {name=l196
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 3680 0 0 {name=MK3P
W=4
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 3650 100 3630 {}
C {devices/lab_pin.sym} 100 3630 0 1 {name=l197
lab=OUTP}
C {devices/lab_pin.sym} 60 3680 0 0 {name=l198
lab=CNS}
N 100 3710 100 3730 {}
C {devices/lab_pin.sym} 100 3730 0 1 {name=l199
lab=DPN}
N 100 3680 220 3680 {}
C {devices/lab_pin.sym} 220 3680 0 1 {name=l200
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 3680 0 0 {name=MK3N
W=4
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 3650 540 3630 {}
C {devices/lab_pin.sym} 540 3630 0 1 {name=l201
lab=OUTN}
C {devices/lab_pin.sym} 500 3680 0 0 {name=l202
lab=CNS}
N 540 3710 540 3730 {}
C {devices/lab_pin.sym} 540 3730 0 1 {name=l203
lab=DPP}
N 540 3680 660 3680 {}
C {devices/lab_pin.sym} 660 3680 0 1 {name=l204
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 3680 0 0 {name=MS3P
W=2.8
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 980 3650 980 3630 {}
C {devices/lab_pin.sym} 980 3630 0 1 {name=l205
lab=DPN}
C {devices/lab_pin.sym} 940 3680 0 0 {name=l206
lab=BNS}
N 980 3710 980 3730 {}
C {devices/lab_pin.sym} 980 3730 0 1 {name=l207
lab=VSS}
N 980 3680 1100 3680 {}
C {devices/lab_pin.sym} 1100 3680 0 1 {name=l208
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 3680 0 0 {name=MS3N
W=2.8
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 1420 3650 1420 3630 {}
C {devices/lab_pin.sym} 1420 3630 0 1 {name=l209
lab=DPP}
C {devices/lab_pin.sym} 1380 3680 0 0 {name=l210
lab=BNS}
N 1420 3710 1420 3730 {}
C {devices/lab_pin.sym} 1420 3730 0 1 {name=l211
lab=VSS}
N 1420 3680 1540 3680 {}
C {devices/lab_pin.sym} 1540 3680 0 1 {name=l212
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 3900 0 0 {name=MF3P
W=2.4
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 3870 100 3850 {}
C {devices/lab_pin.sym} 100 3850 0 1 {name=l213
lab=DPN}
C {devices/lab_pin.sym} 60 3900 0 0 {name=l214
lab=CMS}
N 100 3930 100 3950 {}
C {devices/lab_pin.sym} 100 3950 0 1 {name=l215
lab=VSS}
N 100 3900 220 3900 {}
C {devices/lab_pin.sym} 220 3900 0 1 {name=l216
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 3900 0 0 {name=MF3N
W=2.4
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 3870 540 3850 {}
C {devices/lab_pin.sym} 540 3850 0 1 {name=l217
lab=DPP}
C {devices/lab_pin.sym} 500 3900 0 0 {name=l218
lab=CMS}
N 540 3930 540 3950 {}
C {devices/lab_pin.sym} 540 3950 0 1 {name=l219
lab=VSS}
N 540 3900 660 3900 {}
C {devices/lab_pin.sym} 660 3900 0 1 {name=l220
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 3900 0 0 {name=MV3P
W=3
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 980 3870 980 3850 {}
C {devices/lab_pin.sym} 980 3850 0 1 {name=l221
lab=DPN}
C {devices/lab_pin.sym} 940 3900 0 0 {name=l222
lab=QPS}
N 980 3930 980 3950 {}
C {devices/lab_pin.sym} 980 3950 0 1 {name=l223
lab=VSS}
N 980 3900 1100 3900 {}
C {devices/lab_pin.sym} 1100 3900 0 1 {name=l224
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 3900 0 0 {name=MV3N
W=3
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 1420 3870 1420 3850 {}
C {devices/lab_pin.sym} 1420 3850 0 1 {name=l225
lab=DPP}
C {devices/lab_pin.sym} 1380 3900 0 0 {name=l226
lab=QPS}
N 1420 3930 1420 3950 {}
C {devices/lab_pin.sym} 1420 3950 0 1 {name=l227
lab=VSS}
N 1420 3900 1540 3900 {}
C {devices/lab_pin.sym} 1540 3900 0 1 {name=l228
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 4120 0 0 {name=MK4P
W=4
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 4090 100 4070 {}
C {devices/lab_pin.sym} 100 4070 0 1 {name=l229
lab=OUTP}
C {devices/lab_pin.sym} 60 4120 0 0 {name=l230
lab=CNS}
N 100 4150 100 4170 {}
C {devices/lab_pin.sym} 100 4170 0 1 {name=l231
lab=DPN}
N 100 4120 220 4120 {}
C {devices/lab_pin.sym} 220 4120 0 1 {name=l232
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 4120 0 0 {name=MK4N
W=4
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 4090 540 4070 {}
C {devices/lab_pin.sym} 540 4070 0 1 {name=l233
lab=OUTN}
C {devices/lab_pin.sym} 500 4120 0 0 {name=l234
lab=CNS}
N 540 4150 540 4170 {}
C {devices/lab_pin.sym} 540 4170 0 1 {name=l235
lab=DPP}
N 540 4120 660 4120 {}
C {devices/lab_pin.sym} 660 4120 0 1 {name=l236
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 4120 0 0 {name=MS4P
W=2.8
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 980 4090 980 4070 {}
C {devices/lab_pin.sym} 980 4070 0 1 {name=l237
lab=DPN}
C {devices/lab_pin.sym} 940 4120 0 0 {name=l238
lab=BNS}
N 980 4150 980 4170 {}
C {devices/lab_pin.sym} 980 4170 0 1 {name=l239
lab=VSS}
N 980 4120 1100 4120 {}
C {devices/lab_pin.sym} 1100 4120 0 1 {name=l240
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 4120 0 0 {name=MS4N
W=2.8
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 1420 4090 1420 4070 {}
C {devices/lab_pin.sym} 1420 4070 0 1 {name=l241
lab=DPP}
C {devices/lab_pin.sym} 1380 4120 0 0 {name=l242
lab=BNS}
N 1420 4150 1420 4170 {}
C {devices/lab_pin.sym} 1420 4170 0 1 {name=l243
lab=VSS}
N 1420 4120 1540 4120 {}
C {devices/lab_pin.sym} 1540 4120 0 1 {name=l244
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 4340 0 0 {name=MF4P
W=2.4
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 4310 100 4290 {}
C {devices/lab_pin.sym} 100 4290 0 1 {name=l245
lab=DPN}
C {devices/lab_pin.sym} 60 4340 0 0 {name=l246
lab=CMS}
N 100 4370 100 4390 {}
C {devices/lab_pin.sym} 100 4390 0 1 {name=l247
lab=VSS}
N 100 4340 220 4340 {}
C {devices/lab_pin.sym} 220 4340 0 1 {name=l248
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 4340 0 0 {name=MF4N
W=2.4
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 4310 540 4290 {}
C {devices/lab_pin.sym} 540 4290 0 1 {name=l249
lab=DPP}
C {devices/lab_pin.sym} 500 4340 0 0 {name=l250
lab=CMS}
N 540 4370 540 4390 {}
C {devices/lab_pin.sym} 540 4390 0 1 {name=l251
lab=VSS}
N 540 4340 660 4340 {}
C {devices/lab_pin.sym} 660 4340 0 1 {name=l252
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 4340 0 0 {name=MV4P
W=3
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 980 4310 980 4290 {}
C {devices/lab_pin.sym} 980 4290 0 1 {name=l253
lab=DPN}
C {devices/lab_pin.sym} 940 4340 0 0 {name=l254
lab=QPS}
N 980 4370 980 4390 {}
C {devices/lab_pin.sym} 980 4390 0 1 {name=l255
lab=VSS}
N 980 4340 1100 4340 {}
C {devices/lab_pin.sym} 1100 4340 0 1 {name=l256
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 4340 0 0 {name=MV4N
W=3
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 1420 4310 1420 4290 {}
C {devices/lab_pin.sym} 1420 4290 0 1 {name=l257
lab=DPP}
C {devices/lab_pin.sym} 1380 4340 0 0 {name=l258
lab=QPS}
N 1420 4370 1420 4390 {}
C {devices/lab_pin.sym} 1420 4390 0 1 {name=l259
lab=VSS}
N 1420 4340 1540 4340 {}
C {devices/lab_pin.sym} 1540 4340 0 1 {name=l260
lab=VSS}
T {range switches, PMOS gate lines} 0 4570 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 4680 0 0 {name=MW1
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 4710 100 4730 {}
C {devices/lab_pin.sym} 100 4730 0 1 {name=l261
lab=BPS}
C {devices/lab_pin.sym} 60 4680 0 0 {name=l262
lab=RHB}
N 100 4650 100 4630 {}
C {devices/lab_pin.sym} 100 4630 0 1 {name=l263
lab=IFOLD}
N 100 4680 220 4680 {}
C {devices/lab_pin.sym} 220 4680 0 1 {name=l264
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 4680 0 0 {name=MW2
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 4710 540 4730 {}
C {devices/lab_pin.sym} 540 4730 0 1 {name=l265
lab=BPS}
C {devices/lab_pin.sym} 500 4680 0 0 {name=l266
lab=RH}
N 540 4650 540 4630 {}
C {devices/lab_pin.sym} 540 4630 0 1 {name=l267
lab=VDD}
N 540 4680 660 4680 {}
C {devices/lab_pin.sym} 660 4680 0 1 {name=l268
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 4680 0 0 {name=MW3
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 980 4710 980 4730 {}
C {devices/lab_pin.sym} 980 4730 0 1 {name=l269
lab=QNS}
C {devices/lab_pin.sym} 940 4680 0 0 {name=l270
lab=RHB}
N 980 4650 980 4630 {}
C {devices/lab_pin.sym} 980 4630 0 1 {name=l271
lab=ICN}
N 980 4680 1100 4680 {}
C {devices/lab_pin.sym} 1100 4680 0 1 {name=l272
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 4680 0 0 {name=MW4
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 1420 4710 1420 4730 {}
C {devices/lab_pin.sym} 1420 4730 0 1 {name=l273
lab=QNS}
C {devices/lab_pin.sym} 1380 4680 0 0 {name=l274
lab=RH}
N 1420 4650 1420 4630 {}
C {devices/lab_pin.sym} 1420 4630 0 1 {name=l275
lab=VDD}
N 1420 4680 1540 4680 {}
C {devices/lab_pin.sym} 1540 4680 0 1 {name=l276
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 4900 0 0 {name=MW5
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 4930 100 4950 {}
C {devices/lab_pin.sym} 100 4950 0 1 {name=l277
lab=CPS}
C {devices/lab_pin.sym} 60 4900 0 0 {name=l278
lab=RHB}
N 100 4870 100 4850 {}
C {devices/lab_pin.sym} 100 4850 0 1 {name=l279
lab=CP}
N 100 4900 220 4900 {}
C {devices/lab_pin.sym} 220 4900 0 1 {name=l280
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 4900 0 0 {name=MW6
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 4930 540 4950 {}
C {devices/lab_pin.sym} 540 4950 0 1 {name=l281
lab=CPS}
C {devices/lab_pin.sym} 500 4900 0 0 {name=l282
lab=RH}
N 540 4870 540 4850 {}
C {devices/lab_pin.sym} 540 4850 0 1 {name=l283
lab=VDD}
N 540 4900 660 4900 {}
C {devices/lab_pin.sym} 660 4900 0 1 {name=l284
lab=VDD}
T {range switches, NMOS gate lines} 0 5130 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 5240 0 0 {name=MW7
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 5210 100 5190 {}
C {devices/lab_pin.sym} 100 5190 0 1 {name=l285
lab=BNS}
C {devices/lab_pin.sym} 60 5240 0 0 {name=l286
lab=RH}
N 100 5270 100 5290 {}
C {devices/lab_pin.sym} 100 5290 0 1 {name=l287
lab=BN}
N 100 5240 220 5240 {}
C {devices/lab_pin.sym} 220 5240 0 1 {name=l288
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 5240 0 0 {name=MW8
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 5210 540 5190 {}
C {devices/lab_pin.sym} 540 5190 0 1 {name=l289
lab=BNS}
C {devices/lab_pin.sym} 500 5240 0 0 {name=l290
lab=RHB}
N 540 5270 540 5290 {}
C {devices/lab_pin.sym} 540 5290 0 1 {name=l291
lab=VSS}
N 540 5240 660 5240 {}
C {devices/lab_pin.sym} 660 5240 0 1 {name=l292
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 5240 0 0 {name=MW9
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 980 5210 980 5190 {}
C {devices/lab_pin.sym} 980 5190 0 1 {name=l293
lab=CMS}
C {devices/lab_pin.sym} 940 5240 0 0 {name=l294
lab=RH}
N 980 5270 980 5290 {}
C {devices/lab_pin.sym} 980 5290 0 1 {name=l295
lab=CMI}
N 980 5240 1100 5240 {}
C {devices/lab_pin.sym} 1100 5240 0 1 {name=l296
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 5240 0 0 {name=MW10
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 1420 5210 1420 5190 {}
C {devices/lab_pin.sym} 1420 5190 0 1 {name=l297
lab=CMS}
C {devices/lab_pin.sym} 1380 5240 0 0 {name=l298
lab=RHB}
N 1420 5270 1420 5290 {}
C {devices/lab_pin.sym} 1420 5290 0 1 {name=l299
lab=VSS}
N 1420 5240 1540 5240 {}
C {devices/lab_pin.sym} 1540 5240 0 1 {name=l300
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 5460 0 0 {name=MW11
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 5430 100 5410 {}
C {devices/lab_pin.sym} 100 5410 0 1 {name=l301
lab=QPS}
C {devices/lab_pin.sym} 60 5460 0 0 {name=l302
lab=RH}
N 100 5490 100 5510 {}
C {devices/lab_pin.sym} 100 5510 0 1 {name=l303
lab=QP}
N 100 5460 220 5460 {}
C {devices/lab_pin.sym} 220 5460 0 1 {name=l304
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 5460 0 0 {name=MW12
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 5430 540 5410 {}
C {devices/lab_pin.sym} 540 5410 0 1 {name=l305
lab=QPS}
C {devices/lab_pin.sym} 500 5460 0 0 {name=l306
lab=RHB}
N 540 5490 540 5510 {}
C {devices/lab_pin.sym} 540 5510 0 1 {name=l307
lab=VSS}
N 540 5460 660 5460 {}
C {devices/lab_pin.sym} 660 5460 0 1 {name=l308
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 5460 0 0 {name=MW13
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 980 5430 980 5410 {}
C {devices/lab_pin.sym} 980 5410 0 1 {name=l309
lab=CNS}
C {devices/lab_pin.sym} 940 5460 0 0 {name=l310
lab=RH}
N 980 5490 980 5510 {}
C {devices/lab_pin.sym} 980 5510 0 1 {name=l311
lab=CN}
N 980 5460 1100 5460 {}
C {devices/lab_pin.sym} 1100 5460 0 1 {name=l312
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 5460 0 0 {name=MW14
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 1420 5430 1420 5410 {}
C {devices/lab_pin.sym} 1420 5410 0 1 {name=l313
lab=CNS}
C {devices/lab_pin.sym} 1380 5460 0 0 {name=l314
lab=RHB}
N 1420 5490 1420 5510 {}
C {devices/lab_pin.sym} 1420 5510 0 1 {name=l315
lab=VSS}
N 1420 5460 1540 5460 {}
C {devices/lab_pin.sym} 1540 5460 0 1 {name=l316
lab=VSS}
T {------------------------------------------------------------------
estimated wire loads, 0.1 fF per um of route
------------------------------------------------------------------
across several groups or an array, 100 um} 0 5630 0 0 0.4 0.4 {}
C {devices/capa.sym} 80 5800 0 0 {name=CWBN
value=10f
m=1}
N 80 5770 80 5750 {}
C {devices/lab_pin.sym} 80 5750 0 1 {name=l317
lab=BN}
N 80 5830 80 5850 {}
C {devices/lab_pin.sym} 80 5850 0 1 {name=l318
lab=VSS}
C {devices/capa.sym} 520 5800 0 0 {name=CWCN
value=10f
m=1}
N 520 5770 520 5750 {}
C {devices/lab_pin.sym} 520 5750 0 1 {name=l319
lab=CN}
N 520 5830 520 5850 {}
C {devices/lab_pin.sym} 520 5850 0 1 {name=l320
lab=VSS}
C {devices/capa.sym} 960 5800 0 0 {name=CWCP
value=10f
m=1}
N 960 5770 960 5750 {}
C {devices/lab_pin.sym} 960 5750 0 1 {name=l321
lab=CP}
N 960 5830 960 5850 {}
C {devices/lab_pin.sym} 960 5850 0 1 {name=l322
lab=VSS}
C {devices/capa.sym} 1400 5800 0 0 {name=CWQP
value=10f
m=1}
N 1400 5770 1400 5750 {}
C {devices/lab_pin.sym} 1400 5750 0 1 {name=l323
lab=QP}
N 1400 5830 1400 5850 {}
C {devices/lab_pin.sym} 1400 5850 0 1 {name=l324
lab=VSS}
C {devices/capa.sym} 80 6020 0 0 {name=CWBPS
value=10f
m=1}
N 80 5990 80 5970 {}
C {devices/lab_pin.sym} 80 5970 0 1 {name=l325
lab=BPS}
N 80 6050 80 6070 {}
C {devices/lab_pin.sym} 80 6070 0 1 {name=l326
lab=VSS}
C {devices/capa.sym} 520 6020 0 0 {name=CWQNS
value=10f
m=1}
N 520 5990 520 5970 {}
C {devices/lab_pin.sym} 520 5970 0 1 {name=l327
lab=QNS}
N 520 6050 520 6070 {}
C {devices/lab_pin.sym} 520 6070 0 1 {name=l328
lab=VSS}
C {devices/capa.sym} 960 6020 0 0 {name=CWCPS
value=10f
m=1}
N 960 5990 960 5970 {}
C {devices/lab_pin.sym} 960 5970 0 1 {name=l329
lab=CPS}
N 960 6050 960 6070 {}
C {devices/lab_pin.sym} 960 6070 0 1 {name=l330
lab=VSS}
C {devices/capa.sym} 1400 6020 0 0 {name=CWCNS
value=10f
m=1}
N 1400 5990 1400 5970 {}
C {devices/lab_pin.sym} 1400 5970 0 1 {name=l331
lab=CNS}
N 1400 6050 1400 6070 {}
C {devices/lab_pin.sym} 1400 6070 0 1 {name=l332
lab=VSS}
C {devices/capa.sym} 80 6240 0 0 {name=CWBNS
value=10f
m=1}
N 80 6210 80 6190 {}
C {devices/lab_pin.sym} 80 6190 0 1 {name=l333
lab=BNS}
N 80 6270 80 6290 {}
C {devices/lab_pin.sym} 80 6290 0 1 {name=l334
lab=VSS}
C {devices/capa.sym} 520 6240 0 0 {name=CWCMS
value=10f
m=1}
N 520 6210 520 6190 {}
C {devices/lab_pin.sym} 520 6190 0 1 {name=l335
lab=CMS}
N 520 6270 520 6290 {}
C {devices/lab_pin.sym} 520 6290 0 1 {name=l336
lab=VSS}
C {devices/capa.sym} 960 6240 0 0 {name=CWQPS
value=10f
m=1}
N 960 6210 960 6190 {}
C {devices/lab_pin.sym} 960 6190 0 1 {name=l337
lab=QPS}
N 960 6270 960 6290 {}
C {devices/lab_pin.sym} 960 6290 0 1 {name=l338
lab=VSS}
