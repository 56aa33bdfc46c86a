v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -100 0 0 {name=p1 lab=VBP}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 -20 0 0 {name=p3 lab=VSS}
T {replica compare stack, gates on, at 0.5 um against the cell's 0.7 um to save bias current, with the diode units scaled alike} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MB1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=lB1g lab=VDD}
C {lab_pin.sym} 120 -30 0 0 {name=lB1t lab=VBP}
C {lab_pin.sym} 120 30 0 0 {name=lB1u lab=nb}
C {lab_pin.sym} 120 0 0 0 {name=lB1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=MB2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 120 0 0 {name=lB2g lab=VDD}
C {lab_pin.sym} 120 90 0 0 {name=lB2t lab=nb}
C {lab_pin.sym} 120 150 0 0 {name=lB2u lab=VSS}
C {lab_pin.sym} 120 120 0 0 {name=lB2b lab=VSS}
T {three diode units against two source units in each ml_ctrl: a 1:1 mirror would hold a one-bit miss at VBP, about 0.55 V} 400 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MD1 L=0.25 W=2.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=lD1g lab=VBP}
C {lab_pin.sym} 420 -30 0 0 {name=lD1t lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=lD1u lab=VBP}
C {lab_pin.sym} 420 0 0 0 {name=lD1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MD2 L=0.25 W=2.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=lD2g lab=VBP}
C {lab_pin.sym} 620 -30 0 0 {name=lD2t lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=lD2u lab=VBP}
C {lab_pin.sym} 620 0 0 0 {name=lD2b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MD3 L=0.25 W=2.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=lD3g lab=VBP}
C {lab_pin.sym} 820 -30 0 0 {name=lD3t lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=lD3u lab=VBP}
C {lab_pin.sym} 820 0 0 0 {name=lD3b lab=VDD}
T {holds VBP while PRE switches 17 sources at once} 1000 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=lc1 lab=VBP}
C {lab_pin.sym} 1100 30 0 0 {name=lc2 lab=VDD}
