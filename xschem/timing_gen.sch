v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=TRIP}
C {opin.sym} -400 -20 0 0 {name=p3 lab=RST}
C {opin.sym} -400 20 0 0 {name=p4 lab=PRE}
C {opin.sym} -400 60 0 0 {name=p5 lab=PREDICT}
C {opin.sym} -400 100 0 0 {name=p6 lab=SAE}
C {iopin.sym} -400 140 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 180 0 0 {name=p8 lab=VSS}
T {clock buffer} 0 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MP1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=lp1g lab=CLK}
C {lab_pin.sym} 120 -30 0 0 {name=lp1s lab=VDD}
C {lab_pin.sym} 120 30 0 0 {name=lp1d lab=ckb}
C {lab_pin.sym} 120 0 0 0 {name=lp1b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 120 0 0 {name=ln1g lab=CLK}
C {lab_pin.sym} 120 90 0 0 {name=ln1d lab=ckb}
C {lab_pin.sym} 120 150 0 0 {name=ln1s lab=VSS}
C {lab_pin.sym} 120 120 0 0 {name=ln1b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=lp2g lab=ckb}
C {lab_pin.sym} 320 -30 0 0 {name=lp2s lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=lp2d lab=ck}
C {lab_pin.sym} 320 0 0 0 {name=lp2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=MN2 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 120 0 0 {name=ln2g lab=ckb}
C {lab_pin.sym} 320 90 0 0 {name=ln2d lab=ck}
C {lab_pin.sym} 320 150 0 0 {name=ln2s lab=VSS}
C {lab_pin.sym} 320 120 0 0 {name=ln2b lab=VSS}
T {reset pulse from the rising edge, about 0.3 ns at tt} 600 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP3 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=lp3g lab=ck}
C {lab_pin.sym} 620 -30 0 0 {name=lp3s lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=lp3d lab=d1}
C {lab_pin.sym} 620 0 0 0 {name=lp3b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MN3 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=ln3g lab=ck}
C {lab_pin.sym} 620 90 0 0 {name=ln3d lab=d1}
C {lab_pin.sym} 620 150 0 0 {name=ln3s lab=VSS}
C {lab_pin.sym} 620 120 0 0 {name=ln3b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP4 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=lp4g lab=d1}
C {lab_pin.sym} 820 -30 0 0 {name=lp4s lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=lp4d lab=d2}
C {lab_pin.sym} 820 0 0 0 {name=lp4b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=MN4 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=ln4g lab=d1}
C {lab_pin.sym} 820 90 0 0 {name=ln4d lab=d2}
C {lab_pin.sym} 820 150 0 0 {name=ln4s lab=VSS}
C {lab_pin.sym} 820 120 0 0 {name=ln4b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP5 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=lp5g lab=d2}
C {lab_pin.sym} 1020 -30 0 0 {name=lp5s lab=VDD}
C {lab_pin.sym} 1020 30 0 0 {name=lp5d lab=d3}
C {lab_pin.sym} 1020 0 0 0 {name=lp5b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=MN5 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 120 0 0 {name=ln5g lab=d2}
C {lab_pin.sym} 1020 90 0 0 {name=ln5d lab=d3}
C {lab_pin.sym} 1020 150 0 0 {name=ln5s lab=VSS}
C {lab_pin.sym} 1020 120 0 0 {name=ln5b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP6 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=lp6g lab=d3}
C {lab_pin.sym} 1220 -30 0 0 {name=lp6s lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=lp6d lab=d4}
C {lab_pin.sym} 1220 0 0 0 {name=lp6b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MN6 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 120 0 0 {name=ln6g lab=d3}
C {lab_pin.sym} 1220 90 0 0 {name=ln6d lab=d4}
C {lab_pin.sym} 1220 150 0 0 {name=ln6s lab=VSS}
C {lab_pin.sym} 1220 120 0 0 {name=ln6b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP7 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=lp7g lab=d4}
C {lab_pin.sym} 1420 -30 0 0 {name=lp7s lab=VDD}
C {lab_pin.sym} 1420 30 0 0 {name=lp7d lab=ckdn}
C {lab_pin.sym} 1420 0 0 0 {name=lp7b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 120 0 0 {name=MN7 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 120 0 0 {name=ln7g lab=d4}
C {lab_pin.sym} 1420 90 0 0 {name=ln7d lab=ckdn}
C {lab_pin.sym} 1420 150 0 0 {name=ln7s lab=VSS}
C {lab_pin.sym} 1420 120 0 0 {name=ln7b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MPPA L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=lPPAg lab=ck}
C {lab_pin.sym} 1720 -30 0 0 {name=lPPAt lab=VDD}
C {lab_pin.sym} 1720 30 0 0 {name=lPPAu lab=pn}
C {lab_pin.sym} 1720 0 0 0 {name=lPPAb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MPPB L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 0 0 0 {name=lPPBg lab=ckdn}
C {lab_pin.sym} 1920 -30 0 0 {name=lPPBt lab=VDD}
C {lab_pin.sym} 1920 30 0 0 {name=lPPBu lab=pn}
C {lab_pin.sym} 1920 0 0 0 {name=lPPBb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 120 0 0 {name=MPNA L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 120 0 0 {name=lPNAg lab=ck}
C {lab_pin.sym} 1720 90 0 0 {name=lPNAt lab=pn}
C {lab_pin.sym} 1720 150 0 0 {name=lPNAu lab=P_x}
C {lab_pin.sym} 1720 120 0 0 {name=lPNAb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 240 0 0 {name=MPNB L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 240 0 0 {name=lPNBg lab=ckdn}
C {lab_pin.sym} 1720 210 0 0 {name=lPNBt lab=P_x}
C {lab_pin.sym} 1720 270 0 0 {name=lPNBu lab=VSS}
C {lab_pin.sym} 1720 240 0 0 {name=lPNBb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MP8 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {RST driver PMOS at 16 um: it empties the replica line well ahead of the end of the pulse, so TRIP cannot fall as RST lets go} 2100 -120 0 0 0.3 0.3 {}
C {lab_pin.sym} 2180 0 0 0 {name=lp8g lab=pn}
C {lab_pin.sym} 2220 -30 0 0 {name=lp8s lab=VDD}
C {lab_pin.sym} 2220 30 0 0 {name=lp8d lab=RST}
C {lab_pin.sym} 2220 0 0 0 {name=lp8b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 120 0 0 {name=MN8 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 120 0 0 {name=ln8g lab=pn}
C {lab_pin.sym} 2220 90 0 0 {name=ln8d lab=RST}
C {lab_pin.sym} 2220 150 0 0 {name=ln8s lab=VSS}
C {lab_pin.sym} 2220 120 0 0 {name=ln8b lab=VSS}
T {PRE is the reset pulse through two stages, one stage behind RST. The wide driver turns the sources on as RST lets go, which brings the replica crossing 0.15 ns sooner at ss_cold} 0 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MP10 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=lp10g lab=pn}
C {lab_pin.sym} 320 570 0 0 {name=lp10s lab=VDD}
C {lab_pin.sym} 320 630 0 0 {name=lp10d lab=prenb}
C {lab_pin.sym} 320 600 0 0 {name=lp10b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 720 0 0 {name=MN10 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 720 0 0 {name=ln10g lab=pn}
C {lab_pin.sym} 320 690 0 0 {name=ln10d lab=prenb}
C {lab_pin.sym} 320 750 0 0 {name=ln10s lab=VSS}
C {lab_pin.sym} 320 720 0 0 {name=ln10b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MP25 L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=lp25g lab=prenb}
C {lab_pin.sym} 520 570 0 0 {name=lp25s lab=VDD}
C {lab_pin.sym} 520 630 0 0 {name=lp25d lab=PRE}
C {lab_pin.sym} 520 600 0 0 {name=lp25b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 720 0 0 {name=MN25 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 720 0 0 {name=ln25g lab=prenb}
C {lab_pin.sym} 520 690 0 0 {name=ln25d lab=PRE}
C {lab_pin.sym} 520 750 0 0 {name=ln25s lab=VSS}
C {lab_pin.sym} 520 720 0 0 {name=ln25b lab=VSS}
T {predict arming: cleared by the local pulse, set once the replica trip is seen high} 1000 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MAPA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=lAPAg lab=prenb}
C {lab_pin.sym} 1020 570 0 0 {name=lAPAt lab=VDD}
C {lab_pin.sym} 1020 630 0 0 {name=lAPAu lab=A_x}
C {lab_pin.sym} 1020 600 0 0 {name=lAPAb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 720 0 0 {name=MAPB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 720 0 0 {name=lAPBg lab=armb}
C {lab_pin.sym} 1020 690 0 0 {name=lAPBt lab=A_x}
C {lab_pin.sym} 1020 750 0 0 {name=lAPBu lab=arm}
C {lab_pin.sym} 1020 720 0 0 {name=lAPBb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 840 0 0 {name=MANA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 840 0 0 {name=lANAg lab=prenb}
C {lab_pin.sym} 1020 810 0 0 {name=lANAt lab=arm}
C {lab_pin.sym} 1020 870 0 0 {name=lANAu lab=VSS}
C {lab_pin.sym} 1020 840 0 0 {name=lANAb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 840 0 0 {name=MANB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 840 0 0 {name=lANBg lab=armb}
C {lab_pin.sym} 1220 810 0 0 {name=lANBt lab=arm}
C {lab_pin.sym} 1220 870 0 0 {name=lANBu lab=VSS}
C {lab_pin.sym} 1220 840 0 0 {name=lANBb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MBPA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 600 0 0 {name=lBPAg lab=TRIP}
C {lab_pin.sym} 1420 570 0 0 {name=lBPAt lab=VDD}
C {lab_pin.sym} 1420 630 0 0 {name=lBPAu lab=B_x}
C {lab_pin.sym} 1420 600 0 0 {name=lBPAb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 720 0 0 {name=MBPB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 720 0 0 {name=lBPBg lab=arm}
C {lab_pin.sym} 1420 690 0 0 {name=lBPBt lab=B_x}
C {lab_pin.sym} 1420 750 0 0 {name=lBPBu lab=armb}
C {lab_pin.sym} 1420 720 0 0 {name=lBPBb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 840 0 0 {name=MBNA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 840 0 0 {name=lBNAg lab=TRIP}
C {lab_pin.sym} 1420 810 0 0 {name=lBNAt lab=armb}
C {lab_pin.sym} 1420 870 0 0 {name=lBNAu lab=VSS}
C {lab_pin.sym} 1420 840 0 0 {name=lBNAb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 840 0 0 {name=MBNB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 840 0 0 {name=lBNBg lab=arm}
C {lab_pin.sym} 1620 810 0 0 {name=lBNBt lab=armb}
C {lab_pin.sym} 1620 870 0 0 {name=lBNBu lab=VSS}
C {lab_pin.sym} 1620 840 0 0 {name=lBNBb lab=VSS}
T {predict strobe: armed, replica past its trip point, outside the reset pulse. The pulse clears PREDICT one stage ahead of RST, so every predict latch is clear before RST lets go of the lines. It also clears s1 directly, because the replica trip may still be climbing when the pulse ends, and s1 left high then would send a runt onto PREDICT while every line is empty} 1000 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=MCPP L=0.15 W=4.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1100 0 0 {name=lCPPg lab=prenb}
C {lab_pin.sym} 820 1070 0 0 {name=lCPPt lab=VDD}
C {lab_pin.sym} 820 1130 0 0 {name=lCPPu lab=D_x}
C {lab_pin.sym} 820 1100 0 0 {name=lCPPb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1340 0 0 {name=MCNC L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1340 0 0 {name=lCNCg lab=prenb}
C {lab_pin.sym} 1420 1310 0 0 {name=lCNCt lab=s1}
C {lab_pin.sym} 1420 1370 0 0 {name=lCNCu lab=VSS}
C {lab_pin.sym} 1420 1340 0 0 {name=lCNCb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1100 0 0 {name=MCPA L=0.15 W=4.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1100 0 0 {name=lCPAg lab=armb}
C {lab_pin.sym} 1020 1070 0 0 {name=lCPAt lab=D_x}
C {lab_pin.sym} 1020 1130 0 0 {name=lCPAu lab=C_x}
C {lab_pin.sym} 1020 1100 0 0 {name=lCPAb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1220 0 0 {name=MCPB L=0.15 W=4.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1220 0 0 {name=lCPBg lab=TRIP}
C {lab_pin.sym} 1020 1190 0 0 {name=lCPBt lab=C_x}
C {lab_pin.sym} 1020 1250 0 0 {name=lCPBu lab=s1}
C {lab_pin.sym} 1020 1220 0 0 {name=lCPBb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1340 0 0 {name=MCNA L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1340 0 0 {name=lCNAg lab=armb}
C {lab_pin.sym} 1020 1310 0 0 {name=lCNAt lab=s1}
C {lab_pin.sym} 1020 1370 0 0 {name=lCNAu lab=VSS}
C {lab_pin.sym} 1020 1340 0 0 {name=lCNAb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1340 0 0 {name=MCNB L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1340 0 0 {name=lCNBg lab=TRIP}
C {lab_pin.sym} 1220 1310 0 0 {name=lCNBt lab=s1}
C {lab_pin.sym} 1220 1370 0 0 {name=lCNBu lab=VSS}
C {lab_pin.sym} 1220 1340 0 0 {name=lCNBb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1100 0 0 {name=MQPA L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1100 0 0 {name=lQPAg lab=s1}
C {lab_pin.sym} 1520 1070 0 0 {name=lQPAt lab=VDD}
C {lab_pin.sym} 1520 1130 0 0 {name=lQPAu lab=prb}
C {lab_pin.sym} 1520 1100 0 0 {name=lQPAb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1100 0 0 {name=MQPB L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1100 0 0 {name=lQPBg lab=pn}
C {lab_pin.sym} 1720 1070 0 0 {name=lQPBt lab=VDD}
C {lab_pin.sym} 1720 1130 0 0 {name=lQPBu lab=prb}
C {lab_pin.sym} 1720 1100 0 0 {name=lQPBb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1220 0 0 {name=MQNA L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1220 0 0 {name=lQNAg lab=s1}
C {lab_pin.sym} 1520 1190 0 0 {name=lQNAt lab=prb}
C {lab_pin.sym} 1520 1250 0 0 {name=lQNAu lab=Q_x}
C {lab_pin.sym} 1520 1220 0 0 {name=lQNAb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1340 0 0 {name=MQNB L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1340 0 0 {name=lQNBg lab=pn}
C {lab_pin.sym} 1520 1310 0 0 {name=lQNBt lab=Q_x}
C {lab_pin.sym} 1520 1370 0 0 {name=lQNBu lab=VSS}
C {lab_pin.sym} 1520 1340 0 0 {name=lQNBb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1100 0 0 {name=MP16 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1100 0 0 {name=lp16g lab=prb}
C {lab_pin.sym} 2020 1070 0 0 {name=lp16s lab=VDD}
C {lab_pin.sym} 2020 1130 0 0 {name=lp16d lab=PREDICT}
C {lab_pin.sym} 2020 1100 0 0 {name=lp16b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1220 0 0 {name=MN16 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1220 0 0 {name=ln16g lab=prb}
C {lab_pin.sym} 2020 1190 0 0 {name=ln16d lab=PREDICT}
C {lab_pin.sym} 2020 1250 0 0 {name=ln16s lab=VSS}
C {lab_pin.sym} 2020 1220 0 0 {name=ln16b lab=VSS}
T {SAE is CLK low and the strobe, in two stages like PREDICT, so at the slow corner it fires with PREDICT rather than after it. A miss line sits at its miss level whether or not it is cut yet. The NAND pull-down is narrow on purpose: it holds SAE back by about 0.1 ns at the slow corner, where a matched line is slowest to clear VREF} 0 1600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1700 0 0 {name=MSPA L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1700 0 0 {name=lSPAg lab=s1}
C {lab_pin.sym} 120 1670 0 0 {name=lSPAt lab=VDD}
C {lab_pin.sym} 120 1730 0 0 {name=lSPAu lab=sen}
C {lab_pin.sym} 120 1700 0 0 {name=lSPAb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1700 0 0 {name=MSPB L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1700 0 0 {name=lSPBg lab=ckb}
C {lab_pin.sym} 320 1670 0 0 {name=lSPBt lab=VDD}
C {lab_pin.sym} 320 1730 0 0 {name=lSPBu lab=sen}
C {lab_pin.sym} 320 1700 0 0 {name=lSPBb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 1820 0 0 {name=MSNA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1820 0 0 {name=lSNAg lab=s1}
C {lab_pin.sym} 120 1790 0 0 {name=lSNAt lab=sen}
C {lab_pin.sym} 120 1850 0 0 {name=lSNAu lab=S_x}
C {lab_pin.sym} 120 1820 0 0 {name=lSNAb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 1940 0 0 {name=MSNB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1940 0 0 {name=lSNBg lab=ckb}
C {lab_pin.sym} 120 1910 0 0 {name=lSNBt lab=S_x}
C {lab_pin.sym} 120 1970 0 0 {name=lSNBu lab=VSS}
C {lab_pin.sym} 120 1940 0 0 {name=lSNBb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1700 0 0 {name=MP21 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1700 0 0 {name=lp21g lab=sen}
C {lab_pin.sym} 820 1670 0 0 {name=lp21s lab=VDD}
C {lab_pin.sym} 820 1730 0 0 {name=lp21d lab=SAE}
C {lab_pin.sym} 820 1700 0 0 {name=lp21b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1820 0 0 {name=MN21 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1820 0 0 {name=ln21g lab=sen}
C {lab_pin.sym} 820 1790 0 0 {name=ln21d lab=SAE}
C {lab_pin.sym} 820 1850 0 0 {name=ln21s lab=VSS}
C {lab_pin.sym} 820 1820 0 0 {name=ln21b lab=VSS}
