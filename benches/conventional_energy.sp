daematchsense conventional energy bench: the energy bench's array and sense amplifiers with precharge-high controllers
.include $ROOT/spice/tcam_row.spice
.include $ROOT/spice/ml_ctrl_conv.spice
.include $ROOT/spice/sl_drv_conv.spice
.include $ROOT/spice/timing_conv.spice
.include $ROOT/build/stim/predict_stim.spice
.include $ROOT/build/stim/predict_ic.spice

* signoff brings in a listed cell only where the deck names it, and ml_sa
* comes inside ml_slice, so its leaf netlist is included here.
.include $ROOT/build/xschem/ml_sa.spice

* Lines M, W and F are rows 7, 8 and 15 of the macro with their own column
* and match line wires. Rows 0 to 6 hang on the near end of the search lines
* and rows 9 to 14 on the far end, so each absent row leaves its two compare
* gates on every search line pair.
.subckt absent_gates NEAR FAR VSS
xnear0 VSS NEAR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 mult=1 m=1
xnear1 VSS NEAR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 mult=1 m=1
xnear2 VSS NEAR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 mult=1 m=1
xnear3 VSS NEAR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 mult=1 m=1
xnear4 VSS NEAR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 mult=1 m=1
xnear5 VSS NEAR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 mult=1 m=1
xnear6 VSS NEAR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 mult=1 m=1
xfar0 VSS FAR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 mult=1 m=1
xfar1 VSS FAR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 mult=1 m=1
xfar2 VSS FAR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 mult=1 m=1
xfar3 VSS FAR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 mult=1 m=1
xfar4 VSS FAR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 mult=1 m=1
xfar5 VSS FAR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 mult=1 m=1
.ends absent_gates

* An idle slice's line is the energy bench's, with the bottom device of its
* stack on a search line of its own. That line follows EVAL through an
* sl_drv_conv on a supply that is not counted, so the line misses on one bit
* in every evaluation and is never pulled down while it is precharged.
.subckt idle_line_conv ML SL VDD VSS
cmlnear ML VSS 9f
rml ML mlfar 81
cmlfar mlfar VSS 9f
xtop mlfar VDD nstack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 mult=1 m=1
xbottom nstack SL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 mult=1 m=1
.ends idle_line_conv

* SEPARATE SUPPLIES
* vvdd and vvddt come with the stimulus. Lines M, W and F have their
* controller and sense amplifier on supplies of their own.
vvdd_sl vdd_sl 0 {vdd}
vvdd_idle vdd_idle 0 {vdd}
vvdd_ctrl7 vdd_ctrl7 0 {vdd}
vvdd_ctrl8 vdd_ctrl8 0 {vdd}
vvdd_ctrl15 vdd_ctrl15 0 {vdd}
vvdd_sa7 vdd_sa7 0 {vdd}
vvdd_sa8 vdd_sa8 0 {vdd}
vvdd_sa15 vdd_sa15 0 {vdd}

* VREF
vvref vref_src 0 {vdd/2}
rvref vref_src vref 2k
xcvref vref 0 sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1

* TIMING
xtiming clk preb eval sae vddt 0 timing_conv

* CONTROL WIRES
cpreb preb 0 12f
ceval eval 0 12f
csae sae 0 12f

