* Control nets (RST, PRE, PREDICT, SAE, VBP) run past 17 slices of 3.6 um,
* about 61 um, taken as 12 fF each at 0.2 fF/um and lumped.

.subckt tcam16x16 CLK
+ KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15 
+ VREF
+ WL_SEL0 WL_SEL1 WL_SEL2 WL_SEL3 WL_SEL4 WL_SEL5 WL_SEL6 WL_SEL7 WL_SEL8 WL_SEL9 WL_SEL10 WL_SEL11 WL_SEL12 WL_SEL13 WL_SEL14 WL_SEL15 
+ WDX0 WDX1 WDX2 WDX3 WDX4 WDX5 WDX6 WDX7 WDX8 WDX9 WDX10 WDX11 WDX12 WDX13 WDX14 WDX15 
+ WDY0 WDY1 WDY2 WDY3 WDY4 WDY5 WDY6 WDY7 WDY8 WDY9 WDY10 WDY11 WDY12 WDY13 WDY14 WDY15 
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 
+ VDD VDDT VSS

* SEARCH LINE DRIVERS
xsldrv0 KEY0 sl0 slb0 VDD VSS sl_drv
xsldrv1 KEY1 sl1 slb1 VDD VSS sl_drv
xsldrv2 KEY2 sl2 slb2 VDD VSS sl_drv
xsldrv3 KEY3 sl3 slb3 VDD VSS sl_drv
xsldrv4 KEY4 sl4 slb4 VDD VSS sl_drv
xsldrv5 KEY5 sl5 slb5 VDD VSS sl_drv
xsldrv6 KEY6 sl6 slb6 VDD VSS sl_drv
xsldrv7 KEY7 sl7 slb7 VDD VSS sl_drv
xsldrv8 KEY8 sl8 slb8 VDD VSS sl_drv
xsldrv9 KEY9 sl9 slb9 VDD VSS sl_drv
xsldrv10 KEY10 sl10 slb10 VDD VSS sl_drv
xsldrv11 KEY11 sl11 slb11 VDD VSS sl_drv
xsldrv12 KEY12 sl12 slb12 VDD VSS sl_drv
xsldrv13 KEY13 sl13 slb13 VDD VSS sl_drv
xsldrv14 KEY14 sl14 slb14 VDD VSS sl_drv
xsldrv15 KEY15 sl15 slb15 VDD VSS sl_drv

* BIT LINE DRIVERS
xblxdrv0 WDX0 blx0 blxb0 VDD VSS bl_drv
xblydrv0 WDY0 bly0 blyb0 VDD VSS bl_drv
xblxdrv1 WDX1 blx1 blxb1 VDD VSS bl_drv
xblydrv1 WDY1 bly1 blyb1 VDD VSS bl_drv
xblxdrv2 WDX2 blx2 blxb2 VDD VSS bl_drv
xblydrv2 WDY2 bly2 blyb2 VDD VSS bl_drv
xblxdrv3 WDX3 blx3 blxb3 VDD VSS bl_drv
xblydrv3 WDY3 bly3 blyb3 VDD VSS bl_drv
xblxdrv4 WDX4 blx4 blxb4 VDD VSS bl_drv
xblydrv4 WDY4 bly4 blyb4 VDD VSS bl_drv
xblxdrv5 WDX5 blx5 blxb5 VDD VSS bl_drv
xblydrv5 WDY5 bly5 blyb5 VDD VSS bl_drv
xblxdrv6 WDX6 blx6 blxb6 VDD VSS bl_drv
xblydrv6 WDY6 bly6 blyb6 VDD VSS bl_drv
xblxdrv7 WDX7 blx7 blxb7 VDD VSS bl_drv
xblydrv7 WDY7 bly7 blyb7 VDD VSS bl_drv
xblxdrv8 WDX8 blx8 blxb8 VDD VSS bl_drv
xblydrv8 WDY8 bly8 blyb8 VDD VSS bl_drv
xblxdrv9 WDX9 blx9 blxb9 VDD VSS bl_drv
xblydrv9 WDY9 bly9 blyb9 VDD VSS bl_drv
xblxdrv10 WDX10 blx10 blxb10 VDD VSS bl_drv
xblydrv10 WDY10 bly10 blyb10 VDD VSS bl_drv
xblxdrv11 WDX11 blx11 blxb11 VDD VSS bl_drv
xblydrv11 WDY11 bly11 blyb11 VDD VSS bl_drv
xblxdrv12 WDX12 blx12 blxb12 VDD VSS bl_drv
xblydrv12 WDY12 bly12 blyb12 VDD VSS bl_drv
xblxdrv13 WDX13 blx13 blxb13 VDD VSS bl_drv
xblydrv13 WDY13 bly13 blyb13 VDD VSS bl_drv
xblxdrv14 WDX14 blx14 blxb14 VDD VSS bl_drv
xblydrv14 WDY14 bly14 blyb14 VDD VSS bl_drv
xblxdrv15 WDX15 blx15 blxb15 VDD VSS bl_drv
xblydrv15 WDY15 bly15 blyb15 VDD VSS bl_drv

