v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -60 0 0 {name=p2 lab=OUT}
C {opin.sym} -400 -20 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -400 20 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 60 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=lp1g lab=IN}
C {lab_pin.sym} 120 -30 0 0 {name=lp1s lab=VDD}
C {lab_pin.sym} 120 30 0 0 {name=lp1d lab=inb}
C {lab_pin.sym} 120 0 0 0 {name=lp1b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 120 0 0 {name=ln1g lab=IN}
C {lab_pin.sym} 120 90 0 0 {name=ln1d lab=inb}
C {lab_pin.sym} 120 150 0 0 {name=ln1s lab=VSS}
C {lab_pin.sym} 120 120 0 0 {name=ln1b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=lp2g lab=inb}
C {lab_pin.sym} 320 -30 0 0 {name=lp2s lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=lp2d lab=in2}
C {lab_pin.sym} 320 0 0 0 {name=lp2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 120 0 0 {name=ln2g lab=inb}
C {lab_pin.sym} 320 90 0 0 {name=ln2d lab=in2}
C {lab_pin.sym} 320 150 0 0 {name=ln2s lab=VSS}
C {lab_pin.sym} 320 120 0 0 {name=ln2b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=lp3g lab=inb}
C {lab_pin.sym} 520 -30 0 0 {name=lp3s lab=VDD}
C {lab_pin.sym} 520 30 0 0 {name=lp3d lab=OUT}
C {lab_pin.sym} 520 0 0 0 {name=lp3b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 120 0 0 {name=MN3 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 120 0 0 {name=ln3g lab=inb}
C {lab_pin.sym} 520 90 0 0 {name=ln3d lab=OUT}
C {lab_pin.sym} 520 150 0 0 {name=ln3s lab=VSS}
C {lab_pin.sym} 520 120 0 0 {name=ln3b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MP4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=lp4g lab=in2}
C {lab_pin.sym} 720 -30 0 0 {name=lp4s lab=VDD}
C {lab_pin.sym} 720 30 0 0 {name=lp4d lab=OUTB}
C {lab_pin.sym} 720 0 0 0 {name=lp4b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 120 0 0 {name=MN4 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 120 0 0 {name=ln4g lab=in2}
C {lab_pin.sym} 720 90 0 0 {name=ln4d lab=OUTB}
C {lab_pin.sym} 720 150 0 0 {name=ln4s lab=VSS}
C {lab_pin.sym} 720 120 0 0 {name=ln4b lab=VSS}
T {wide NMOS: the low bitline must flip a cell through its access device} 500 -120 0 0 0.3 0.3 {}