* SEARCH LINE DRIVERS
xsldrv0 key0 eval sl0 slb0 vdd_sl 0 sl_drv_conv
xsldrv1 key1 eval sl1 slb1 vdd_sl 0 sl_drv_conv
xsldrv2 key2 eval sl2 slb2 vdd_sl 0 sl_drv_conv
xsldrv3 key3 eval sl3 slb3 vdd_sl 0 sl_drv_conv
xsldrv4 key4 eval sl4 slb4 vdd_sl 0 sl_drv_conv
xsldrv5 key5 eval sl5 slb5 vdd_sl 0 sl_drv_conv
xsldrv6 key6 eval sl6 slb6 vdd_sl 0 sl_drv_conv
xsldrv7 key7 eval sl7 slb7 vdd_sl 0 sl_drv_conv
xsldrv8 key8 eval sl8 slb8 vdd_sl 0 sl_drv_conv
xsldrv9 key9 eval sl9 slb9 vdd_sl 0 sl_drv_conv
xsldrv10 key10 eval sl10 slb10 vdd_sl 0 sl_drv_conv
xsldrv11 key11 eval sl11 slb11 vdd_sl 0 sl_drv_conv
xsldrv12 key12 eval sl12 slb12 vdd_sl 0 sl_drv_conv
xsldrv13 key13 eval sl13 slb13 vdd_sl 0 sl_drv_conv
xsldrv14 key14 eval sl14 slb14 vdd_sl 0 sl_drv_conv
xsldrv15 key15 eval sl15 slb15 vdd_sl 0 sl_drv_conv

* BIT LINE DRIVERS
xblxdrv0 wdx0 blx0 blxb0 vdd 0 bl_drv
xblydrv0 wdy0 bly0 blyb0 vdd 0 bl_drv
xblxdrv1 wdx1 blx1 blxb1 vdd 0 bl_drv
xblydrv1 wdy1 bly1 blyb1 vdd 0 bl_drv
xblxdrv2 wdx2 blx2 blxb2 vdd 0 bl_drv
xblydrv2 wdy2 bly2 blyb2 vdd 0 bl_drv
xblxdrv3 wdx3 blx3 blxb3 vdd 0 bl_drv
xblydrv3 wdy3 bly3 blyb3 vdd 0 bl_drv
xblxdrv4 wdx4 blx4 blxb4 vdd 0 bl_drv
xblydrv4 wdy4 bly4 blyb4 vdd 0 bl_drv
xblxdrv5 wdx5 blx5 blxb5 vdd 0 bl_drv
xblydrv5 wdy5 bly5 blyb5 vdd 0 bl_drv
xblxdrv6 wdx6 blx6 blxb6 vdd 0 bl_drv
xblydrv6 wdy6 bly6 blyb6 vdd 0 bl_drv
xblxdrv7 wdx7 blx7 blxb7 vdd 0 bl_drv
xblydrv7 wdy7 bly7 blyb7 vdd 0 bl_drv
xblxdrv8 wdx8 blx8 blxb8 vdd 0 bl_drv
xblydrv8 wdy8 bly8 blyb8 vdd 0 bl_drv
xblxdrv9 wdx9 blx9 blxb9 vdd 0 bl_drv
xblydrv9 wdy9 bly9 blyb9 vdd 0 bl_drv
xblxdrv10 wdx10 blx10 blxb10 vdd 0 bl_drv
xblydrv10 wdy10 bly10 blyb10 vdd 0 bl_drv
xblxdrv11 wdx11 blx11 blxb11 vdd 0 bl_drv
xblydrv11 wdy11 bly11 blyb11 vdd 0 bl_drv
xblxdrv12 wdx12 blx12 blxb12 vdd 0 bl_drv
xblydrv12 wdy12 bly12 blyb12 vdd 0 bl_drv
xblxdrv13 wdx13 blx13 blxb13 vdd 0 bl_drv
xblydrv13 wdy13 bly13 blyb13 vdd 0 bl_drv
xblxdrv14 wdx14 blx14 blxb14 vdd 0 bl_drv
xblydrv14 wdy14 bly14 blyb14 vdd 0 bl_drv
xblxdrv15 wdx15 blx15 blxb15 vdd 0 bl_drv
xblydrv15 wdy15 bly15 blyb15 vdd 0 bl_drv

* WORD LINE DRIVERS
xwldrv7 wl_sel7 wl7 vdd 0 wl_drv
xwldrv8 wl_sel8 wl8 vdd 0 wl_drv
xwldrv15 wl_sel15 wl15 vdd 0 wl_drv

