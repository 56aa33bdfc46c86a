.subckt ml_ctrl_conv ML PREB VDD
* W = 2 fills the heaviest line to 98% of VDD 0.6 ns after PREB falls at tt
xpre ML PREB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
.ends ml_ctrl_conv
