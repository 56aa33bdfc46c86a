v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -900 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -870 0 0 {name=p2 lab=INN}
C {ipin.sym} -600 -840 0 0 {name=p3 lab=SAE}
C {ipin.sym} -500 -840 0 0 {name=p7 lab=CUT}
C {ipin.sym} -500 -800 0 0 {name=p8 lab=CUTB}
C {opin.sym} -600 -800 0 0 {name=p4 lab=OUT}
C {iopin.sym} -600 -760 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -730 0 0 {name=p6 lab=VSS}
T {SAE buffer, sized down with the reset devices it drives: about 3.5 fF on the SAE pin} -660 -620 0 0 0.3 0.3 {}
T {M7 to M10 at minimum width: the low phase gives them over 2 ns to reset} -100 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -500 0 0 {name=M21
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -580 -530 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -620 -500 0 0 {name=l8 sig_type=std_logic lab=SAE}
C {lab_pin.sym} -580 -470 0 1 {name=l9 sig_type=std_logic lab=SAE_B}
C {lab_pin.sym} -580 -500 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -600 -350 0 0 {name=M22
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -580 -380 0 1 {name=l11 sig_type=std_logic lab=SAE_B}
C {lab_pin.sym} -620 -350 0 0 {name=l12 sig_type=std_logic lab=SAE}
C {lab_pin.sym} -580 -320 0 1 {name=l13 sig_type=std_logic lab=sae_n}
C {lab_pin.sym} -580 -350 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 -500 0 0 {name=M23
L=0.15
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -380 -530 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 -500 0 0 {name=l16 sig_type=std_logic lab=SAE_B}
C {lab_pin.sym} -380 -470 0 1 {name=l17 sig_type=std_logic lab=SAE_LOCAL}
C {lab_pin.sym} -380 -500 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 -350 0 0 {name=M24
L=0.15
W=1.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -380 -380 0 1 {name=l19 sig_type=std_logic lab=SAE_LOCAL}
C {lab_pin.sym} -420 -350 0 0 {name=l20 sig_type=std_logic lab=SAE_B}
C {lab_pin.sym} -380 -320 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 -350 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=M7
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -730 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -700 0 0 {name=l24 sig_type=std_logic lab=SAE_LOCAL}
C {lab_pin.sym} 20 -670 0 1 {name=l25 sig_type=std_logic lab=DP}
C {lab_pin.sym} 20 -700 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=M9
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -730 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -700 0 0 {name=l28 sig_type=std_logic lab=SAE_LOCAL}
C {lab_pin.sym} 220 -670 0 1 {name=l29 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 220 -700 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=M5
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -730 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -700 0 0 {name=l32 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 420 -670 0 1 {name=l33 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 420 -700 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=M6
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -730 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -700 0 0 {name=l36 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 620 -670 0 1 {name=l37 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 620 -700 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=M10
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -730 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -700 0 0 {name=l40 sig_type=std_logic lab=SAE_LOCAL}
C {lab_pin.sym} 820 -670 0 1 {name=l41 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 820 -700 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=M8
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -730 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -700 0 0 {name=l44 sig_type=std_logic lab=SAE_LOCAL}
C {lab_pin.sym} 1020 -670 0 1 {name=l45 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1020 -700 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {0.51 um2 each, latch share of the offset} 700 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -450 0 0 {name=M3
L=0.15
W=3.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -480 0 1 {name=l47 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 380 -450 0 0 {name=l48 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 420 -420 0 1 {name=l49 sig_type=std_logic lab=DP}
C {lab_pin.sym} 420 -450 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -450 0 0 {name=M4
L=0.15
W=3.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -480 0 1 {name=l51 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 580 -450 0 0 {name=l52 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 620 -420 0 1 {name=l53 sig_type=std_logic lab=DN}
C {lab_pin.sym} 620 -450 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {ABBA row M1A M2A M2B M1B, 1.0 um2 per finger, 2.0 um2 per side for offset} 100 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M1A
L=0.45
W=2.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 1 {name=l55 sig_type=std_logic lab=DP}
C {lab_pin.sym} 180 -200 0 0 {name=l56 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 -170 0 1 {name=l57 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 -200 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=M2A
L=0.45
W=2.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 1 {name=l59 sig_type=std_logic lab=DN}
C {lab_pin.sym} 380 -200 0 0 {name=l60 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 -170 0 1 {name=l61 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 -200 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=M2B
L=0.45
W=2.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 1 {name=l63 sig_type=std_logic lab=DN}
C {lab_pin.sym} 580 -200 0 0 {name=l64 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 -170 0 1 {name=l65 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 -200 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=M1B
L=0.45
W=2.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 -230 0 1 {name=l67 sig_type=std_logic lab=DP}
C {lab_pin.sym} 780 -200 0 0 {name=l68 sig_type=std_logic lab=INP}
C {lab_pin.sym} 820 -170 0 1 {name=l69 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 -200 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M0
L=0.15
W=3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -30 0 1 {name=l71 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 480 0 0 0 {name=l72 sig_type=std_logic lab=SAE_LOCAL}
C {lab_pin.sym} 520 30 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {Kickback compensation. The channel that forms when SAE rises takes from each input} -100 140 0 0 0.3 0.3 {}
T {about the charge that the input pair draws, and it adds no gate load to ML in reset.} -100 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M25
L=0.45
W=2.1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l75 sig_type=std_logic lab=INP}
C {lab_pin.sym} -20 0 0 0 {name=l76 sig_type=std_logic lab=SAE_LOCAL}
C {lab_pin.sym} 20 30 0 1 {name=l77 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 0 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M26
L=0.45
W=2.1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l79 sig_type=std_logic lab=INN}
C {lab_pin.sym} 980 0 0 0 {name=l80 sig_type=std_logic lab=SAE_LOCAL}
C {lab_pin.sym} 1020 30 0 1 {name=l81 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1020 0 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -700 0 0 {name=M11
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -730 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -700 0 0 {name=l84 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1420 -670 0 1 {name=l85 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1420 -700 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 0 {name=M12
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -730 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -700 0 0 {name=l88 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1620 -670 0 1 {name=l89 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1620 -700 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -500 0 0 {name=M13
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -530 0 1 {name=l91 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1480 -500 0 0 {name=l92 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1520 -470 0 1 {name=l93 sig_type=std_logic lab=SETB_LOW}
C {lab_pin.sym} 1520 -500 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -350 0 0 {name=M14
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -380 0 1 {name=l95 sig_type=std_logic lab=SETB_LOW}
C {lab_pin.sym} 1480 -350 0 0 {name=l96 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1520 -320 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -350 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -700 0 0 {name=M15
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1920 -730 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 -700 0 0 {name=l100 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 1920 -670 0 1 {name=l101 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1920 -700 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -700 0 0 {name=M16
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -730 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 -700 0 0 {name=l104 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2120 -670 0 1 {name=l105 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2120 -700 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -500 0 0 {name=M17
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -530 0 1 {name=l107 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1980 -500 0 0 {name=l108 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2020 -470 0 1 {name=l109 sig_type=std_logic lab=RESETB_LOW}
C {lab_pin.sym} 2020 -500 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -350 0 0 {name=M18
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -380 0 1 {name=l111 sig_type=std_logic lab=RESETB_LOW}
C {lab_pin.sym} 1980 -350 0 0 {name=l112 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 2020 -320 0 1 {name=l113 sig_type=std_logic lab=qb_n}
C {lab_pin.sym} 2020 -350 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {12 fF load} 2340 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -700 0 0 {name=M19
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -730 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -700 0 0 {name=l116 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2420 -670 0 1 {name=l117 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2420 -700 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -500 0 0 {name=M20
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -530 0 1 {name=l119 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2380 -500 0 0 {name=l120 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2420 -470 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -500 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {SAE held off while the line is cut: the line stays below its trip point, so the latch would only confirm the miss} -660 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -200 0 0 {name=M27
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -580 -230 0 1 {name=l901 sig_type=std_logic lab=sae_n}
C {lab_pin.sym} -620 -200 0 0 {name=l902 sig_type=std_logic lab=CUTB}
C {lab_pin.sym} -580 -170 0 1 {name=l903 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -200 0 1 {name=l904 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 -200 0 0 {name=M28
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -380 -230 0 1 {name=l905 sig_type=std_logic lab=SAE_B}
C {lab_pin.sym} -420 -200 0 0 {name=l906 sig_type=std_logic lab=CUTB}
C {lab_pin.sym} -380 -170 0 1 {name=l907 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 -200 0 1 {name=l908 sig_type=std_logic lab=VDD}
T {a cut line is written as a miss at SAE} 1800 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=M29
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -130 0 1 {name=l909 sig_type=std_logic lab=FORCEB}
C {lab_pin.sym} 1780 -100 0 0 {name=l910 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1820 -70 0 1 {name=l911 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -100 0 1 {name=l912 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=M30
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -130 0 1 {name=l913 sig_type=std_logic lab=FORCEB}
C {lab_pin.sym} 1980 -100 0 0 {name=l914 sig_type=std_logic lab=CUT}
C {lab_pin.sym} 2020 -70 0 1 {name=l915 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -100 0 1 {name=l916 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 50 0 0 {name=M31
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 20 0 1 {name=l917 sig_type=std_logic lab=FORCEB}
C {lab_pin.sym} 1780 50 0 0 {name=l918 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1820 80 0 1 {name=l919 sig_type=std_logic lab=frc_n}
C {lab_pin.sym} 1820 50 0 1 {name=l920 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 50 0 0 {name=M32
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 20 0 1 {name=l921 sig_type=std_logic lab=frc_n}
C {lab_pin.sym} 1980 50 0 0 {name=l922 sig_type=std_logic lab=CUT}
C {lab_pin.sym} 2020 80 0 1 {name=l923 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 50 0 1 {name=l924 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -350 0 0 {name=M33
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 -380 0 1 {name=l925 sig_type=std_logic lab=qb_n}
C {lab_pin.sym} 2180 -350 0 0 {name=l926 sig_type=std_logic lab=FORCEB}
C {lab_pin.sym} 2220 -320 0 1 {name=l927 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -350 0 1 {name=l928 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 0 0 {name=M34
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 -130 0 1 {name=l929 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2180 -100 0 0 {name=l930 sig_type=std_logic lab=FORCEB}
C {lab_pin.sym} 2220 -70 0 1 {name=l931 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -100 0 1 {name=l932 sig_type=std_logic lab=VDD}