* COLUMN WIRES
cblxnear0 blx0 0 6.3f
rblx0 blx0 blxfar0 57
cblxfar0 blxfar0 0 6.3f
cblxnear1 blx1 0 6.3f
rblx1 blx1 blxfar1 57
cblxfar1 blxfar1 0 6.3f
cblxnear2 blx2 0 6.3f
rblx2 blx2 blxfar2 57
cblxfar2 blxfar2 0 6.3f
cblxnear3 blx3 0 6.3f
rblx3 blx3 blxfar3 57
cblxfar3 blxfar3 0 6.3f
cblxnear4 blx4 0 6.3f
rblx4 blx4 blxfar4 57
cblxfar4 blxfar4 0 6.3f
cblxnear5 blx5 0 6.3f
rblx5 blx5 blxfar5 57
cblxfar5 blxfar5 0 6.3f
cblxnear6 blx6 0 6.3f
rblx6 blx6 blxfar6 57
cblxfar6 blxfar6 0 6.3f
cblxnear7 blx7 0 6.3f
rblx7 blx7 blxfar7 57
cblxfar7 blxfar7 0 6.3f
cblxnear8 blx8 0 6.3f
rblx8 blx8 blxfar8 57
cblxfar8 blxfar8 0 6.3f
cblxnear9 blx9 0 6.3f
rblx9 blx9 blxfar9 57
cblxfar9 blxfar9 0 6.3f
cblxnear10 blx10 0 6.3f
rblx10 blx10 blxfar10 57
cblxfar10 blxfar10 0 6.3f
cblxnear11 blx11 0 6.3f
rblx11 blx11 blxfar11 57
cblxfar11 blxfar11 0 6.3f
cblxnear12 blx12 0 6.3f
rblx12 blx12 blxfar12 57
cblxfar12 blxfar12 0 6.3f
cblxnear13 blx13 0 6.3f
rblx13 blx13 blxfar13 57
cblxfar13 blxfar13 0 6.3f
cblxnear14 blx14 0 6.3f
rblx14 blx14 blxfar14 57
cblxfar14 blxfar14 0 6.3f
cblxnear15 blx15 0 6.3f
rblx15 blx15 blxfar15 57
cblxfar15 blxfar15 0 6.3f
cblxbnear0 blxb0 0 6.3f
rblxb0 blxb0 blxbfar0 57
cblxbfar0 blxbfar0 0 6.3f
cblxbnear1 blxb1 0 6.3f
rblxb1 blxb1 blxbfar1 57
cblxbfar1 blxbfar1 0 6.3f
cblxbnear2 blxb2 0 6.3f
rblxb2 blxb2 blxbfar2 57
cblxbfar2 blxbfar2 0 6.3f
cblxbnear3 blxb3 0 6.3f
rblxb3 blxb3 blxbfar3 57
cblxbfar3 blxbfar3 0 6.3f
cblxbnear4 blxb4 0 6.3f
rblxb4 blxb4 blxbfar4 57
cblxbfar4 blxbfar4 0 6.3f
cblxbnear5 blxb5 0 6.3f
rblxb5 blxb5 blxbfar5 57
cblxbfar5 blxbfar5 0 6.3f
cblxbnear6 blxb6 0 6.3f
rblxb6 blxb6 blxbfar6 57
cblxbfar6 blxbfar6 0 6.3f
cblxbnear7 blxb7 0 6.3f
rblxb7 blxb7 blxbfar7 57
cblxbfar7 blxbfar7 0 6.3f
cblxbnear8 blxb8 0 6.3f
rblxb8 blxb8 blxbfar8 57
cblxbfar8 blxbfar8 0 6.3f
cblxbnear9 blxb9 0 6.3f
rblxb9 blxb9 blxbfar9 57
cblxbfar9 blxbfar9 0 6.3f
cblxbnear10 blxb10 0 6.3f
rblxb10 blxb10 blxbfar10 57
cblxbfar10 blxbfar10 0 6.3f
cblxbnear11 blxb11 0 6.3f
rblxb11 blxb11 blxbfar11 57
cblxbfar11 blxbfar11 0 6.3f
cblxbnear12 blxb12 0 6.3f
rblxb12 blxb12 blxbfar12 57
cblxbfar12 blxbfar12 0 6.3f
cblxbnear13 blxb13 0 6.3f
rblxb13 blxb13 blxbfar13 57
cblxbfar13 blxbfar13 0 6.3f
cblxbnear14 blxb14 0 6.3f
rblxb14 blxb14 blxbfar14 57
cblxbfar14 blxbfar14 0 6.3f
cblxbnear15 blxb15 0 6.3f
rblxb15 blxb15 blxbfar15 57
cblxbfar15 blxbfar15 0 6.3f
cblynear0 bly0 0 6.3f
rbly0 bly0 blyfar0 57
cblyfar0 blyfar0 0 6.3f
cblynear1 bly1 0 6.3f
rbly1 bly1 blyfar1 57
cblyfar1 blyfar1 0 6.3f
cblynear2 bly2 0 6.3f
rbly2 bly2 blyfar2 57
cblyfar2 blyfar2 0 6.3f
cblynear3 bly3 0 6.3f
rbly3 bly3 blyfar3 57
cblyfar3 blyfar3 0 6.3f
cblynear4 bly4 0 6.3f
rbly4 bly4 blyfar4 57
cblyfar4 blyfar4 0 6.3f
cblynear5 bly5 0 6.3f
rbly5 bly5 blyfar5 57
cblyfar5 blyfar5 0 6.3f
cblynear6 bly6 0 6.3f
rbly6 bly6 blyfar6 57
cblyfar6 blyfar6 0 6.3f
cblynear7 bly7 0 6.3f
rbly7 bly7 blyfar7 57
cblyfar7 blyfar7 0 6.3f
cblynear8 bly8 0 6.3f
rbly8 bly8 blyfar8 57
cblyfar8 blyfar8 0 6.3f
cblynear9 bly9 0 6.3f
rbly9 bly9 blyfar9 57
cblyfar9 blyfar9 0 6.3f
cblynear10 bly10 0 6.3f
rbly10 bly10 blyfar10 57
cblyfar10 blyfar10 0 6.3f
cblynear11 bly11 0 6.3f
rbly11 bly11 blyfar11 57
cblyfar11 blyfar11 0 6.3f
cblynear12 bly12 0 6.3f
rbly12 bly12 blyfar12 57
cblyfar12 blyfar12 0 6.3f
cblynear13 bly13 0 6.3f
rbly13 bly13 blyfar13 57
cblyfar13 blyfar13 0 6.3f
cblynear14 bly14 0 6.3f
rbly14 bly14 blyfar14 57
cblyfar14 blyfar14 0 6.3f
cblynear15 bly15 0 6.3f
rbly15 bly15 blyfar15 57
cblyfar15 blyfar15 0 6.3f
cblybnear0 blyb0 0 6.3f
rblyb0 blyb0 blybfar0 57
cblybfar0 blybfar0 0 6.3f
cblybnear1 blyb1 0 6.3f
rblyb1 blyb1 blybfar1 57
cblybfar1 blybfar1 0 6.3f
cblybnear2 blyb2 0 6.3f
rblyb2 blyb2 blybfar2 57
cblybfar2 blybfar2 0 6.3f
cblybnear3 blyb3 0 6.3f
rblyb3 blyb3 blybfar3 57
cblybfar3 blybfar3 0 6.3f
cblybnear4 blyb4 0 6.3f
rblyb4 blyb4 blybfar4 57
cblybfar4 blybfar4 0 6.3f
cblybnear5 blyb5 0 6.3f
rblyb5 blyb5 blybfar5 57
cblybfar5 blybfar5 0 6.3f
cblybnear6 blyb6 0 6.3f
rblyb6 blyb6 blybfar6 57
cblybfar6 blybfar6 0 6.3f
cblybnear7 blyb7 0 6.3f
rblyb7 blyb7 blybfar7 57
cblybfar7 blybfar7 0 6.3f
cblybnear8 blyb8 0 6.3f
rblyb8 blyb8 blybfar8 57
cblybfar8 blybfar8 0 6.3f
cblybnear9 blyb9 0 6.3f
rblyb9 blyb9 blybfar9 57
cblybfar9 blybfar9 0 6.3f
cblybnear10 blyb10 0 6.3f
rblyb10 blyb10 blybfar10 57
cblybfar10 blybfar10 0 6.3f
cblybnear11 blyb11 0 6.3f
rblyb11 blyb11 blybfar11 57
cblybfar11 blybfar11 0 6.3f
cblybnear12 blyb12 0 6.3f
rblyb12 blyb12 blybfar12 57
cblybfar12 blybfar12 0 6.3f
cblybnear13 blyb13 0 6.3f
rblyb13 blyb13 blybfar13 57
cblybfar13 blybfar13 0 6.3f
cblybnear14 blyb14 0 6.3f
rblyb14 blyb14 blybfar14 57
cblybfar14 blybfar14 0 6.3f
cblybnear15 blyb15 0 6.3f
rblyb15 blyb15 blybfar15 57
cblybfar15 blybfar15 0 6.3f
cslnear0 sl0 0 6.3f
rsl0 sl0 slfar0 57
cslfar0 slfar0 0 6.3f
cslnear1 sl1 0 6.3f
rsl1 sl1 slfar1 57
cslfar1 slfar1 0 6.3f
cslnear2 sl2 0 6.3f
rsl2 sl2 slfar2 57
cslfar2 slfar2 0 6.3f
cslnear3 sl3 0 6.3f
rsl3 sl3 slfar3 57
cslfar3 slfar3 0 6.3f
cslnear4 sl4 0 6.3f
rsl4 sl4 slfar4 57
cslfar4 slfar4 0 6.3f
cslnear5 sl5 0 6.3f
rsl5 sl5 slfar5 57
cslfar5 slfar5 0 6.3f
cslnear6 sl6 0 6.3f
rsl6 sl6 slfar6 57
cslfar6 slfar6 0 6.3f
cslnear7 sl7 0 6.3f
rsl7 sl7 slfar7 57
cslfar7 slfar7 0 6.3f
cslnear8 sl8 0 6.3f
rsl8 sl8 slfar8 57
cslfar8 slfar8 0 6.3f
cslnear9 sl9 0 6.3f
rsl9 sl9 slfar9 57
cslfar9 slfar9 0 6.3f
cslnear10 sl10 0 6.3f
rsl10 sl10 slfar10 57
cslfar10 slfar10 0 6.3f
cslnear11 sl11 0 6.3f
rsl11 sl11 slfar11 57
cslfar11 slfar11 0 6.3f
cslnear12 sl12 0 6.3f
rsl12 sl12 slfar12 57
cslfar12 slfar12 0 6.3f
cslnear13 sl13 0 6.3f
rsl13 sl13 slfar13 57
cslfar13 slfar13 0 6.3f
cslnear14 sl14 0 6.3f
rsl14 sl14 slfar14 57
cslfar14 slfar14 0 6.3f
cslnear15 sl15 0 6.3f
rsl15 sl15 slfar15 57
cslfar15 slfar15 0 6.3f
cslbnear0 slb0 0 6.3f
rslb0 slb0 slbfar0 57
cslbfar0 slbfar0 0 6.3f
cslbnear1 slb1 0 6.3f
rslb1 slb1 slbfar1 57
cslbfar1 slbfar1 0 6.3f
cslbnear2 slb2 0 6.3f
rslb2 slb2 slbfar2 57
cslbfar2 slbfar2 0 6.3f
cslbnear3 slb3 0 6.3f
rslb3 slb3 slbfar3 57
cslbfar3 slbfar3 0 6.3f
cslbnear4 slb4 0 6.3f
rslb4 slb4 slbfar4 57
cslbfar4 slbfar4 0 6.3f
cslbnear5 slb5 0 6.3f
rslb5 slb5 slbfar5 57
cslbfar5 slbfar5 0 6.3f
cslbnear6 slb6 0 6.3f
rslb6 slb6 slbfar6 57
cslbfar6 slbfar6 0 6.3f
cslbnear7 slb7 0 6.3f
rslb7 slb7 slbfar7 57
cslbfar7 slbfar7 0 6.3f
cslbnear8 slb8 0 6.3f
rslb8 slb8 slbfar8 57
cslbfar8 slbfar8 0 6.3f
cslbnear9 slb9 0 6.3f
rslb9 slb9 slbfar9 57
cslbfar9 slbfar9 0 6.3f
cslbnear10 slb10 0 6.3f
rslb10 slb10 slbfar10 57
cslbfar10 slbfar10 0 6.3f
cslbnear11 slb11 0 6.3f
rslb11 slb11 slbfar11 57
cslbfar11 slbfar11 0 6.3f
cslbnear12 slb12 0 6.3f
rslb12 slb12 slbfar12 57
cslbfar12 slbfar12 0 6.3f
cslbnear13 slb13 0 6.3f
rslb13 slb13 slbfar13 57
cslbfar13 slbfar13 0 6.3f
cslbnear14 slb14 0 6.3f
rslb14 slb14 slbfar14 57
cslbfar14 slbfar14 0 6.3f
cslbnear15 slb15 0 6.3f
rslb15 slb15 slbfar15 57
cslbfar15 slbfar15 0 6.3f

