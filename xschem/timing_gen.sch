v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=TRIP}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=MLREP}
C {opin.sym} -400 20 0 0 {name=p4 lab=RST}
C {opin.sym} -400 60 0 0 {name=p5 lab=PRE}
C {opin.sym} -400 100 0 0 {name=p6 lab=PREDICT}
C {opin.sym} -400 140 0 0 {name=p7 lab=SAE}
C {iopin.sym} -400 180 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 220 0 0 {name=p9 lab=VSS}
T {clock buffer} 0 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=lp1g lab=CLK}
C {lab_pin.sym} 120 -30 0 0 {name=lp1s lab=VDD}
C {lab_pin.sym} 120 30 0 0 {name=lp1d lab=ckb}
C {lab_pin.sym} 120 0 0 0 {name=lp1b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 120 0 0 {name=ln1g lab=CLK}
C {lab_pin.sym} 120 90 0 0 {name=ln1d lab=ckb}
C {lab_pin.sym} 120 150 0 0 {name=ln1s lab=VSS}
C {lab_pin.sym} 120 120 0 0 {name=ln1b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=lp2g lab=ckb}
C {lab_pin.sym} 320 -30 0 0 {name=lp2s lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=lp2d lab=ck}
C {lab_pin.sym} 320 0 0 0 {name=lp2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 120 0 0 {name=ln2g lab=ckb}
C {lab_pin.sym} 320 90 0 0 {name=ln2d lab=ck}
C {lab_pin.sym} 320 150 0 0 {name=ln2s lab=VSS}
C {lab_pin.sym} 320 120 0 0 {name=ln2b lab=VSS}
T {reset pulse, about 0.4 ns from the rising edge: long-channel chain} 600 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP3 L=0.6 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=lp3g lab=ck}
C {lab_pin.sym} 620 -30 0 0 {name=lp3s lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=lp3d lab=d1}
C {lab_pin.sym} 620 0 0 0 {name=lp3b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MN3 L=0.6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=ln3g lab=ck}
C {lab_pin.sym} 620 90 0 0 {name=ln3d lab=d1}
C {lab_pin.sym} 620 150 0 0 {name=ln3s lab=VSS}
C {lab_pin.sym} 620 120 0 0 {name=ln3b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP4 L=0.6 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=lp4g lab=d1}
C {lab_pin.sym} 820 -30 0 0 {name=lp4s lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=lp4d lab=d2}
C {lab_pin.sym} 820 0 0 0 {name=lp4b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=MN4 L=0.6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=ln4g lab=d1}
C {lab_pin.sym} 820 90 0 0 {name=ln4d lab=d2}
C {lab_pin.sym} 820 150 0 0 {name=ln4s lab=VSS}
C {lab_pin.sym} 820 120 0 0 {name=ln4b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP5 L=0.6 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=lp5g lab=d2}
C {lab_pin.sym} 1020 -30 0 0 {name=lp5s lab=VDD}
C {lab_pin.sym} 1020 30 0 0 {name=lp5d lab=d3}
C {lab_pin.sym} 1020 0 0 0 {name=lp5b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=MN5 L=0.6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 120 0 0 {name=ln5g lab=d2}
C {lab_pin.sym} 1020 90 0 0 {name=ln5d lab=d3}
C {lab_pin.sym} 1020 150 0 0 {name=ln5s lab=VSS}
C {lab_pin.sym} 1020 120 0 0 {name=ln5b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP6 L=0.6 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=lp6g lab=d3}
C {lab_pin.sym} 1220 -30 0 0 {name=lp6s lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=lp6d lab=d4}
C {lab_pin.sym} 1220 0 0 0 {name=lp6b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MN6 L=0.6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 120 0 0 {name=ln6g lab=d3}
C {lab_pin.sym} 1220 90 0 0 {name=ln6d lab=d4}
C {lab_pin.sym} 1220 150 0 0 {name=ln6s lab=VSS}
C {lab_pin.sym} 1220 120 0 0 {name=ln6b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP7 L=0.6 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=lp7g lab=d4}
C {lab_pin.sym} 1420 -30 0 0 {name=lp7s lab=VDD}
C {lab_pin.sym} 1420 30 0 0 {name=lp7d lab=ckdn}
C {lab_pin.sym} 1420 0 0 0 {name=lp7b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 120 0 0 {name=MN7 L=0.6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 120 0 0 {name=ln7g lab=d4}
C {lab_pin.sym} 1420 90 0 0 {name=ln7d lab=ckdn}
C {lab_pin.sym} 1420 150 0 0 {name=ln7s lab=VSS}
C {lab_pin.sym} 1420 120 0 0 {name=ln7b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MPPA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=lPPAg lab=ck}
C {lab_pin.sym} 1720 -30 0 0 {name=lPPAt lab=VDD}
C {lab_pin.sym} 1720 30 0 0 {name=lPPAu lab=pn}
C {lab_pin.sym} 1720 0 0 0 {name=lPPAb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MPPB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 0 0 0 {name=lPPBg lab=ckdn}
C {lab_pin.sym} 1920 -30 0 0 {name=lPPBt lab=VDD}
C {lab_pin.sym} 1920 30 0 0 {name=lPPBu lab=pn}
C {lab_pin.sym} 1920 0 0 0 {name=lPPBb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 120 0 0 {name=MPNA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 120 0 0 {name=lPNAg lab=ck}
C {lab_pin.sym} 1720 90 0 0 {name=lPNAt lab=pn}
C {lab_pin.sym} 1720 150 0 0 {name=lPNAu lab=P_x}
C {lab_pin.sym} 1720 120 0 0 {name=lPNAb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 240 0 0 {name=MPNB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 240 0 0 {name=lPNBg lab=ckdn}
C {lab_pin.sym} 1720 210 0 0 {name=lPNBt lab=P_x}
C {lab_pin.sym} 1720 270 0 0 {name=lPNBu lab=VSS}
C {lab_pin.sym} 1720 240 0 0 {name=lPNBb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MP8 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 0 0 0 {name=lp8g lab=pn}
C {lab_pin.sym} 2220 -30 0 0 {name=lp8s lab=VDD}
C {lab_pin.sym} 2220 30 0 0 {name=lp8d lab=RST}
C {lab_pin.sym} 2220 0 0 0 {name=lp8b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 120 0 0 {name=MN8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 120 0 0 {name=ln8g lab=pn}
C {lab_pin.sym} 2220 90 0 0 {name=ln8d lab=RST}
C {lab_pin.sym} 2220 150 0 0 {name=ln8s lab=VSS}
C {lab_pin.sym} 2220 120 0 0 {name=ln8b lab=VSS}
T {PRE falls with RST and rises two stages after it, so source and reset never overlap} 0 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MP9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 600 0 0 {name=lp9g lab=RST}
C {lab_pin.sym} 120 570 0 0 {name=lp9s lab=VDD}
C {lab_pin.sym} 120 630 0 0 {name=lp9d lab=r1}
C {lab_pin.sym} 120 600 0 0 {name=lp9b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 720 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 720 0 0 {name=ln9g lab=RST}
C {lab_pin.sym} 120 690 0 0 {name=ln9d lab=r1}
C {lab_pin.sym} 120 750 0 0 {name=ln9s lab=VSS}
C {lab_pin.sym} 120 720 0 0 {name=ln9b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MP10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=lp10g lab=r1}
C {lab_pin.sym} 320 570 0 0 {name=lp10s lab=VDD}
C {lab_pin.sym} 320 630 0 0 {name=lp10d lab=rstd}
C {lab_pin.sym} 320 600 0 0 {name=lp10b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 720 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 720 0 0 {name=ln10g lab=r1}
C {lab_pin.sym} 320 690 0 0 {name=ln10d lab=rstd}
C {lab_pin.sym} 320 750 0 0 {name=ln10s lab=VSS}
C {lab_pin.sym} 320 720 0 0 {name=ln10b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MRPA L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=lRPAg lab=RST}
C {lab_pin.sym} 620 570 0 0 {name=lRPAt lab=VDD}
C {lab_pin.sym} 620 630 0 0 {name=lRPAu lab=R_x}
C {lab_pin.sym} 620 600 0 0 {name=lRPAb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 720 0 0 {name=MRPB L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 720 0 0 {name=lRPBg lab=rstd}
C {lab_pin.sym} 620 690 0 0 {name=lRPBt lab=R_x}
C {lab_pin.sym} 620 750 0 0 {name=lRPBu lab=PRE}
C {lab_pin.sym} 620 720 0 0 {name=lRPBb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 840 0 0 {name=MRNA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 840 0 0 {name=lRNAg lab=RST}
C {lab_pin.sym} 620 810 0 0 {name=lRNAt lab=PRE}
C {lab_pin.sym} 620 870 0 0 {name=lRNAu lab=VSS}
C {lab_pin.sym} 620 840 0 0 {name=lRNAb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 840 0 0 {name=MRNB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 840 0 0 {name=lRNBg lab=rstd}
C {lab_pin.sym} 820 810 0 0 {name=lRNBt lab=PRE}
C {lab_pin.sym} 820 870 0 0 {name=lRNBu lab=VSS}
C {lab_pin.sym} 820 840 0 0 {name=lRNBb lab=VSS}
T {predict strobe: replica trip plus a delay that covers a late key at fast corners} 1100 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=MP11 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 600 0 0 {name=lp11g lab=TRIP}
C {lab_pin.sym} 1120 570 0 0 {name=lp11s lab=VDD}
C {lab_pin.sym} 1120 630 0 0 {name=lp11d lab=t1}
C {lab_pin.sym} 1120 600 0 0 {name=lp11b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 720 0 0 {name=MN11 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 720 0 0 {name=ln11g lab=TRIP}
C {lab_pin.sym} 1120 690 0 0 {name=ln11d lab=t1}
C {lab_pin.sym} 1120 750 0 0 {name=ln11s lab=VSS}
C {lab_pin.sym} 1120 720 0 0 {name=ln11b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MP12 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 600 0 0 {name=lp12g lab=t1}
C {lab_pin.sym} 1320 570 0 0 {name=lp12s lab=VDD}
C {lab_pin.sym} 1320 630 0 0 {name=lp12d lab=t2}
C {lab_pin.sym} 1320 600 0 0 {name=lp12b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 720 0 0 {name=MN12 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 720 0 0 {name=ln12g lab=t1}
C {lab_pin.sym} 1320 690 0 0 {name=ln12d lab=t2}
C {lab_pin.sym} 1320 750 0 0 {name=ln12s lab=VSS}
C {lab_pin.sym} 1320 720 0 0 {name=ln12b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MP13 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=lp13g lab=t2}
C {lab_pin.sym} 1520 570 0 0 {name=lp13s lab=VDD}
C {lab_pin.sym} 1520 630 0 0 {name=lp13d lab=t3}
C {lab_pin.sym} 1520 600 0 0 {name=lp13b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 720 0 0 {name=MN13 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 720 0 0 {name=ln13g lab=t2}
C {lab_pin.sym} 1520 690 0 0 {name=ln13d lab=t3}
C {lab_pin.sym} 1520 750 0 0 {name=ln13s lab=VSS}
C {lab_pin.sym} 1520 720 0 0 {name=ln13b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=MP14 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 600 0 0 {name=lp14g lab=t3}
C {lab_pin.sym} 1720 570 0 0 {name=lp14s lab=VDD}
C {lab_pin.sym} 1720 630 0 0 {name=lp14d lab=tripd}
C {lab_pin.sym} 1720 600 0 0 {name=lp14b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 720 0 0 {name=MN14 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 720 0 0 {name=ln14g lab=t3}
C {lab_pin.sym} 1720 690 0 0 {name=ln14d lab=tripd}
C {lab_pin.sym} 1720 750 0 0 {name=ln14s lab=VSS}
C {lab_pin.sym} 1720 720 0 0 {name=ln14b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MQPA L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=lQPAg lab=tripd}
C {lab_pin.sym} 2020 570 0 0 {name=lQPAt lab=VDD}
C {lab_pin.sym} 2020 630 0 0 {name=lQPAu lab=Q_x}
C {lab_pin.sym} 2020 600 0 0 {name=lQPAb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 720 0 0 {name=MQPB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 720 0 0 {name=lQPBg lab=RST}
C {lab_pin.sym} 2020 690 0 0 {name=lQPBt lab=Q_x}
C {lab_pin.sym} 2020 750 0 0 {name=lQPBu lab=pr}
C {lab_pin.sym} 2020 720 0 0 {name=lQPBb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 840 0 0 {name=MQNA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 840 0 0 {name=lQNAg lab=tripd}
C {lab_pin.sym} 2020 810 0 0 {name=lQNAt lab=pr}
C {lab_pin.sym} 2020 870 0 0 {name=lQNAu lab=VSS}
C {lab_pin.sym} 2020 840 0 0 {name=lQNAb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 840 0 0 {name=MQNB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 840 0 0 {name=lQNBg lab=RST}
C {lab_pin.sym} 2220 810 0 0 {name=lQNBt lab=pr}
C {lab_pin.sym} 2220 870 0 0 {name=lQNBu lab=VSS}
C {lab_pin.sym} 2220 840 0 0 {name=lQNBb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MP15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 600 0 0 {name=lp15g lab=pr}
C {lab_pin.sym} 2420 570 0 0 {name=lp15s lab=VDD}
C {lab_pin.sym} 2420 630 0 0 {name=lp15d lab=prb}
C {lab_pin.sym} 2420 600 0 0 {name=lp15b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 720 0 0 {name=MN15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 720 0 0 {name=ln15g lab=pr}
C {lab_pin.sym} 2420 690 0 0 {name=ln15d lab=prb}
C {lab_pin.sym} 2420 750 0 0 {name=ln15s lab=VSS}
C {lab_pin.sym} 2420 720 0 0 {name=ln15b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 600 0 0 {name=MP16 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 600 0 0 {name=lp16g lab=prb}
C {lab_pin.sym} 2620 570 0 0 {name=lp16s lab=VDD}
C {lab_pin.sym} 2620 630 0 0 {name=lp16d lab=PREDICT}
C {lab_pin.sym} 2620 600 0 0 {name=lp16b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 720 0 0 {name=MN16 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 720 0 0 {name=ln16g lab=prb}
C {lab_pin.sym} 2620 690 0 0 {name=ln16d lab=PREDICT}
C {lab_pin.sym} 2620 750 0 0 {name=ln16s lab=VSS}
C {lab_pin.sym} 2620 720 0 0 {name=ln16b lab=VSS}
T {DONE at about 0.65 VDD of the replica line: wide PMOS, long weak NMOS} 0 1100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1200 0 0 {name=MP17 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1200 0 0 {name=lp17g lab=MLREP}
C {lab_pin.sym} 120 1170 0 0 {name=lp17s lab=VDD}
C {lab_pin.sym} 120 1230 0 0 {name=lp17d lab=doneb}
C {lab_pin.sym} 120 1200 0 0 {name=lp17b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 1320 0 0 {name=MN17 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1320 0 0 {name=ln17g lab=MLREP}
C {lab_pin.sym} 120 1290 0 0 {name=ln17d lab=doneb}
C {lab_pin.sym} 120 1350 0 0 {name=ln17s lab=VSS}
C {lab_pin.sym} 120 1320 0 0 {name=ln17b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MP18 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1200 0 0 {name=lp18g lab=doneb}
C {lab_pin.sym} 320 1170 0 0 {name=lp18s lab=VDD}
C {lab_pin.sym} 320 1230 0 0 {name=lp18d lab=done}
C {lab_pin.sym} 320 1200 0 0 {name=lp18b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1320 0 0 {name=MN18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1320 0 0 {name=ln18g lab=doneb}
C {lab_pin.sym} 320 1290 0 0 {name=ln18d lab=done}
C {lab_pin.sym} 320 1350 0 0 {name=ln18s lab=VSS}
C {lab_pin.sym} 320 1320 0 0 {name=ln18b lab=VSS}
T {SAE is CLK low and DONE, tapered for 17 sense amplifiers and 160 fF} 600 1100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MSPA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1200 0 0 {name=lSPAg lab=ckb}
C {lab_pin.sym} 620 1170 0 0 {name=lSPAt lab=VDD}
C {lab_pin.sym} 620 1230 0 0 {name=lSPAu lab=sn}
C {lab_pin.sym} 620 1200 0 0 {name=lSPAb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MSPB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=lSPBg lab=done}
C {lab_pin.sym} 820 1170 0 0 {name=lSPBt lab=VDD}
C {lab_pin.sym} 820 1230 0 0 {name=lSPBu lab=sn}
C {lab_pin.sym} 820 1200 0 0 {name=lSPBb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1320 0 0 {name=MSNA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1320 0 0 {name=lSNAg lab=ckb}
C {lab_pin.sym} 620 1290 0 0 {name=lSNAt lab=sn}
C {lab_pin.sym} 620 1350 0 0 {name=lSNAu lab=S_x}
C {lab_pin.sym} 620 1320 0 0 {name=lSNAb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1440 0 0 {name=MSNB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1440 0 0 {name=lSNBg lab=done}
C {lab_pin.sym} 620 1410 0 0 {name=lSNBt lab=S_x}
C {lab_pin.sym} 620 1470 0 0 {name=lSNBu lab=VSS}
C {lab_pin.sym} 620 1440 0 0 {name=lSNBb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1200 0 0 {name=MP19 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1200 0 0 {name=lp19g lab=sn}
C {lab_pin.sym} 1120 1170 0 0 {name=lp19s lab=VDD}
C {lab_pin.sym} 1120 1230 0 0 {name=lp19d lab=s1}
C {lab_pin.sym} 1120 1200 0 0 {name=lp19b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1320 0 0 {name=MN19 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1320 0 0 {name=ln19g lab=sn}
C {lab_pin.sym} 1120 1290 0 0 {name=ln19d lab=s1}
C {lab_pin.sym} 1120 1350 0 0 {name=ln19s lab=VSS}
C {lab_pin.sym} 1120 1320 0 0 {name=ln19b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=MP20 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1200 0 0 {name=lp20g lab=s1}
C {lab_pin.sym} 1320 1170 0 0 {name=lp20s lab=VDD}
C {lab_pin.sym} 1320 1230 0 0 {name=lp20d lab=s2}
C {lab_pin.sym} 1320 1200 0 0 {name=lp20b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1320 0 0 {name=MN20 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1320 0 0 {name=ln20g lab=s1}
C {lab_pin.sym} 1320 1290 0 0 {name=ln20d lab=s2}
C {lab_pin.sym} 1320 1350 0 0 {name=ln20s lab=VSS}
C {lab_pin.sym} 1320 1320 0 0 {name=ln20b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=MP21 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1200 0 0 {name=lp21g lab=s2}
C {lab_pin.sym} 1520 1170 0 0 {name=lp21s lab=VDD}
C {lab_pin.sym} 1520 1230 0 0 {name=lp21d lab=SAE}
C {lab_pin.sym} 1520 1200 0 0 {name=lp21b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1320 0 0 {name=MN21 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1320 0 0 {name=ln21g lab=s2}
C {lab_pin.sym} 1520 1290 0 0 {name=ln21d lab=SAE}
C {lab_pin.sym} 1520 1350 0 0 {name=ln21s lab=VSS}
C {lab_pin.sym} 1520 1320 0 0 {name=ln21b lab=VSS}
