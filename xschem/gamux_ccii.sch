v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference from ib} -60 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MB0 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MB0 W/L 4/2 nf 1} -130 50 0 0 0.25 0.25 {}
T {ib diode, about 1.1 V at 10 uA} -130 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 260 0 0 {name=MBVP L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=vbp}
C {lab_pin.sym} 20 290 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l8 lab=vss}
T {MBVP W/L 4/2 nf 1} -130 310 0 0 0.25 0.25 {}
T {1:1 into the PMOS reference} -130 332 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 520 0 0 {name=MPBVP L=2 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 20 490 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 550 0 1 {name=l11 lab=vbp}
C {lab_pin.sym} 20 520 0 1 {name=l12 lab=vdd}
T {MPBVP W/L 16/2 nf 2} -130 570 0 0 0.25 0.25 {}
T {PMOS reference for the tails and bias legs} -130 592 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 780 0 0 {name=MNBS L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 780 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 20 750 0 1 {name=l14 lab=vbps}
C {lab_pin.sym} 20 810 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l16 lab=vss}
T {MNBS W/L 4/2 nf 1} -130 830 0 0 0.25 0.25 {}
T {1:1 into the summing reference} -130 852 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1040 0 0 {name=MPBS L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 1040 0 0 {name=l17 lab=vbps}
C {lab_pin.sym} 20 1010 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 1070 0 1 {name=l19 lab=vbps}
C {lab_pin.sym} 20 1040 0 1 {name=l20 lab=vdd}
T {MPBS W/L 4/1 nf 1} -130 1090 0 0 0.25 0.25 {}
T {summing reference, 13:1 into MPS1 and MPS2} -130 1112 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1300 0 0 {name=MNBPA L=2 W=4.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l21 lab=ib}
C {lab_pin.sym} 20 1270 0 1 {name=l22 lab=nbpa}
C {lab_pin.sym} 20 1330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l24 lab=vss}
T {MNBPA W/L 4.25/2 nf 1} -130 1350 0 0 0.25 0.25 {}
T {10 uA through MNBPAC into the PMOS replica stack} -130 1372 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1560 0 0 {name=MNBCP L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 1560 0 0 {name=l25 lab=ib}
C {lab_pin.sym} 20 1530 0 1 {name=l26 lab=vcp}
C {lab_pin.sym} 20 1590 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l28 lab=vss}
T {MNBCP W/L 4/2 nf 1} -130 1610 0 0 0.25 0.25 {}
T {10 uA through the PMOS cascode bias} -130 1632 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1820 0 0 {name=MNBCS L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 1820 0 0 {name=l29 lab=ib}
C {lab_pin.sym} 20 1790 0 1 {name=l30 lab=vcasp}
C {lab_pin.sym} 20 1850 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l32 lab=vss}
T {MNBCS W/L 2/2 nf 1} -130 1870 0 0 0.25 0.25 {}
T {5 uA through the summing cascode bias} -130 1892 0 0 0.2 0.2 {}
T {Class-AB replica stacks} 500 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 0 0 0 {name=MPBNA L=2 W=17 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l33 lab=vbp}
C {lab_pin.sym} 580 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 580 30 0 1 {name=l35 lab=pbna}
C {lab_pin.sym} 580 0 0 1 {name=l36 lab=vdd}
T {MPBNA W/L 17/2 nf 2} 430 50 0 0 0.25 0.25 {}
T {10 uA through MPBNAC into the NMOS replica stack} 430 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 260 0 0 {name=MNR2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 260 0 0 {name=l37 lab=vbna}
C {lab_pin.sym} 580 230 0 1 {name=l38 lab=vbna}
C {lab_pin.sym} 580 290 0 1 {name=l39 lab=nr}
C {lab_pin.sym} 580 260 0 1 {name=l40 lab=nr}
T {MNR2 W/L 4/1 nf 1} 430 310 0 0 0.25 0.25 {}
T {MNF replica, 10 uA} 430 332 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 520 0 0 {name=MNRC L=0.75 W=18.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 520 0 0 {name=l41 lab=vcn}
C {lab_pin.sym} 580 490 0 1 {name=l42 lab=nr}
C {lab_pin.sym} 580 550 0 1 {name=l43 lab=nrc}
C {lab_pin.sym} 580 520 0 1 {name=l44 lab=vss}
T {MNRC W/L 18.4/0.75 nf 1} 430 570 0 0 0.25 0.25 {}
T {MNXC replica at 1/8.7 of its width} 430 592 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 780 0 0 {name=MNR1 L=1 W=17.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 780 0 0 {name=l45 lab=nr}
C {lab_pin.sym} 580 750 0 1 {name=l46 lab=nrc}
C {lab_pin.sym} 580 810 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 580 780 0 1 {name=l48 lab=vss}
T {MNR1 W/L 17.25/1 nf 1} 430 830 0 0 0.25 0.25 {}
T {MNX replica at 1/11.6, 77 uA standby at tt} 430 852 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 1040 0 0 {name=MPR1 L=1 W=41.4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1040 0 0 {name=l49 lab=pr}
C {lab_pin.sym} 580 1010 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 580 1070 0 1 {name=l51 lab=prc}
C {lab_pin.sym} 580 1040 0 1 {name=l52 lab=vdd}
T {MPR1 W/L 41.4/1 nf 2} 430 1090 0 0 0.25 0.25 {}
T {MPX replica at 1/11.6, 77 uA standby at tt} 430 1112 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 1300 0 0 {name=MPRC L=0.5 W=24.84 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1300 0 0 {name=l53 lab=vcp}
C {lab_pin.sym} 580 1270 0 1 {name=l54 lab=prc}
C {lab_pin.sym} 580 1330 0 1 {name=l55 lab=pr}
C {lab_pin.sym} 580 1300 0 1 {name=l56 lab=vdd}
T {MPRC W/L 24.84/0.5 nf 2} 430 1350 0 0 0.25 0.25 {}
T {MPXC replica at 1/14.5 of its width} 430 1372 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 1560 0 0 {name=MPR2 L=1 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1560 0 0 {name=l57 lab=vbpa}
C {lab_pin.sym} 580 1530 0 1 {name=l58 lab=pr}
C {lab_pin.sym} 580 1590 0 1 {name=l59 lab=vbpa}
C {lab_pin.sym} 580 1560 0 1 {name=l60 lab=pr}
T {MPR2 W/L 12/1 nf 2} 430 1610 0 0 0.25 0.25 {}
T {MPF replica, 10 uA} 430 1632 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 1820 0 0 {name=MPBNAC L=0.5 W=90 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1820 0 0 {name=l289 lab=vcp}
C {lab_pin.sym} 580 1790 0 1 {name=l290 lab=pbna}
C {lab_pin.sym} 580 1850 0 1 {name=l291 lab=vbna}
C {lab_pin.sym} 580 1820 0 1 {name=l292 lab=vdd}
T {MPBNAC W/L 90/0.5 nf 6} 430 1870 0 0 0.25 0.25 {}
T {cascode of MPBNA, wide so that MPBNA keeps 48 mV over its saturation voltage} 430 1892 0 0 0.2 0.2 {}
T {at ss_cold, 3.0 V; holds the replica current as vdd moves} 430 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 2080 0 0 {name=MNBPAC L=0.75 W=72 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 2080 0 0 {name=l293 lab=vcn}
C {lab_pin.sym} 580 2050 0 1 {name=l294 lab=vbpa}
C {lab_pin.sym} 580 2110 0 1 {name=l295 lab=nbpa}
C {lab_pin.sym} 580 2080 0 1 {name=l296 lab=vss}
T {MNBPAC W/L 72/0.75 nf 4} 430 2130 0 0 0.25 0.25 {}
T {cascode of MNBPA, wide so that MNBPA keeps 51 mV over its saturation voltage} 430 2152 0 0 0.2 0.2 {}
T {at ss_cold, 3.0 V; holds the replica current as vdd moves} 430 2170 0 0 0.2 0.2 {}
T {Cascode bias} 1060 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 0 0 0 {name=MPBCN L=2 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 0 0 0 {name=l61 lab=vbp}
C {lab_pin.sym} 1140 -30 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1140 30 0 1 {name=l63 lab=vcn}
C {lab_pin.sym} 1140 0 0 1 {name=l64 lab=vdd}
T {MPBCN W/L 16/2 nf 2} 990 50 0 0 0.25 0.25 {}
T {10 uA through the NMOS cascode bias} 990 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 260 0 0 {name=MNCNT L=0.75 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 260 0 0 {name=l65 lab=vcn}
C {lab_pin.sym} 1140 230 0 1 {name=l66 lab=vcn}
C {lab_pin.sym} 1140 290 0 1 {name=l67 lab=cna}
C {lab_pin.sym} 1140 260 0 1 {name=l68 lab=vss}
T {MNCNT W/L 8/0.75 nf 1} 990 310 0 0 0.25 0.25 {}
T {MNXC replica at its standby density} 990 332 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 520 0 0 {name=MNCNB L=0.7 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 520 0 0 {name=l69 lab=vcn}
C {lab_pin.sym} 1140 490 0 1 {name=l70 lab=cna}
C {lab_pin.sym} 1140 550 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1140 520 0 1 {name=l72 lab=vss}
T {MNCNB W/L 1.3/0.7 nf 1} 990 570 0 0 0.25 0.25 {}
T {triode, holds MNX Vds near 0.3 V for its ro} 990 592 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 780 0 0 {name=MPCPB L=0.5 W=2.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 780 0 0 {name=l73 lab=vcp}
C {lab_pin.sym} 1140 750 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1140 810 0 1 {name=l75 lab=cpa}
C {lab_pin.sym} 1140 780 0 1 {name=l76 lab=vdd}
T {MPCPB W/L 2.6/0.5 nf 1} 990 830 0 0 0.25 0.25 {}
T {triode, holds MPX Vds near 0.3 V for its ro} 990 852 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 1040 0 0 {name=MPCPT L=0.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 1040 0 0 {name=l77 lab=vcp}
C {lab_pin.sym} 1140 1010 0 1 {name=l78 lab=cpa}
C {lab_pin.sym} 1140 1070 0 1 {name=l79 lab=vcp}
C {lab_pin.sym} 1140 1040 0 1 {name=l80 lab=vdd}
T {MPCPT W/L 16/0.5 nf 2} 990 1090 0 0 0.25 0.25 {}
T {MPXC replica at its standby density} 990 1112 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 1300 0 0 {name=MPCS L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 1300 0 0 {name=l81 lab=vcasp}
C {lab_pin.sym} 1140 1270 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1140 1330 0 1 {name=l83 lab=vcasp}
C {lab_pin.sym} 1140 1300 0 1 {name=l84 lab=vdd}
T {MPCS W/L 2/4 nf 1} 990 1350 0 0 0.25 0.25 {}
T {long diode, MPS1 and MPS2 keep 0.55 V} 990 1372 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 1560 0 0 {name=MPBCS L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 1560 0 0 {name=l85 lab=vbp}
C {lab_pin.sym} 1140 1530 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1140 1590 0 1 {name=l87 lab=vcasn}
C {lab_pin.sym} 1140 1560 0 1 {name=l88 lab=vdd}
T {MPBCS W/L 8/2 nf 1} 990 1610 0 0 0.25 0.25 {}
T {5 uA through the NMOS summing cascode bias} 990 1632 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 1820 0 0 {name=MNCS L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 1820 0 0 {name=l89 lab=vcasn}
C {lab_pin.sym} 1140 1790 0 1 {name=l90 lab=vcasn}
C {lab_pin.sym} 1140 1850 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1140 1820 0 1 {name=l92 lab=vss}
T {MNCS W/L 1/4 nf 1} 990 1870 0 0 0.25 0.25 {}
T {long diode, MNS1 and MNS2 keep 0.45 V} 990 1892 0 0 0.2 0.2 {}
T {Input pairs} 1620 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 0 0 0 {name=MPTL L=2 W=30 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1660 0 0 0 {name=l93 lab=vbp}
C {lab_pin.sym} 1700 -30 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1700 30 0 1 {name=l95 lab=tp}
C {lab_pin.sym} 1700 0 0 1 {name=l96 lab=vdd}
T {MPTL W/L 30/2 nf 2} 1550 50 0 0 0.25 0.25 {}
T {19 uA tail, sets f_u with CCP and CCN} 1550 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 260 0 0 {name=MPI1 L=1 W=64 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1660 260 0 0 {name=l97 lab=y}
C {lab_pin.sym} 1700 230 0 1 {name=l98 lab=tp}
C {lab_pin.sym} 1700 290 0 1 {name=l99 lab=fn2}
C {lab_pin.sym} 1700 260 0 1 {name=l100 lab=tp}
T {MPI1 W/L 64/1 nf 4} 1550 310 0 0 0.25 0.25 {}
T {PMOS input, near weak inversion} 1550 332 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 520 0 0 {name=MPI2 L=1 W=64 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1660 520 0 0 {name=l101 lab=xs}
C {lab_pin.sym} 1700 490 0 1 {name=l102 lab=tp}
C {lab_pin.sym} 1700 550 0 1 {name=l103 lab=fn1}
C {lab_pin.sym} 1700 520 0 1 {name=l104 lab=tp}
T {MPI2 W/L 64/1 nf 4} 1550 570 0 0 0.25 0.25 {}
T {matched to MPI1} 1550 592 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 780 0 0 {name=MNI1 L=1 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1660 780 0 0 {name=l105 lab=y}
C {lab_pin.sym} 1700 750 0 1 {name=l106 lab=cc}
C {lab_pin.sym} 1700 810 0 1 {name=l107 lab=tn}
C {lab_pin.sym} 1700 780 0 1 {name=l108 lab=vss}
T {MNI1 W/L 32/1 nf 4} 1550 830 0 0 0.25 0.25 {}
T {NMOS input, near weak inversion} 1550 852 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 1040 0 0 {name=MNI2 L=1 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1660 1040 0 0 {name=l109 lab=xs}
C {lab_pin.sym} 1700 1010 0 1 {name=l110 lab=fp1}
C {lab_pin.sym} 1700 1070 0 1 {name=l111 lab=tn}
C {lab_pin.sym} 1700 1040 0 1 {name=l112 lab=vss}
T {MNI2 W/L 32/1 nf 4} 1550 1090 0 0 0.25 0.25 {}
T {matched to MNI1} 1550 1112 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 1300 0 0 {name=MNTL L=2 W=7.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1660 1300 0 0 {name=l113 lab=ib}
C {lab_pin.sym} 1700 1270 0 1 {name=l114 lab=tn}
C {lab_pin.sym} 1700 1330 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1700 1300 0 1 {name=l116 lab=vss}
T {MNTL W/L 7.5/2 nf 1} 1550 1350 0 0 0.25 0.25 {}
T {19 uA tail, sets f_u with CCP and CCN} 1550 1372 0 0 0.2 0.2 {}
T {Constant-gm tail switches} 2180 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 0 0 0 {name=MPSW L=1 W=64 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 0 0 0 {name=l117 lab=vsw}
C {lab_pin.sym} 2260 -30 0 1 {name=l118 lab=tp}
C {lab_pin.sym} 2260 30 0 1 {name=l119 lab=swp}
C {lab_pin.sym} 2260 0 0 1 {name=l120 lab=tp}
T {MPSW W/L 64/1 nf 4} 2110 50 0 0 0.25 0.25 {}
T {takes the PMOS tail above vsw} 2110 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 260 0 0 {name=MNSWD L=2 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 260 0 0 {name=l121 lab=swp}
C {lab_pin.sym} 2260 230 0 1 {name=l122 lab=swp}
C {lab_pin.sym} 2260 290 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2260 260 0 1 {name=l124 lab=vss}
T {MNSWD W/L 5/2 nf 1} 2110 310 0 0 0.25 0.25 {}
T {switched PMOS tail current} 2110 332 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 520 0 0 {name=MNSWM L=2 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 520 0 0 {name=l125 lab=swp}
C {lab_pin.sym} 2260 490 0 1 {name=l126 lab=tn}
C {lab_pin.sym} 2260 550 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2260 520 0 1 {name=l128 lab=vss}
T {MNSWM W/L 5/2 nf 1} 2110 570 0 0 0.25 0.25 {}
T {adds it to the NMOS tail} 2110 592 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 780 0 0 {name=MNSWT L=2 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 780 0 0 {name=l129 lab=swp}
C {lab_pin.sym} 2260 750 0 1 {name=l130 lab=pbt}
C {lab_pin.sym} 2260 810 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2260 780 0 1 {name=l132 lab=vss}
T {MNSWT W/L 5/2 nf 1} 2110 830 0 0 0.25 0.25 {}
T {copy for the summing sources} 2110 852 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 1040 0 0 {name=MPSBD L=2 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1040 0 0 {name=l133 lab=pbt}
C {lab_pin.sym} 2260 1010 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 2260 1070 0 1 {name=l135 lab=pbt}
C {lab_pin.sym} 2260 1040 0 1 {name=l136 lab=vdd}
T {MPSBD W/L 20/2 nf 2} 2110 1090 0 0 0.25 0.25 {}
T {diode of that copy} 2110 1112 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 1300 0 0 {name=MPSB1 L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1300 0 0 {name=l137 lab=pbt}
C {lab_pin.sym} 2260 1270 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 2260 1330 0 1 {name=l139 lab=fp1}
C {lab_pin.sym} 2260 1300 0 1 {name=l140 lab=vdd}
T {MPSB1 W/L 10/2 nf 1} 2110 1350 0 0 0.25 0.25 {}
T {half of it into fp1} 2110 1372 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 1560 0 0 {name=MPSB2 L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1560 0 0 {name=l141 lab=pbt}
C {lab_pin.sym} 2260 1530 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 2260 1590 0 1 {name=l143 lab=cc}
C {lab_pin.sym} 2260 1560 0 1 {name=l144 lab=vdd}
T {MPSB2 W/L 10/2 nf 1} 2110 1610 0 0 0.25 0.25 {}
T {half of it into fp2} 2110 1632 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 1820 0 0 {name=MPKA L=2 W=1.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1820 0 0 {name=l145 lab=vbp}
C {lab_pin.sym} 2260 1790 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 2260 1850 0 1 {name=l147 lab=swp}
C {lab_pin.sym} 2260 1820 0 1 {name=l148 lab=vdd}
T {MPKA W/L 1.6/2 nf 1} 2110 1870 0 0 0.25 0.25 {}
T {1 uA keeps the switch mirror biased} 2110 1892 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 2080 0 0 {name=MNSW L=1 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 2080 0 0 {name=l149 lab=vsw}
C {lab_pin.sym} 2260 2050 0 1 {name=l150 lab=swn}
C {lab_pin.sym} 2260 2110 0 1 {name=l151 lab=tn}
C {lab_pin.sym} 2260 2080 0 1 {name=l152 lab=vss}
T {MNSW W/L 32/1 nf 4} 2110 2130 0 0 0.25 0.25 {}
T {takes the NMOS tail below vsw} 2110 2152 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 2340 0 0 {name=MNKA L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 2340 0 0 {name=l153 lab=ib}
C {lab_pin.sym} 2260 2310 0 1 {name=l154 lab=swn}
C {lab_pin.sym} 2260 2370 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2260 2340 0 1 {name=l156 lab=vss}
T {MNKA W/L 0.42/2 nf 1} 2110 2390 0 0 0.25 0.25 {}
T {1 uA keeps the switch mirror biased} 2110 2412 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 2600 0 0 {name=MPSWD L=2 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 2600 0 0 {name=l157 lab=swn}
C {lab_pin.sym} 2260 2570 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 2260 2630 0 1 {name=l159 lab=swn}
C {lab_pin.sym} 2260 2600 0 1 {name=l160 lab=vdd}
T {MPSWD W/L 20/2 nf 2} 2110 2650 0 0 0.25 0.25 {}
T {switched NMOS tail current} 2110 2672 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 2860 0 0 {name=MPSWM L=2 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 2860 0 0 {name=l161 lab=swn}
C {lab_pin.sym} 2260 2830 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 2260 2890 0 1 {name=l163 lab=tp}
C {lab_pin.sym} 2260 2860 0 1 {name=l164 lab=vdd}
T {MPSWM W/L 20/2 nf 2} 2110 2910 0 0 0.25 0.25 {}
T {adds it to the PMOS tail} 2110 2932 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 3120 0 0 {name=MPSWT L=2 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 3120 0 0 {name=l165 lab=swn}
C {lab_pin.sym} 2260 3090 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 2260 3150 0 1 {name=l167 lab=nbt}
C {lab_pin.sym} 2260 3120 0 1 {name=l168 lab=vdd}
T {MPSWT W/L 20/2 nf 2} 2110 3170 0 0 0.25 0.25 {}
T {copy for the summing sources} 2110 3192 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 3380 0 0 {name=MNSBD L=2 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 3380 0 0 {name=l169 lab=nbt}
C {lab_pin.sym} 2260 3350 0 1 {name=l170 lab=nbt}
C {lab_pin.sym} 2260 3410 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2260 3380 0 1 {name=l172 lab=vss}
T {MNSBD W/L 5/2 nf 1} 2110 3430 0 0 0.25 0.25 {}
T {diode of that copy} 2110 3452 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 3640 0 0 {name=MNSB1 L=2 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 3640 0 0 {name=l173 lab=nbt}
C {lab_pin.sym} 2260 3610 0 1 {name=l174 lab=fp1}
C {lab_pin.sym} 2260 3670 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2260 3640 0 1 {name=l176 lab=vss}
T {MNSB1 W/L 2.5/2 nf 1} 2110 3690 0 0 0.25 0.25 {}
T {half of it out of fp1} 2110 3712 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 3900 0 0 {name=MNSB2 L=2 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 3900 0 0 {name=l177 lab=nbt}
C {lab_pin.sym} 2260 3870 0 1 {name=l178 lab=cc}
C {lab_pin.sym} 2260 3930 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2260 3900 0 1 {name=l180 lab=vss}
T {MNSB2 W/L 2.5/2 nf 1} 2110 3950 0 0 0.25 0.25 {}
T {half of it out of fp2} 2110 3972 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 4160 0 0 {name=MPVD L=1 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 4160 0 0 {name=l181 lab=va}
C {lab_pin.sym} 2260 4130 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 2260 4190 0 1 {name=l183 lab=va}
C {lab_pin.sym} 2260 4160 0 1 {name=l184 lab=vdd}
T {MPVD W/L 32/1 nf 4} 2110 4210 0 0 0.25 0.25 {}
T {switch level, one PMOS input drop} 2110 4232 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2240 4420 0 0 {name=RSW1 L=27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2240 4390 0 1 {name=l185 lab=va}
C {lab_pin.sym} 2240 4450 0 1 {name=l186 lab=vsw}
C {lab_pin.sym} 2220 4420 0 0 {name=l187 lab=vss}
T {RSW1 res_high_po_0p35 L 27 um} 2110 4470 0 0 0.25 0.25 {}
T {vsw midway between the two input drops} 2110 4492 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2240 4680 0 0 {name=RSW2 L=27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2240 4650 0 1 {name=l188 lab=vsw}
C {lab_pin.sym} 2240 4710 0 1 {name=l189 lab=vb}
C {lab_pin.sym} 2220 4680 0 0 {name=l190 lab=vss}
T {RSW2 res_high_po_0p35 L 27 um} 2110 4730 0 0 0.25 0.25 {}
T {vsw midway between the two input drops} 2110 4752 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 4940 0 0 {name=MNVD L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 4940 0 0 {name=l191 lab=vb}
C {lab_pin.sym} 2260 4910 0 1 {name=l192 lab=vb}
C {lab_pin.sym} 2260 4970 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 2260 4940 0 1 {name=l194 lab=vss}
T {MNVD W/L 16/1 nf 2} 2110 4990 0 0 0.25 0.25 {}
T {switch level, one NMOS input drop} 2110 5012 0 0 0.2 0.2 {}
T {Summing stage} 2740 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 0 0 0 {name=MPS1 L=1 W=52 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l195 lab=vbps}
C {lab_pin.sym} 2820 -30 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 2820 30 0 1 {name=l197 lab=fp1}
C {lab_pin.sym} 2820 0 0 1 {name=l198 lab=vdd}
T {MPS1 W/L 52/1 nf 4} 2670 50 0 0 0.25 0.25 {}
T {110 uA, tail share plus branch} 2670 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 260 0 0 {name=MPS2 L=1 W=52 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2780 260 0 0 {name=l199 lab=vbps}
C {lab_pin.sym} 2820 230 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 2820 290 0 1 {name=l201 lab=cc}
C {lab_pin.sym} 2820 260 0 1 {name=l202 lab=vdd}
T {MPS2 W/L 52/1 nf 4} 2670 310 0 0 0.25 0.25 {}
T {matched to MPS1} 2670 332 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 520 0 0 {name=MPC1 L=0.5 W=80 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2780 520 0 0 {name=l203 lab=vcasp}
C {lab_pin.sym} 2820 490 0 1 {name=l204 lab=fp1}
C {lab_pin.sym} 2820 550 0 1 {name=l205 lab=gpl}
C {lab_pin.sym} 2820 520 0 1 {name=l206 lab=vdd}
T {MPC1 W/L 80/0.5 nf 4} 2670 570 0 0 0.25 0.25 {}
T {summing cascode, 100 uA} 2670 592 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 780 0 0 {name=MPC2 L=0.5 W=80 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2780 780 0 0 {name=l207 lab=vcasp}
C {lab_pin.sym} 2820 750 0 1 {name=l208 lab=cc}
C {lab_pin.sym} 2820 810 0 1 {name=l209 lab=gp}
C {lab_pin.sym} 2820 780 0 1 {name=l210 lab=vdd}
T {MPC2 W/L 80/0.5 nf 4} 2670 830 0 0 0.25 0.25 {}
T {summing cascode, 100 uA} 2670 852 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 1040 0 0 {name=MNC1 L=0.5 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2780 1040 0 0 {name=l211 lab=vcasn}
C {lab_pin.sym} 2820 1010 0 1 {name=l212 lab=ml}
C {lab_pin.sym} 2820 1070 0 1 {name=l213 lab=fn1}
C {lab_pin.sym} 2820 1040 0 1 {name=l214 lab=vss}
T {MNC1 W/L 32/0.5 nf 4} 2670 1090 0 0 0.25 0.25 {}
T {summing cascode, 100 uA} 2670 1112 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 1300 0 0 {name=MNC2 L=0.5 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2780 1300 0 0 {name=l215 lab=vcasn}
C {lab_pin.sym} 2820 1270 0 1 {name=l216 lab=gn}
C {lab_pin.sym} 2820 1330 0 1 {name=l217 lab=fn2}
C {lab_pin.sym} 2820 1300 0 1 {name=l218 lab=vss}
T {MNC2 W/L 32/0.5 nf 4} 2670 1350 0 0 0.25 0.25 {}
T {summing cascode, 100 uA} 2670 1372 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 1560 0 0 {name=MNS1 L=1 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2780 1560 0 0 {name=l219 lab=ml}
C {lab_pin.sym} 2820 1530 0 1 {name=l220 lab=fn1}
C {lab_pin.sym} 2820 1590 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 2820 1560 0 1 {name=l222 lab=vss}
T {MNS1 W/L 24/1 nf 4} 2670 1610 0 0 0.25 0.25 {}
T {mirror, L = 1 keeps its pole high} 2670 1632 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 1820 0 0 {name=MNS2 L=1 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2780 1820 0 0 {name=l223 lab=ml}
C {lab_pin.sym} 2820 1790 0 1 {name=l224 lab=fn2}
C {lab_pin.sym} 2820 1850 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 2820 1820 0 1 {name=l226 lab=vss}
T {MNS2 W/L 24/1 nf 4} 2670 1870 0 0 0.25 0.25 {}
T {matched to MNS1} 2670 1892 0 0 0.2 0.2 {}
T {Floating class-AB control} 3300 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 0 0 0 {name=MPF2 L=1 W=48 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3340 0 0 0 {name=l227 lab=vbpa}
C {lab_pin.sym} 3380 -30 0 1 {name=l228 lab=gpl}
C {lab_pin.sym} 3380 30 0 1 {name=l229 lab=ml}
C {lab_pin.sym} 3380 0 0 1 {name=l230 lab=gpl}
T {MPF2 W/L 48/1 nf 4} 3230 50 0 0 0.25 0.25 {}
T {left-branch copy of MPF} 3230 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3360 260 0 0 {name=MNF2 L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3340 260 0 0 {name=l231 lab=vbna}
C {lab_pin.sym} 3380 230 0 1 {name=l232 lab=gpl}
C {lab_pin.sym} 3380 290 0 1 {name=l233 lab=ml}
C {lab_pin.sym} 3380 260 0 1 {name=l234 lab=ml}
T {MNF2 W/L 16/1 nf 2} 3230 310 0 0 0.25 0.25 {}
T {left-branch copy of MNF, isolated p-well} 3230 332 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 520 0 0 {name=MPF L=1 W=48 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3340 520 0 0 {name=l235 lab=vbpa}
C {lab_pin.sym} 3380 490 0 1 {name=l236 lab=gp}
C {lab_pin.sym} 3380 550 0 1 {name=l237 lab=gn}
C {lab_pin.sym} 3380 520 0 1 {name=l238 lab=gp}
T {MPF W/L 48/1 nf 4} 3230 570 0 0 0.25 0.25 {}
T {floating class-AB PMOS, 4:1 of MPR2} 3230 592 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3360 780 0 0 {name=MNF L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3340 780 0 0 {name=l239 lab=vbna}
C {lab_pin.sym} 3380 750 0 1 {name=l240 lab=gp}
C {lab_pin.sym} 3380 810 0 1 {name=l241 lab=gn}
C {lab_pin.sym} 3380 780 0 1 {name=l242 lab=gn}
T {MNF W/L 16/1 nf 2} 3230 830 0 0 0.25 0.25 {}
T {floating class-AB NMOS, isolated p-well} 3230 852 0 0 0.2 0.2 {}
T {X stage and compensation} 3860 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3920 0 0 0 {name=MPX L=1 W=480 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3900 0 0 0 {name=l247 lab=gp}
C {lab_pin.sym} 3940 -30 0 1 {name=l248 lab=vdd}
C {lab_pin.sym} 3940 30 0 1 {name=l249 lab=px}
C {lab_pin.sym} 3940 0 0 1 {name=l250 lab=vdd}
T {MPX W/L 480/1 nf 24} 3790 50 0 0 0.25 0.25 {}
T {X main, long L for copy accuracy} 3790 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3920 260 0 0 {name=MPXC L=0.5 W=360 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3900 260 0 0 {name=l251 lab=vcp}
C {lab_pin.sym} 3940 230 0 1 {name=l252 lab=px}
C {lab_pin.sym} 3940 290 0 1 {name=l253 lab=x}
C {lab_pin.sym} 3940 260 0 1 {name=l254 lab=vdd}
T {MPXC W/L 360/0.5 nf 24} 3790 310 0 0 0.25 0.25 {}
T {X cascode} 3790 332 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3920 520 0 0 {name=MNXC L=0.75 W=160 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3900 520 0 0 {name=l255 lab=vcn}
C {lab_pin.sym} 3940 490 0 1 {name=l256 lab=x}
C {lab_pin.sym} 3940 550 0 1 {name=l257 lab=nx}
C {lab_pin.sym} 3940 520 0 1 {name=l258 lab=vss}
T {MNXC W/L 160/0.75 nf 8} 3790 570 0 0 0.25 0.25 {}
T {X cascode} 3790 592 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3920 780 0 0 {name=MNX L=1 W=200 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3900 780 0 0 {name=l259 lab=gn}
C {lab_pin.sym} 3940 750 0 1 {name=l260 lab=nx}
C {lab_pin.sym} 3940 810 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 3940 780 0 1 {name=l262 lab=vss}
T {MNX W/L 200/1 nf 20} 3790 830 0 0 0.25 0.25 {}
T {X main, long L for copy accuracy} 3790 852 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3920 1040 0 0 {name=CCP model=cap_mim_m3_1 W=18.45 L=18.45 MF=1 spiceprefix=X}
C {lab_pin.sym} 3920 1010 0 1 {name=l263 lab=x}
C {lab_pin.sym} 3920 1070 0 1 {name=l264 lab=cpr}
T {CCP MIM 18.45 x 18.45 um} 3790 1090 0 0 0.25 0.25 {}
T {0.69 pF, with RCP into the P fold} 3790 1112 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3920 1300 0 0 {name=CCN model=cap_mim_m3_1 W=18.45 L=18.45 MF=1 spiceprefix=X}
C {lab_pin.sym} 3920 1270 0 1 {name=l265 lab=x}
C {lab_pin.sym} 3920 1330 0 1 {name=l266 lab=cnr}
T {CCN MIM 18.45 x 18.45 um} 3790 1350 0 0 0.25 0.25 {}
T {0.69 pF, with RCN into the N fold} 3790 1372 0 0 0.2 0.2 {}
T {Z copy} 4420 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4480 0 0 0 {name=MPZ L=1 W=480 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4460 0 0 0 {name=l267 lab=gp}
C {lab_pin.sym} 4500 -30 0 1 {name=l268 lab=vdd}
C {lab_pin.sym} 4500 30 0 1 {name=l269 lab=pz}
C {lab_pin.sym} 4500 0 0 1 {name=l270 lab=vdd}
T {MPZ W/L 480/1 nf 24} 4350 50 0 0 0.25 0.25 {}
T {identical to MPX} 4350 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4480 260 0 0 {name=MPZC L=0.5 W=360 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4460 260 0 0 {name=l271 lab=vcp}
C {lab_pin.sym} 4500 230 0 1 {name=l272 lab=pz}
C {lab_pin.sym} 4500 290 0 1 {name=l273 lab=z}
C {lab_pin.sym} 4500 260 0 1 {name=l274 lab=vdd}
T {MPZC W/L 360/0.5 nf 24} 4350 310 0 0 0.25 0.25 {}
T {identical to MPXC} 4350 332 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4480 520 0 0 {name=MNZC L=0.75 W=160 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4460 520 0 0 {name=l275 lab=vcn}
C {lab_pin.sym} 4500 490 0 1 {name=l276 lab=z}
C {lab_pin.sym} 4500 550 0 1 {name=l277 lab=nz}
C {lab_pin.sym} 4500 520 0 1 {name=l278 lab=vss}
T {MNZC W/L 160/0.75 nf 8} 4350 570 0 0 0.25 0.25 {}
T {identical to MNXC} 4350 592 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4480 780 0 0 {name=MNZ L=1 W=200 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4460 780 0 0 {name=l279 lab=gn}
C {lab_pin.sym} 4500 750 0 1 {name=l280 lab=nz}
C {lab_pin.sym} 4500 810 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 4500 780 0 1 {name=l282 lab=vss}
T {MNZ W/L 200/1 nf 20} 4350 830 0 0 0.25 0.25 {}
T {identical to MNX} 4350 852 0 0 0.2 0.2 {}
C {ipin.sym} -700 0 0 0 {name=p900 lab=y}
C {opin.sym} -700 40 0 0 {name=p901 lab=x}
C {ipin.sym} -700 80 0 0 {name=p902 lab=xs}
C {opin.sym} -700 120 0 0 {name=p903 lab=z}
C {iopin.sym} -700 160 0 0 {name=p904 lab=cc}
C {iopin.sym} -700 200 0 0 {name=p905 lab=ib}
C {iopin.sym} -700 240 0 0 {name=p906 lab=vdd}
C {iopin.sym} -700 280 0 0 {name=p907 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4180 1040 0 0 {name=RCP L=2.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4180 1010 0 1 {name=l283 lab=cpr}
C {lab_pin.sym} 4180 1070 0 1 {name=l284 lab=cc}
C {lab_pin.sym} 4160 1040 0 0 {name=l285 lab=vss}
T {RCP res_high_po_0p35 L 2.16 um} 4050 1090 0 0 0.25 0.25 {}
T {3.1 kohm, LHP zero near f_u for the margin} 4050 1112 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4180 1300 0 0 {name=RCN L=2.16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4180 1270 0 1 {name=l286 lab=cnr}
C {lab_pin.sym} 4180 1330 0 1 {name=l287 lab=fn2}
C {lab_pin.sym} 4160 1300 0 0 {name=l288 lab=vss}
T {RCN res_high_po_0p35 L 2.16 um} 4050 1350 0 0 0.25 0.25 {}
T {3.1 kohm, as RCP} 4050 1372 0 0 0.2 0.2 {}