* COMPARE GATES OF THE ABSENT ROWS
xslgates0 sl0 slfar0 0 absent_gates
xslbgates0 slb0 slbfar0 0 absent_gates
xslgates1 sl1 slfar1 0 absent_gates
xslbgates1 slb1 slbfar1 0 absent_gates
xslgates2 sl2 slfar2 0 absent_gates
xslbgates2 slb2 slbfar2 0 absent_gates
xslgates3 sl3 slfar3 0 absent_gates
xslbgates3 slb3 slbfar3 0 absent_gates
xslgates4 sl4 slfar4 0 absent_gates
xslbgates4 slb4 slbfar4 0 absent_gates
xslgates5 sl5 slfar5 0 absent_gates
xslbgates5 slb5 slbfar5 0 absent_gates
xslgates6 sl6 slfar6 0 absent_gates
xslbgates6 slb6 slbfar6 0 absent_gates
xslgates7 sl7 slfar7 0 absent_gates
xslbgates7 slb7 slbfar7 0 absent_gates
xslgates8 sl8 slfar8 0 absent_gates
xslbgates8 slb8 slbfar8 0 absent_gates
xslgates9 sl9 slfar9 0 absent_gates
xslbgates9 slb9 slbfar9 0 absent_gates
xslgates10 sl10 slfar10 0 absent_gates
xslbgates10 slb10 slbfar10 0 absent_gates
xslgates11 sl11 slfar11 0 absent_gates
xslbgates11 slb11 slbfar11 0 absent_gates
xslgates12 sl12 slfar12 0 absent_gates
xslbgates12 slb12 slbfar12 0 absent_gates
xslgates13 sl13 slfar13 0 absent_gates
xslbgates13 slb13 slbfar13 0 absent_gates
xslgates14 sl14 slfar14 0 absent_gates
xslbgates14 slb14 slbfar14 0 absent_gates
xslgates15 sl15 slfar15 0 absent_gates
xslbgates15 slb15 slbfar15 0 absent_gates

