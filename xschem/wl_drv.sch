v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -60 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -20 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 20 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MP1 L=0.15 W=1.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=lp1g lab=IN}
C {lab_pin.sym} 120 -30 0 0 {name=lp1s lab=VDD}
C {lab_pin.sym} 120 30 0 0 {name=lp1d lab=inb}
C {lab_pin.sym} 120 0 0 0 {name=lp1b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=MN1 L=0.15 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 120 0 0 {name=ln1g lab=IN}
C {lab_pin.sym} 120 90 0 0 {name=ln1d lab=inb}
C {lab_pin.sym} 120 150 0 0 {name=ln1s lab=VSS}
C {lab_pin.sym} 120 120 0 0 {name=ln1b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=lp2g lab=inb}
C {lab_pin.sym} 320 -30 0 0 {name=lp2s lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=lp2d lab=OUT}
C {lab_pin.sym} 320 0 0 0 {name=lp2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=MN2 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 120 0 0 {name=ln2g lab=inb}
C {lab_pin.sym} 320 90 0 0 {name=ln2d lab=OUT}
C {lab_pin.sym} 320 150 0 0 {name=ln2s lab=VSS}
C {lab_pin.sym} 320 120 0 0 {name=ln2b lab=VSS}
T {64 access gates and 80 um of wire, about 70 fF} 300 -120 0 0 0.3 0.3 {}
