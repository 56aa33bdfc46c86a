v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {X plane} 0 -160 0 0 0.4 0.4 {}
T {Y plane} 0 240 0 0 0.4 0.4 {}
T {compare stacks, storage gate on the match line} 0 640 0 0 0.4 0.4 {}
T {access wider than pull-up so that sf at 1.62 V still writes} 900 -200 0 0 0.25 0.25 {}
T {0.7 um stacks: miss level near 0.15 V against 2/3 of a replica stack} 0 600 0 0 0.25 0.25 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=WL}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=BLX}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=BLXB}
C {iopin.sym} -300 20 0 0 {name=p4 lab=BLY}
C {iopin.sym} -300 60 0 0 {name=p5 lab=BLYB}
C {ipin.sym} -300 100 0 0 {name=p6 lab=SL}
C {ipin.sym} -300 140 0 0 {name=p7 lab=SLB}
C {iopin.sym} -300 180 0 0 {name=p8 lab=ML}
C {iopin.sym} -300 220 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 260 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPX1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=qxb}
C {lab_pin.sym} 120 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=qx}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=MNX1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 120 0 0 {name=l5 lab=qxb}
C {lab_pin.sym} 120 90 0 0 {name=l6 lab=qx}
C {lab_pin.sym} 120 150 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 120 120 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPX2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=qx}
C {lab_pin.sym} 320 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=qxb}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=MNX2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 120 0 0 {name=l13 lab=qx}
C {lab_pin.sym} 320 90 0 0 {name=l14 lab=qxb}
C {lab_pin.sym} 320 150 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 120 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MAX1 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l17 lab=WL}
C {lab_pin.sym} 520 -30 0 0 {name=l18 lab=BLX}
C {lab_pin.sym} 520 30 0 0 {name=l19 lab=qx}
C {lab_pin.sym} 520 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MAX2 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l21 lab=WL}
C {lab_pin.sym} 720 -30 0 0 {name=l22 lab=BLXB}
C {lab_pin.sym} 720 30 0 0 {name=l23 lab=qxb}
C {lab_pin.sym} 720 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MPY1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 400 0 0 {name=l25 lab=qyb}
C {lab_pin.sym} 120 370 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 120 430 0 0 {name=l27 lab=qy}
C {lab_pin.sym} 120 400 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 520 0 0 {name=MNY1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 520 0 0 {name=l29 lab=qyb}
C {lab_pin.sym} 120 490 0 0 {name=l30 lab=qy}
C {lab_pin.sym} 120 550 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 120 520 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPY2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l33 lab=qy}
C {lab_pin.sym} 320 370 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 320 430 0 0 {name=l35 lab=qyb}
C {lab_pin.sym} 320 400 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MNY2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 520 0 0 {name=l37 lab=qy}
C {lab_pin.sym} 320 490 0 0 {name=l38 lab=qyb}
C {lab_pin.sym} 320 550 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 520 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MAY1 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l41 lab=WL}
C {lab_pin.sym} 520 370 0 0 {name=l42 lab=BLY}
C {lab_pin.sym} 520 430 0 0 {name=l43 lab=qy}
C {lab_pin.sym} 520 400 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=MAY2 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 400 0 0 {name=l45 lab=WL}
C {lab_pin.sym} 720 370 0 0 {name=l46 lab=BLYB}
C {lab_pin.sym} 720 430 0 0 {name=l47 lab=qyb}
C {lab_pin.sym} 720 400 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 0 {name=MCA1 L=0.15 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 760 0 0 {name=l49 lab=qx}
C {lab_pin.sym} 120 730 0 0 {name=l50 lab=ML}
C {lab_pin.sym} 120 790 0 0 {name=l51 lab=na}
C {lab_pin.sym} 120 760 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 880 0 0 {name=MCA2 L=0.15 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 880 0 0 {name=l53 lab=SLB}
C {lab_pin.sym} 120 850 0 0 {name=l54 lab=na}
C {lab_pin.sym} 120 910 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 120 880 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 760 0 0 {name=MCB1 L=0.15 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 760 0 0 {name=l57 lab=qy}
C {lab_pin.sym} 320 730 0 0 {name=l58 lab=ML}
C {lab_pin.sym} 320 790 0 0 {name=l59 lab=nb}
C {lab_pin.sym} 320 760 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 880 0 0 {name=MCB2 L=0.15 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 880 0 0 {name=l61 lab=SL}
C {lab_pin.sym} 320 850 0 0 {name=l62 lab=nb}
C {lab_pin.sym} 320 910 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 320 880 0 0 {name=l64 lab=VSS}