* ROWS
xrow7 wl7 ml7
+ blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13 blx14 blx15
+ blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11 blxb12 blxb13 blxb14 blxb15
+ bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11 bly12 bly13 bly14 bly15
+ blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ vdd 0 tcam_row
xrow8 wl8 ml8
+ blxfar0 blxfar1 blxfar2 blxfar3 blxfar4 blxfar5 blxfar6 blxfar7 blxfar8 blxfar9 blxfar10 blxfar11 blxfar12 blxfar13 blxfar14 blxfar15
+ blxbfar0 blxbfar1 blxbfar2 blxbfar3 blxbfar4 blxbfar5 blxbfar6 blxbfar7 blxbfar8 blxbfar9 blxbfar10 blxbfar11 blxbfar12 blxbfar13 blxbfar14 blxbfar15
+ blyfar0 blyfar1 blyfar2 blyfar3 blyfar4 blyfar5 blyfar6 blyfar7 blyfar8 blyfar9 blyfar10 blyfar11 blyfar12 blyfar13 blyfar14 blyfar15
+ blybfar0 blybfar1 blybfar2 blybfar3 blybfar4 blybfar5 blybfar6 blybfar7 blybfar8 blybfar9 blybfar10 blybfar11 blybfar12 blybfar13 blybfar14 blybfar15
+ slfar0 slfar1 slfar2 slfar3 slfar4 slfar5 slfar6 slfar7 slfar8 slfar9 slfar10 slfar11 slfar12 slfar13 slfar14 slfar15
+ slbfar0 slbfar1 slbfar2 slbfar3 slbfar4 slbfar5 slbfar6 slbfar7 slbfar8 slbfar9 slbfar10 slbfar11 slbfar12 slbfar13 slbfar14 slbfar15
+ vdd 0 tcam_row
xrow15 wl15 ml15
+ blxfar0 blxfar1 blxfar2 blxfar3 blxfar4 blxfar5 blxfar6 blxfar7 blxfar8 blxfar9 blxfar10 blxfar11 blxfar12 blxfar13 blxfar14 blxfar15
+ blxbfar0 blxbfar1 blxbfar2 blxbfar3 blxbfar4 blxbfar5 blxbfar6 blxbfar7 blxbfar8 blxbfar9 blxbfar10 blxbfar11 blxbfar12 blxbfar13 blxbfar14 blxbfar15
+ blyfar0 blyfar1 blyfar2 blyfar3 blyfar4 blyfar5 blyfar6 blyfar7 blyfar8 blyfar9 blyfar10 blyfar11 blyfar12 blyfar13 blyfar14 blyfar15
+ blybfar0 blybfar1 blybfar2 blybfar3 blybfar4 blybfar5 blybfar6 blybfar7 blybfar8 blybfar9 blybfar10 blybfar11 blybfar12 blybfar13 blybfar14 blybfar15
+ slfar0 slfar1 slfar2 slfar3 slfar4 slfar5 slfar6 slfar7 slfar8 slfar9 slfar10 slfar11 slfar12 slfar13 slfar14 slfar15
+ slbfar0 slbfar1 slbfar2 slbfar3 slbfar4 slbfar5 slbfar6 slbfar7 slbfar8 slbfar9 slbfar10 slbfar11 slbfar12 slbfar13 slbfar14 slbfar15
+ vdd 0 tcam_row

