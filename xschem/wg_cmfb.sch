v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
*  wg_cmfb.sch   schematic of the cell
* ------------------------------------------------------------------
* Typed out by tools/cir2sch.py from cells/wg_cmfb.cir. Edit the .cir and
* rerun make schematics, never this file by hand.
}
G {}
K {}
V {}
S {}
E {}
T {wg_cmfb   typed out by tools/cir2sch.py from cells/wg_cmfb.cir, do not edit by hand} -360 -190 0 0 0.5 0.5 {}
T {ports} -360 -110 0 0 0.4 0.4 {}
C {devices/iopin.sym} -360 0 0 0 {name=p1
lab=VDD}
C {devices/iopin.sym} -360 40 0 0 {name=p2
lab=VSS}
C {devices/iopin.sym} -360 80 0 0 {name=p3
lab=OUTP}
C {devices/iopin.sym} -360 120 0 0 {name=p4
lab=OUTN}
C {devices/iopin.sym} -360 160 0 0 {name=p5
lab=VCM}
C {devices/iopin.sym} -360 200 0 0 {name=p6
lab=ICMFB}
C {devices/iopin.sym} -360 240 0 0 {name=p7
lab=CMO}
T {tail reference} 0 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 0 0 0 {name=MT0
W=4
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 -30 100 -50 {}
C {devices/lab_pin.sym} 100 -50 0 1 {name=l1
lab=ICMFB}
C {devices/lab_pin.sym} 60 0 0 0 {name=l2
lab=ICMFB}
N 100 30 100 50 {}
C {devices/lab_pin.sym} 100 50 0 1 {name=l3
lab=VSS}
N 100 0 220 0 {}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=MT1
W=2
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 -30 540 -50 {}
C {devices/lab_pin.sym} 540 -50 0 1 {name=l5
lab=TA}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6
lab=ICMFB}
N 540 30 540 50 {}
C {devices/lab_pin.sym} 540 50 0 1 {name=l7
lab=VSS}
N 540 0 660 0 {}
C {devices/lab_pin.sym} 660 0 0 1 {name=l8
lab=VSS}
T {half of ICMFB each} 480 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 0 0 0 {name=MT2
W=2
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 980 -30 980 -50 {}
C {devices/lab_pin.sym} 980 -50 0 1 {name=l9
lab=TB}
C {devices/lab_pin.sym} 940 0 0 0 {name=l10
lab=ICMFB}
N 980 30 980 50 {}
C {devices/lab_pin.sym} 980 50 0 1 {name=l11
lab=VSS}
N 980 0 1100 0 {}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l12
lab=VSS}
T {sense pairs} 0 230 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 340 0 0 {name=MA1
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 100 310 100 290 {}
C {devices/lab_pin.sym} 100 290 0 1 {name=l13
lab=SX}
C {devices/lab_pin.sym} 60 340 0 0 {name=l14
lab=OUTP}
N 100 370 100 390 {}
C {devices/lab_pin.sym} 100 390 0 1 {name=l15
lab=TA}
N 100 340 220 340 {}
C {devices/lab_pin.sym} 220 340 0 1 {name=l16
lab=VSS}
T {0.2 V overdrive, linear over 1 Vpp and enough gain for 30 mV of CM error} 40 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 340 0 0 {name=MA2
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 540 310 540 290 {}
C {devices/lab_pin.sym} 540 290 0 1 {name=l17
lab=SY}
C {devices/lab_pin.sym} 500 340 0 0 {name=l18
lab=VCM}
N 540 370 540 390 {}
C {devices/lab_pin.sym} 540 390 0 1 {name=l19
lab=TA}
N 540 340 660 340 {}
C {devices/lab_pin.sym} 660 340 0 1 {name=l20
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 340 0 0 {name=MB1
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 980 310 980 290 {}
C {devices/lab_pin.sym} 980 290 0 1 {name=l21
lab=SX}
C {devices/lab_pin.sym} 940 340 0 0 {name=l22
lab=OUTN}
N 980 370 980 390 {}
C {devices/lab_pin.sym} 980 390 0 1 {name=l23
lab=TB}
N 980 340 1100 340 {}
C {devices/lab_pin.sym} 1100 340 0 1 {name=l24
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 340 0 0 {name=MB2
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 1420 310 1420 290 {}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l25
lab=SY}
C {devices/lab_pin.sym} 1380 340 0 0 {name=l26
lab=VCM}
N 1420 370 1420 390 {}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l27
lab=TB}
N 1420 340 1540 340 {}
C {devices/lab_pin.sym} 1540 340 0 1 {name=l28
lab=VSS}
T {loads} 0 570 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 680 0 0 {name=MX0
W=2
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 710 100 730 {}
C {devices/lab_pin.sym} 100 730 0 1 {name=l29
lab=SX}
C {devices/lab_pin.sym} 60 680 0 0 {name=l30
lab=SX}
N 100 650 100 630 {}
C {devices/lab_pin.sym} 100 630 0 1 {name=l31
lab=VDD}
N 100 680 220 680 {}
C {devices/lab_pin.sym} 220 680 0 1 {name=l32
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 680 0 0 {name=MY0
W=2
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 710 540 730 {}
C {devices/lab_pin.sym} 540 730 0 1 {name=l33
lab=SY}
C {devices/lab_pin.sym} 500 680 0 0 {name=l34
lab=SY}
N 540 650 540 630 {}
C {devices/lab_pin.sym} 540 630 0 1 {name=l35
lab=VDD}
N 540 680 660 680 {}
C {devices/lab_pin.sym} 660 680 0 1 {name=l36
lab=VDD}
T {output diode} 0 910 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 1020 0 0 {name=MX1
W=2
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 100 1050 100 1070 {}
C {devices/lab_pin.sym} 100 1070 0 1 {name=l37
lab=XD}
C {devices/lab_pin.sym} 60 1020 0 0 {name=l38
lab=SX}
N 100 990 100 970 {}
C {devices/lab_pin.sym} 100 970 0 1 {name=l39
lab=VDD}
N 100 1020 220 1020 {}
C {devices/lab_pin.sym} 220 1020 0 1 {name=l40
lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1020 0 0 {name=MX2
W=2
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
N 540 1050 540 1070 {}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l41
lab=CMO}
C {devices/lab_pin.sym} 500 1020 0 0 {name=l42
lab=CMO}
N 540 990 540 970 {}
C {devices/lab_pin.sym} 540 970 0 1 {name=l43
lab=XD}
N 540 1020 660 1020 {}
C {devices/lab_pin.sym} 660 1020 0 1 {name=l44
lab=XD}
T {level shift: XMX1 sees about 1.3 V at 3.6 V, not 2.75 V, so little impact-ionisation current} 480 1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 1020 0 0 {name=MO
W=4
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
N 980 990 980 970 {}
C {devices/lab_pin.sym} 980 970 0 1 {name=l45
lab=CMO}
C {devices/lab_pin.sym} 940 1020 0 0 {name=l46
lab=CMO}
N 980 1050 980 1070 {}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l47
lab=VSS}
N 980 1020 1100 1020 {}
C {devices/lab_pin.sym} 1100 1020 0 1 {name=l48
lab=VSS}
T {low-impedance CMO, no second slow pole} 920 1090 0 0 0.25 0.25 {}
T {------------------------------------------------------------------
estimated wire loads, 0.1 fF per um of route
------------------------------------------------------------------
across several groups or an array, 100 um} 0 1190 0 0 0.4 0.4 {}
C {devices/capa.sym} 80 1360 0 0 {name=CWTA
value=10f
m=1}
N 80 1330 80 1310 {}
C {devices/lab_pin.sym} 80 1310 0 1 {name=l49
lab=TA}
N 80 1390 80 1410 {}
C {devices/lab_pin.sym} 80 1410 0 1 {name=l50
lab=VSS}
C {devices/capa.sym} 520 1360 0 0 {name=CWTB
value=10f
m=1}
N 520 1330 520 1310 {}
C {devices/lab_pin.sym} 520 1310 0 1 {name=l51
lab=TB}
N 520 1390 520 1410 {}
C {devices/lab_pin.sym} 520 1410 0 1 {name=l52
lab=VSS}
C {devices/capa.sym} 960 1360 0 0 {name=CWSX
value=10f
m=1}
N 960 1330 960 1310 {}
C {devices/lab_pin.sym} 960 1310 0 1 {name=l53
lab=SX}
N 960 1390 960 1410 {}
C {devices/lab_pin.sym} 960 1410 0 1 {name=l54
lab=VSS}
C {devices/capa.sym} 1400 1360 0 0 {name=CWSY
value=10f
m=1}
N 1400 1330 1400 1310 {}
C {devices/lab_pin.sym} 1400 1310 0 1 {name=l55
lab=SY}
N 1400 1390 1400 1410 {}
C {devices/lab_pin.sym} 1400 1410 0 1 {name=l56
lab=VSS}
T {inside one group, 20 um} 0 1590 0 0 0.4 0.4 {}
C {devices/capa.sym} 80 1700 0 0 {name=CWXD
value=2f
m=1}
N 80 1670 80 1650 {}
C {devices/lab_pin.sym} 80 1650 0 1 {name=l57
lab=XD}
N 80 1730 80 1750 {}
C {devices/lab_pin.sym} 80 1750 0 1 {name=l58
lab=VSS}
