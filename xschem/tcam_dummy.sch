v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stacks of tcam_cell, held as a matching bit with stack A's top device on for its leakage} 0 -120 0 0 0.3 0.3 {}
C {iopin.sym} -300 -60 0 0 {name=p1 lab=ML}
C {iopin.sym} -300 -20 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 20 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MCA1 L=0.15 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 120 -30 0 0 {name=l2 lab=ML}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=na}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=MCA2 L=0.15 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 120 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 120 90 0 0 {name=l6 lab=na}
C {lab_pin.sym} 120 150 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 120 120 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MCB1 L=0.15 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 320 -30 0 0 {name=l10 lab=ML}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=nb}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=MCB2 L=0.15 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 120 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 320 90 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 320 150 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 120 0 0 {name=l16 lab=VSS}