* SLICES, SPLIT
* CUT is tied low and CUTB high, so every sense amplifier fires.
xctrl7 ml7 preb vdd_ctrl7 ml_ctrl_conv
xsa7 ml7 vref sae 0 vdd_sa7 match7 vdd_sa7 0 ml_sa
xctrl8 ml8 preb vdd_ctrl8 ml_ctrl_conv
xsa8 ml8 vref sae 0 vdd_sa8 match8 vdd_sa8 0 ml_sa
xctrl15 ml15 preb vdd_ctrl15 ml_ctrl_conv
xsa15 ml15 vref sae 0 vdd_sa15 match15 vdd_sa15 0 ml_sa

* IDLE SLICES
xctrl0 ml0 preb vdd ml_ctrl_conv
xsa0 ml0 vref sae 0 vdd match0 vdd 0 ml_sa
xidle0 ml0 idle_sl vdd 0 idle_line_conv
xctrl1 ml1 preb vdd ml_ctrl_conv
xsa1 ml1 vref sae 0 vdd match1 vdd 0 ml_sa
xidle1 ml1 idle_sl vdd 0 idle_line_conv
xctrl2 ml2 preb vdd ml_ctrl_conv
xsa2 ml2 vref sae 0 vdd match2 vdd 0 ml_sa
xidle2 ml2 idle_sl vdd 0 idle_line_conv
xctrl3 ml3 preb vdd ml_ctrl_conv
xsa3 ml3 vref sae 0 vdd match3 vdd 0 ml_sa
xidle3 ml3 idle_sl vdd 0 idle_line_conv
xctrl4 ml4 preb vdd ml_ctrl_conv
xsa4 ml4 vref sae 0 vdd match4 vdd 0 ml_sa
xidle4 ml4 idle_sl vdd 0 idle_line_conv
xctrl5 ml5 preb vdd ml_ctrl_conv
xsa5 ml5 vref sae 0 vdd match5 vdd 0 ml_sa
xidle5 ml5 idle_sl vdd 0 idle_line_conv
xctrl6 ml6 preb vdd ml_ctrl_conv
xsa6 ml6 vref sae 0 vdd match6 vdd 0 ml_sa
xidle6 ml6 idle_sl vdd 0 idle_line_conv
xctrl9 ml9 preb vdd ml_ctrl_conv
xsa9 ml9 vref sae 0 vdd match9 vdd 0 ml_sa
xidle9 ml9 idle_sl vdd 0 idle_line_conv
xctrl10 ml10 preb vdd ml_ctrl_conv
xsa10 ml10 vref sae 0 vdd match10 vdd 0 ml_sa
xidle10 ml10 idle_sl vdd 0 idle_line_conv
xctrl11 ml11 preb vdd ml_ctrl_conv
xsa11 ml11 vref sae 0 vdd match11 vdd 0 ml_sa
xidle11 ml11 idle_sl vdd 0 idle_line_conv
xctrl12 ml12 preb vdd ml_ctrl_conv
xsa12 ml12 vref sae 0 vdd match12 vdd 0 ml_sa
xidle12 ml12 idle_sl vdd 0 idle_line_conv
xctrl13 ml13 preb vdd ml_ctrl_conv
xsa13 ml13 vref sae 0 vdd match13 vdd 0 ml_sa
xidle13 ml13 idle_sl vdd 0 idle_line_conv
xctrl14 ml14 preb vdd ml_ctrl_conv
xsa14 ml14 vref sae 0 vdd match14 vdd 0 ml_sa
xidle14 ml14 idle_sl vdd 0 idle_line_conv
xidledrv vdd_idle eval idle_sl idle_slb vdd_idle 0 sl_drv_conv