* WORD LINE DRIVERS
xwldrv0 WL_SEL0 wl0 VDD VSS wl_drv
xwldrv1 WL_SEL1 wl1 VDD VSS wl_drv
xwldrv2 WL_SEL2 wl2 VDD VSS wl_drv
xwldrv3 WL_SEL3 wl3 VDD VSS wl_drv
xwldrv4 WL_SEL4 wl4 VDD VSS wl_drv
xwldrv5 WL_SEL5 wl5 VDD VSS wl_drv
xwldrv6 WL_SEL6 wl6 VDD VSS wl_drv
xwldrv7 WL_SEL7 wl7 VDD VSS wl_drv
xwldrv8 WL_SEL8 wl8 VDD VSS wl_drv
xwldrv9 WL_SEL9 wl9 VDD VSS wl_drv
xwldrv10 WL_SEL10 wl10 VDD VSS wl_drv
xwldrv11 WL_SEL11 wl11 VDD VSS wl_drv
xwldrv12 WL_SEL12 wl12 VDD VSS wl_drv
xwldrv13 WL_SEL13 wl13 VDD VSS wl_drv
xwldrv14 WL_SEL14 wl14 VDD VSS wl_drv
xwldrv15 WL_SEL15 wl15 VDD VSS wl_drv

* ARRAY
xarray VDD VSS
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 
+ ml0 ml1 ml2 ml3 ml4 ml5 ml6 ml7 ml8 ml9 ml10 ml11 ml12 ml13 ml14 ml15 
+ blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13 blx14 blx15 
+ blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 
+ bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11 bly12 bly13 bly14 bly15 
+ blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 
+ tcam_array

* REPLICA
* The replica's sense amplifier stays in reset, so it loads the line as every
* other amplifier does during precharge and burns nothing at evaluation.
xreplica ml_rep VDD VSS replica_row
xslicerep ml_rep VREF vbp rst pre VSS VSS match_rep trip_rep VDD VSS ml_slice

* SLICES
xslice0 ml0 VREF vbp rst pre predict sae MATCH0 trip0 VDD VSS ml_slice
xslice1 ml1 VREF vbp rst pre predict sae MATCH1 trip1 VDD VSS ml_slice
xslice2 ml2 VREF vbp rst pre predict sae MATCH2 trip2 VDD VSS ml_slice
xslice3 ml3 VREF vbp rst pre predict sae MATCH3 trip3 VDD VSS ml_slice
xslice4 ml4 VREF vbp rst pre predict sae MATCH4 trip4 VDD VSS ml_slice
xslice5 ml5 VREF vbp rst pre predict sae MATCH5 trip5 VDD VSS ml_slice
xslice6 ml6 VREF vbp rst pre predict sae MATCH6 trip6 VDD VSS ml_slice
xslice7 ml7 VREF vbp rst pre predict sae MATCH7 trip7 VDD VSS ml_slice
xslice8 ml8 VREF vbp rst pre predict sae MATCH8 trip8 VDD VSS ml_slice
xslice9 ml9 VREF vbp rst pre predict sae MATCH9 trip9 VDD VSS ml_slice
xslice10 ml10 VREF vbp rst pre predict sae MATCH10 trip10 VDD VSS ml_slice
xslice11 ml11 VREF vbp rst pre predict sae MATCH11 trip11 VDD VSS ml_slice
xslice12 ml12 VREF vbp rst pre predict sae MATCH12 trip12 VDD VSS ml_slice
xslice13 ml13 VREF vbp rst pre predict sae MATCH13 trip13 VDD VSS ml_slice
xslice14 ml14 VREF vbp rst pre predict sae MATCH14 trip14 VDD VSS ml_slice
xslice15 ml15 VREF vbp rst pre predict sae MATCH15 trip15 VDD VSS ml_slice

* BIAS AND TIMING
xbias vbp VDD VSS ml_bias
xtiming CLK trip_rep rst pre predict sae VDDT VSS timing_gen

* VREF DECOUPLING
xcvref VREF VSS sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1

* CONTROL WIRES
* timing_gen and ml_bias stand beside the east stack of slices, so each net
* crosses the array to reach the west stack, about 90 um at 0.2 fF/um. The
* runs along each stack are part of the slices' extraction.
crst rst VSS 18f
cpre pre VSS 18f
cpredict predict VSS 18f
csae sae VSS 18f
cvbp vbp VSS 18f

* The replica slice ends the east stack beside timing_gen, so its TRIP runs
* about 15 um at 0.2 fF/um from the slice's east edge into timing_gen.
ctrip trip_rep VSS 3f
.ends tcam16x16
