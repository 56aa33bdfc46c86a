v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {line reset} 0 -160 0 0 0.4 0.4 {}
T {current-limited source: two 1 um2 units, two thirds of the replica stack in ml_bias, W/L 16 to keep them saturated up to about 1.3 V} 400 -160 0 0 0.4 0.4 {}
T {skewed trip inverter, about 0.6 V: 1 um2 NMOS for matching, short enough to pull TRIP down fast, long weak PMOS} 1200 -160 0 0 0.4 0.4 {}
T {predict latch, cleared while PREDICT is low} 0 340 0 0 0.4 0.4 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=ML}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=VBP}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=RST}
C {ipin.sym} -300 20 0 0 {name=p4 lab=PRE}
C {ipin.sym} -300 60 0 0 {name=p5 lab=PREDICT}
C {opin.sym} -300 100 0 0 {name=p6 lab=TRIP}
C {opin.sym} -200 100 0 0 {name=p9 lab=cut}
C {opin.sym} -200 140 0 0 {name=p10 lab=cutb}
C {iopin.sym} -300 140 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 180 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MRST L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {empties a line left at VDD within RST at ss_cold} 140 40 0 0 0.25 0.25 {}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=RST}
C {lab_pin.sym} 120 -30 0 0 {name=l2 lab=ML}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MSRC1 L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 520 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=src}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MSRC2 L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} 720 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 720 30 0 0 {name=l11 lab=src}
C {lab_pin.sym} 720 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 160 0 0 {name=MPRE L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 160 0 0 {name=l13 lab=swb}
C {lab_pin.sym} 520 130 0 0 {name=l14 lab=src}
C {lab_pin.sym} 520 190 0 0 {name=l15 lab=ML}
C {lab_pin.sym} 520 160 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MTP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=ML}
C {lab_pin.sym} 1320 -30 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=TRIP}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 120 0 0 {name=MTN L=0.25 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 120 0 0 {name=l25 lab=ML}
C {lab_pin.sym} 1320 90 0 0 {name=l26 lab=TRIP}
C {lab_pin.sym} 1320 150 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1320 120 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MTR L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l101 lab=clrb}
C {lab_pin.sym} 1520 -30 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1520 30 0 0 {name=l103 lab=TRIP}
C {lab_pin.sym} 1520 0 0 0 {name=l104 lab=VDD}
T {TRIP is set high during RST: the weak PMOS alone is too slow at ss and 0 C} 1500 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MWP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=l29 lab=PRE}
C {lab_pin.sym} 1720 -30 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1720 30 0 0 {name=l31 lab=swb}
C {lab_pin.sym} 1720 0 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MWP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 0 0 0 {name=l93 lab=cutb}
C {lab_pin.sym} 1920 -30 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 1920 30 0 0 {name=l95 lab=swb}
C {lab_pin.sym} 1920 0 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 120 0 0 {name=MWN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 120 0 0 {name=l33 lab=PRE}
C {lab_pin.sym} 1720 90 0 0 {name=l34 lab=swb}
C {lab_pin.sym} 1720 150 0 0 {name=l35 lab=nw}
C {lab_pin.sym} 1720 120 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 240 0 0 {name=MWN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 240 0 0 {name=l97 lab=cutb}
C {lab_pin.sym} 1720 210 0 0 {name=l98 lab=nw}
C {lab_pin.sym} 1720 270 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1720 240 0 0 {name=l100 lab=VSS}
T {one switch, on while PRE is high and the line is not cut: two series PMOS lose too much Vsg} 1700 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=MRIP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 500 0 0 {name=l37 lab=RST}
C {lab_pin.sym} 120 470 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 120 530 0 0 {name=l39 lab=clrb}
C {lab_pin.sym} 120 500 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 620 0 0 {name=MRIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 620 0 0 {name=l41 lab=RST}
C {lab_pin.sym} 120 590 0 0 {name=l42 lab=clrb}
C {lab_pin.sym} 120 650 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 120 620 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MSP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l45 lab=PREDICT}
C {lab_pin.sym} 420 470 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 420 530 0 0 {name=l47 lab=setb}
C {lab_pin.sym} 420 500 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MSP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l49 lab=TRIP}
C {lab_pin.sym} 620 470 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 620 530 0 0 {name=l51 lab=setb}
C {lab_pin.sym} 620 500 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 620 0 0 {name=MSN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 620 0 0 {name=l53 lab=PREDICT}
C {lab_pin.sym} 420 590 0 0 {name=l54 lab=setb}
C {lab_pin.sym} 420 650 0 0 {name=l55 lab=ns}
C {lab_pin.sym} 420 620 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 740 0 0 {name=MSN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 740 0 0 {name=l57 lab=TRIP}
C {lab_pin.sym} 420 710 0 0 {name=l58 lab=ns}
C {lab_pin.sym} 420 770 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 420 740 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MCP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l61 lab=setb}
C {lab_pin.sym} 820 470 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 820 530 0 0 {name=l63 lab=cut}
C {lab_pin.sym} 820 500 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MCP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 500 0 0 {name=l65 lab=cutb}
C {lab_pin.sym} 1020 470 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1020 530 0 0 {name=l67 lab=cut}
C {lab_pin.sym} 1020 500 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 620 0 0 {name=MCN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 620 0 0 {name=l69 lab=setb}
C {lab_pin.sym} 820 590 0 0 {name=l70 lab=cut}
C {lab_pin.sym} 820 650 0 0 {name=l71 lab=nc}
C {lab_pin.sym} 820 620 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 740 0 0 {name=MCN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 740 0 0 {name=l73 lab=cutb}
C {lab_pin.sym} 820 710 0 0 {name=l74 lab=nc}
C {lab_pin.sym} 820 770 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 820 740 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MBP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l77 lab=PREDICT}
C {lab_pin.sym} 1220 470 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1220 530 0 0 {name=l79 lab=cutb}
C {lab_pin.sym} 1220 500 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=MBP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 500 0 0 {name=l81 lab=cut}
C {lab_pin.sym} 1420 470 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 1420 530 0 0 {name=l83 lab=cutb}
C {lab_pin.sym} 1420 500 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 620 0 0 {name=MBN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 620 0 0 {name=l85 lab=PREDICT}
C {lab_pin.sym} 1220 590 0 0 {name=l86 lab=cutb}
C {lab_pin.sym} 1220 650 0 0 {name=l87 lab=nd}
C {lab_pin.sym} 1220 620 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 740 0 0 {name=MBN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 740 0 0 {name=l89 lab=cut}
C {lab_pin.sym} 1220 710 0 0 {name=l90 lab=nd}
C {lab_pin.sym} 1220 770 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1220 740 0 0 {name=l92 lab=VSS}