* ENCODER INPUT AS BUILT
* sky130_fd_sc_hd__dfxtp_1 D pin, 1.678 fF at tt, plus 10 fF of wire
cmatch0 match0 0 11.7f
cmatch1 match1 0 11.7f
cmatch2 match2 0 11.7f
cmatch3 match3 0 11.7f
cmatch4 match4 0 11.7f
cmatch5 match5 0 11.7f
cmatch6 match6 0 11.7f
cmatch7 match7 0 11.7f
cmatch8 match8 0 11.7f
cmatch9 match9 0 11.7f
cmatch10 match10 0 11.7f
cmatch11 match11 0 11.7f
cmatch12 match12 0 11.7f
cmatch13 match13 0 11.7f
cmatch14 match14 0 11.7f
cmatch15 match15 0 11.7f

.options klu

.control
set num_threads=1
save v(clk) v(sae) v(preb) v(vref) v(ml7) v(ml8) v(ml15)
save v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
save v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
save i(vvdd) i(vvddt) i(vvdd_sl)
save i(vvdd_ctrl7) i(vvdd_ctrl8) i(vvdd_ctrl15) i(vvdd_sa7) i(vvdd_sa8) i(vvdd_sa15)
run
rusage totaltime
let points = length(time)
echo "sim_points = $&points"
set wr_singlescale
set wr_vecnames
wrdata conventional.dat v(clk) v(sae) v(preb) v(vref) v(ml7) v(ml8) v(ml15) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) i(vvdd) i(vvddt) i(vvdd_sl) i(vvdd_ctrl7) i(vvdd_ctrl8) i(vvdd_ctrl15) i(vvdd_sa7) i(vvdd_sa8) i(vvdd_sa15)
.endc
.end
