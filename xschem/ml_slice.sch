v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=ML}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=VREF}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 20 0 0 {name=p4 lab=RST}
C {ipin.sym} -400 60 0 0 {name=p5 lab=PRE}
C {ipin.sym} -400 100 0 0 {name=p6 lab=PREDICT}
C {ipin.sym} -400 140 0 0 {name=p7 lab=SAE}
C {opin.sym} -400 180 0 0 {name=p8 lab=MATCH}
C {opin.sym} -400 220 0 0 {name=p9 lab=TRIP}
C {iopin.sym} -400 260 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 300 0 0 {name=p11 lab=VSS}
C {ml_ctrl.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 100 -80 0 0 {name=l1 lab=ML}
C {lab_pin.sym} 100 -60 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 100 -40 0 0 {name=l3 lab=RST}
C {lab_pin.sym} 100 -20 0 0 {name=l4 lab=PRE}
C {lab_pin.sym} 100 0 0 0 {name=l5 lab=PREDICT}
C {lab_pin.sym} 100 20 0 0 {name=l6 lab=TRIP}
C {lab_pin.sym} 100 40 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 100 60 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 300 0 0 1 {name=l15 lab=cut}
C {lab_pin.sym} 300 20 0 1 {name=l16 lab=cutb}
C {lab_pin.sym} 170 350 0 0 {name=l17 lab=cut}
C {lab_pin.sym} 230 350 0 0 {name=l18 lab=cutb}
C {ml_sa.sym} 200 300 0 0 {name=x2}
C {lab_pin.sym} 120 270 0 0 {name=l9 lab=ML}
C {lab_pin.sym} 120 290 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} 120 330 0 0 {name=l11 lab=SAE}
C {lab_pin.sym} 280 300 0 0 {name=l12 lab=MATCH}
C {lab_pin.sym} 200 230 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 200 370 0 0 {name=l14 lab=VSS}
