* Bit and search lines run 58 um over sixteen rows of 3.6 um, at 0.2 fF/um
* and 0.9 ohm/um, plus 5 um to their drivers. Each is lumped as half its
* capacitance at each end with its resistance between, and rows 8 to 15
* hang on the far end.
*
* The supplies come first in the port list: with 130 ports and VDD as the
* 129th, ngspice left the array's VDD unconnected and without a warning.

.subckt tcam_array VDD VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 
+ ML0 ML1 ML2 ML3 ML4 ML5 ML6 ML7 ML8 ML9 ML10 ML11 ML12 ML13 ML14 ML15 
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 

* COLUMN WIRES
cblxnear0 BLX0 VSS 6.3f
rblx0 BLX0 blxfar0 57
cblxfar0 blxfar0 VSS 6.3f
cblxnear1 BLX1 VSS 6.3f
rblx1 BLX1 blxfar1 57
cblxfar1 blxfar1 VSS 6.3f
cblxnear2 BLX2 VSS 6.3f
rblx2 BLX2 blxfar2 57
cblxfar2 blxfar2 VSS 6.3f
cblxnear3 BLX3 VSS 6.3f
rblx3 BLX3 blxfar3 57
cblxfar3 blxfar3 VSS 6.3f
cblxnear4 BLX4 VSS 6.3f
rblx4 BLX4 blxfar4 57
cblxfar4 blxfar4 VSS 6.3f
cblxnear5 BLX5 VSS 6.3f
rblx5 BLX5 blxfar5 57
cblxfar5 blxfar5 VSS 6.3f
cblxnear6 BLX6 VSS 6.3f
rblx6 BLX6 blxfar6 57
cblxfar6 blxfar6 VSS 6.3f
cblxnear7 BLX7 VSS 6.3f
rblx7 BLX7 blxfar7 57
cblxfar7 blxfar7 VSS 6.3f
cblxnear8 BLX8 VSS 6.3f
rblx8 BLX8 blxfar8 57
cblxfar8 blxfar8 VSS 6.3f
cblxnear9 BLX9 VSS 6.3f
rblx9 BLX9 blxfar9 57
cblxfar9 blxfar9 VSS 6.3f
cblxnear10 BLX10 VSS 6.3f
rblx10 BLX10 blxfar10 57
cblxfar10 blxfar10 VSS 6.3f
cblxnear11 BLX11 VSS 6.3f
rblx11 BLX11 blxfar11 57
cblxfar11 blxfar11 VSS 6.3f
cblxnear12 BLX12 VSS 6.3f
rblx12 BLX12 blxfar12 57
cblxfar12 blxfar12 VSS 6.3f
cblxnear13 BLX13 VSS 6.3f
rblx13 BLX13 blxfar13 57
cblxfar13 blxfar13 VSS 6.3f
cblxnear14 BLX14 VSS 6.3f
rblx14 BLX14 blxfar14 57
cblxfar14 blxfar14 VSS 6.3f
cblxnear15 BLX15 VSS 6.3f
rblx15 BLX15 blxfar15 57
cblxfar15 blxfar15 VSS 6.3f
cblxbnear0 BLXB0 VSS 6.3f
rblxb0 BLXB0 blxbfar0 57
cblxbfar0 blxbfar0 VSS 6.3f
cblxbnear1 BLXB1 VSS 6.3f
rblxb1 BLXB1 blxbfar1 57
cblxbfar1 blxbfar1 VSS 6.3f
cblxbnear2 BLXB2 VSS 6.3f
rblxb2 BLXB2 blxbfar2 57
cblxbfar2 blxbfar2 VSS 6.3f
cblxbnear3 BLXB3 VSS 6.3f
rblxb3 BLXB3 blxbfar3 57
cblxbfar3 blxbfar3 VSS 6.3f
cblxbnear4 BLXB4 VSS 6.3f
rblxb4 BLXB4 blxbfar4 57
cblxbfar4 blxbfar4 VSS 6.3f
cblxbnear5 BLXB5 VSS 6.3f
rblxb5 BLXB5 blxbfar5 57
cblxbfar5 blxbfar5 VSS 6.3f
cblxbnear6 BLXB6 VSS 6.3f
rblxb6 BLXB6 blxbfar6 57
cblxbfar6 blxbfar6 VSS 6.3f
cblxbnear7 BLXB7 VSS 6.3f
rblxb7 BLXB7 blxbfar7 57
cblxbfar7 blxbfar7 VSS 6.3f
cblxbnear8 BLXB8 VSS 6.3f
rblxb8 BLXB8 blxbfar8 57
cblxbfar8 blxbfar8 VSS 6.3f
cblxbnear9 BLXB9 VSS 6.3f
rblxb9 BLXB9 blxbfar9 57
cblxbfar9 blxbfar9 VSS 6.3f
cblxbnear10 BLXB10 VSS 6.3f
rblxb10 BLXB10 blxbfar10 57
cblxbfar10 blxbfar10 VSS 6.3f
cblxbnear11 BLXB11 VSS 6.3f
rblxb11 BLXB11 blxbfar11 57
cblxbfar11 blxbfar11 VSS 6.3f
cblxbnear12 BLXB12 VSS 6.3f
rblxb12 BLXB12 blxbfar12 57
cblxbfar12 blxbfar12 VSS 6.3f
cblxbnear13 BLXB13 VSS 6.3f
rblxb13 BLXB13 blxbfar13 57
cblxbfar13 blxbfar13 VSS 6.3f
cblxbnear14 BLXB14 VSS 6.3f
rblxb14 BLXB14 blxbfar14 57
cblxbfar14 blxbfar14 VSS 6.3f
cblxbnear15 BLXB15 VSS 6.3f
rblxb15 BLXB15 blxbfar15 57
cblxbfar15 blxbfar15 VSS 6.3f
cblynear0 BLY0 VSS 6.3f
rbly0 BLY0 blyfar0 57
cblyfar0 blyfar0 VSS 6.3f
cblynear1 BLY1 VSS 6.3f
rbly1 BLY1 blyfar1 57
cblyfar1 blyfar1 VSS 6.3f
cblynear2 BLY2 VSS 6.3f
rbly2 BLY2 blyfar2 57
cblyfar2 blyfar2 VSS 6.3f
cblynear3 BLY3 VSS 6.3f
rbly3 BLY3 blyfar3 57
cblyfar3 blyfar3 VSS 6.3f
cblynear4 BLY4 VSS 6.3f
rbly4 BLY4 blyfar4 57
cblyfar4 blyfar4 VSS 6.3f
cblynear5 BLY5 VSS 6.3f
rbly5 BLY5 blyfar5 57
cblyfar5 blyfar5 VSS 6.3f
cblynear6 BLY6 VSS 6.3f
rbly6 BLY6 blyfar6 57
cblyfar6 blyfar6 VSS 6.3f
cblynear7 BLY7 VSS 6.3f
rbly7 BLY7 blyfar7 57
cblyfar7 blyfar7 VSS 6.3f
cblynear8 BLY8 VSS 6.3f
rbly8 BLY8 blyfar8 57
cblyfar8 blyfar8 VSS 6.3f
cblynear9 BLY9 VSS 6.3f
rbly9 BLY9 blyfar9 57
cblyfar9 blyfar9 VSS 6.3f
cblynear10 BLY10 VSS 6.3f
rbly10 BLY10 blyfar10 57
cblyfar10 blyfar10 VSS 6.3f
cblynear11 BLY11 VSS 6.3f
rbly11 BLY11 blyfar11 57
cblyfar11 blyfar11 VSS 6.3f
cblynear12 BLY12 VSS 6.3f
rbly12 BLY12 blyfar12 57
cblyfar12 blyfar12 VSS 6.3f
cblynear13 BLY13 VSS 6.3f
rbly13 BLY13 blyfar13 57
cblyfar13 blyfar13 VSS 6.3f
cblynear14 BLY14 VSS 6.3f
rbly14 BLY14 blyfar14 57
cblyfar14 blyfar14 VSS 6.3f
cblynear15 BLY15 VSS 6.3f
rbly15 BLY15 blyfar15 57
cblyfar15 blyfar15 VSS 6.3f
cblybnear0 BLYB0 VSS 6.3f
rblyb0 BLYB0 blybfar0 57
cblybfar0 blybfar0 VSS 6.3f
cblybnear1 BLYB1 VSS 6.3f
rblyb1 BLYB1 blybfar1 57
cblybfar1 blybfar1 VSS 6.3f
cblybnear2 BLYB2 VSS 6.3f
rblyb2 BLYB2 blybfar2 57
cblybfar2 blybfar2 VSS 6.3f
cblybnear3 BLYB3 VSS 6.3f
rblyb3 BLYB3 blybfar3 57
cblybfar3 blybfar3 VSS 6.3f
cblybnear4 BLYB4 VSS 6.3f
rblyb4 BLYB4 blybfar4 57
cblybfar4 blybfar4 VSS 6.3f
cblybnear5 BLYB5 VSS 6.3f
rblyb5 BLYB5 blybfar5 57
cblybfar5 blybfar5 VSS 6.3f
cblybnear6 BLYB6 VSS 6.3f
rblyb6 BLYB6 blybfar6 57
cblybfar6 blybfar6 VSS 6.3f
cblybnear7 BLYB7 VSS 6.3f
rblyb7 BLYB7 blybfar7 57
cblybfar7 blybfar7 VSS 6.3f
cblybnear8 BLYB8 VSS 6.3f
rblyb8 BLYB8 blybfar8 57
cblybfar8 blybfar8 VSS 6.3f
cblybnear9 BLYB9 VSS 6.3f
rblyb9 BLYB9 blybfar9 57
cblybfar9 blybfar9 VSS 6.3f
cblybnear10 BLYB10 VSS 6.3f
rblyb10 BLYB10 blybfar10 57
cblybfar10 blybfar10 VSS 6.3f
cblybnear11 BLYB11 VSS 6.3f
rblyb11 BLYB11 blybfar11 57
cblybfar11 blybfar11 VSS 6.3f
cblybnear12 BLYB12 VSS 6.3f
rblyb12 BLYB12 blybfar12 57
cblybfar12 blybfar12 VSS 6.3f
cblybnear13 BLYB13 VSS 6.3f
rblyb13 BLYB13 blybfar13 57
cblybfar13 blybfar13 VSS 6.3f
cblybnear14 BLYB14 VSS 6.3f
rblyb14 BLYB14 blybfar14 57
cblybfar14 blybfar14 VSS 6.3f
cblybnear15 BLYB15 VSS 6.3f
rblyb15 BLYB15 blybfar15 57
cblybfar15 blybfar15 VSS 6.3f
cslnear0 SL0 VSS 6.3f
rsl0 SL0 slfar0 57
cslfar0 slfar0 VSS 6.3f
cslnear1 SL1 VSS 6.3f
rsl1 SL1 slfar1 57
cslfar1 slfar1 VSS 6.3f
cslnear2 SL2 VSS 6.3f
rsl2 SL2 slfar2 57
cslfar2 slfar2 VSS 6.3f
cslnear3 SL3 VSS 6.3f
rsl3 SL3 slfar3 57
cslfar3 slfar3 VSS 6.3f
cslnear4 SL4 VSS 6.3f
rsl4 SL4 slfar4 57
cslfar4 slfar4 VSS 6.3f
cslnear5 SL5 VSS 6.3f
rsl5 SL5 slfar5 57
cslfar5 slfar5 VSS 6.3f
cslnear6 SL6 VSS 6.3f
rsl6 SL6 slfar6 57
cslfar6 slfar6 VSS 6.3f
cslnear7 SL7 VSS 6.3f
rsl7 SL7 slfar7 57
cslfar7 slfar7 VSS 6.3f
cslnear8 SL8 VSS 6.3f
rsl8 SL8 slfar8 57
cslfar8 slfar8 VSS 6.3f
cslnear9 SL9 VSS 6.3f
rsl9 SL9 slfar9 57
cslfar9 slfar9 VSS 6.3f
cslnear10 SL10 VSS 6.3f
rsl10 SL10 slfar10 57
cslfar10 slfar10 VSS 6.3f
cslnear11 SL11 VSS 6.3f
rsl11 SL11 slfar11 57
cslfar11 slfar11 VSS 6.3f
cslnear12 SL12 VSS 6.3f
rsl12 SL12 slfar12 57
cslfar12 slfar12 VSS 6.3f
cslnear13 SL13 VSS 6.3f
rsl13 SL13 slfar13 57
cslfar13 slfar13 VSS 6.3f
cslnear14 SL14 VSS 6.3f
rsl14 SL14 slfar14 57
cslfar14 slfar14 VSS 6.3f
cslnear15 SL15 VSS 6.3f
rsl15 SL15 slfar15 57
cslfar15 slfar15 VSS 6.3f
cslbnear0 SLB0 VSS 6.3f
rslb0 SLB0 slbfar0 57
cslbfar0 slbfar0 VSS 6.3f
cslbnear1 SLB1 VSS 6.3f
rslb1 SLB1 slbfar1 57
cslbfar1 slbfar1 VSS 6.3f
cslbnear2 SLB2 VSS 6.3f
rslb2 SLB2 slbfar2 57
cslbfar2 slbfar2 VSS 6.3f
cslbnear3 SLB3 VSS 6.3f
rslb3 SLB3 slbfar3 57
cslbfar3 slbfar3 VSS 6.3f
cslbnear4 SLB4 VSS 6.3f
rslb4 SLB4 slbfar4 57
cslbfar4 slbfar4 VSS 6.3f
cslbnear5 SLB5 VSS 6.3f
rslb5 SLB5 slbfar5 57
cslbfar5 slbfar5 VSS 6.3f
cslbnear6 SLB6 VSS 6.3f
rslb6 SLB6 slbfar6 57
cslbfar6 slbfar6 VSS 6.3f
cslbnear7 SLB7 VSS 6.3f
rslb7 SLB7 slbfar7 57
cslbfar7 slbfar7 VSS 6.3f
cslbnear8 SLB8 VSS 6.3f
rslb8 SLB8 slbfar8 57
cslbfar8 slbfar8 VSS 6.3f
cslbnear9 SLB9 VSS 6.3f
rslb9 SLB9 slbfar9 57
cslbfar9 slbfar9 VSS 6.3f
cslbnear10 SLB10 VSS 6.3f
rslb10 SLB10 slbfar10 57
cslbfar10 slbfar10 VSS 6.3f
cslbnear11 SLB11 VSS 6.3f
rslb11 SLB11 slbfar11 57
cslbfar11 slbfar11 VSS 6.3f
cslbnear12 SLB12 VSS 6.3f
rslb12 SLB12 slbfar12 57
cslbfar12 slbfar12 VSS 6.3f
cslbnear13 SLB13 VSS 6.3f
rslb13 SLB13 slbfar13 57
cslbfar13 slbfar13 VSS 6.3f
cslbnear14 SLB14 VSS 6.3f
rslb14 SLB14 slbfar14 57
cslbfar14 slbfar14 VSS 6.3f
cslbnear15 SLB15 VSS 6.3f
rslb15 SLB15 slbfar15 57
cslbfar15 slbfar15 VSS 6.3f

* ROWS
xrow0 WL0 ML0
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 
+ VDD VSS tcam_row
xrow1 WL1 ML1
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 
+ VDD VSS tcam_row
xrow2 WL2 ML2
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 
+ VDD VSS tcam_row
xrow3 WL3 ML3
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 
+ VDD VSS tcam_row
xrow4 WL4 ML4
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 
+ VDD VSS tcam_row
xrow5 WL5 ML5
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 
+ VDD VSS tcam_row
xrow6 WL6 ML6
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 
+ VDD VSS tcam_row
xrow7 WL7 ML7
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 
+ VDD VSS tcam_row
xrow8 WL8 ML8
+ blxfar0 blxfar1 blxfar2 blxfar3 blxfar4 blxfar5 blxfar6 blxfar7 blxfar8 blxfar9 blxfar10 blxfar11 blxfar12 blxfar13 blxfar14 blxfar15 
+ blxbfar0 blxbfar1 blxbfar2 blxbfar3 blxbfar4 blxbfar5 blxbfar6 blxbfar7 blxbfar8 blxbfar9 blxbfar10 blxbfar11 blxbfar12 blxbfar13 blxbfar14 blxbfar15 
+ blyfar0 blyfar1 blyfar2 blyfar3 blyfar4 blyfar5 blyfar6 blyfar7 blyfar8 blyfar9 blyfar10 blyfar11 blyfar12 blyfar13 blyfar14 blyfar15 
+ blybfar0 blybfar1 blybfar2 blybfar3 blybfar4 blybfar5 blybfar6 blybfar7 blybfar8 blybfar9 blybfar10 blybfar11 blybfar12 blybfar13 blybfar14 blybfar15 
+ slfar0 slfar1 slfar2 slfar3 slfar4 slfar5 slfar6 slfar7 slfar8 slfar9 slfar10 slfar11 slfar12 slfar13 slfar14 slfar15 
+ slbfar0 slbfar1 slbfar2 slbfar3 slbfar4 slbfar5 slbfar6 slbfar7 slbfar8 slbfar9 slbfar10 slbfar11 slbfar12 slbfar13 slbfar14 slbfar15 
+ VDD VSS tcam_row
xrow9 WL9 ML9
+ blxfar0 blxfar1 blxfar2 blxfar3 blxfar4 blxfar5 blxfar6 blxfar7 blxfar8 blxfar9 blxfar10 blxfar11 blxfar12 blxfar13 blxfar14 blxfar15 
+ blxbfar0 blxbfar1 blxbfar2 blxbfar3 blxbfar4 blxbfar5 blxbfar6 blxbfar7 blxbfar8 blxbfar9 blxbfar10 blxbfar11 blxbfar12 blxbfar13 blxbfar14 blxbfar15 
+ blyfar0 blyfar1 blyfar2 blyfar3 blyfar4 blyfar5 blyfar6 blyfar7 blyfar8 blyfar9 blyfar10 blyfar11 blyfar12 blyfar13 blyfar14 blyfar15 
+ blybfar0 blybfar1 blybfar2 blybfar3 blybfar4 blybfar5 blybfar6 blybfar7 blybfar8 blybfar9 blybfar10 blybfar11 blybfar12 blybfar13 blybfar14 blybfar15 
+ slfar0 slfar1 slfar2 slfar3 slfar4 slfar5 slfar6 slfar7 slfar8 slfar9 slfar10 slfar11 slfar12 slfar13 slfar14 slfar15 
+ slbfar0 slbfar1 slbfar2 slbfar3 slbfar4 slbfar5 slbfar6 slbfar7 slbfar8 slbfar9 slbfar10 slbfar11 slbfar12 slbfar13 slbfar14 slbfar15 
+ VDD VSS tcam_row
xrow10 WL10 ML10
+ blxfar0 blxfar1 blxfar2 blxfar3 blxfar4 blxfar5 blxfar6 blxfar7 blxfar8 blxfar9 blxfar10 blxfar11 blxfar12 blxfar13 blxfar14 blxfar15 
+ blxbfar0 blxbfar1 blxbfar2 blxbfar3 blxbfar4 blxbfar5 blxbfar6 blxbfar7 blxbfar8 blxbfar9 blxbfar10 blxbfar11 blxbfar12 blxbfar13 blxbfar14 blxbfar15 
+ blyfar0 blyfar1 blyfar2 blyfar3 blyfar4 blyfar5 blyfar6 blyfar7 blyfar8 blyfar9 blyfar10 blyfar11 blyfar12 blyfar13 blyfar14 blyfar15 
+ blybfar0 blybfar1 blybfar2 blybfar3 blybfar4 blybfar5 blybfar6 blybfar7 blybfar8 blybfar9 blybfar10 blybfar11 blybfar12 blybfar13 blybfar14 blybfar15 
+ slfar0 slfar1 slfar2 slfar3 slfar4 slfar5 slfar6 slfar7 slfar8 slfar9 slfar10 slfar11 slfar12 slfar13 slfar14 slfar15 
+ slbfar0 slbfar1 slbfar2 slbfar3 slbfar4 slbfar5 slbfar6 slbfar7 slbfar8 slbfar9 slbfar10 slbfar11 slbfar12 slbfar13 slbfar14 slbfar15 
+ VDD VSS tcam_row
xrow11 WL11 ML11
+ blxfar0 blxfar1 blxfar2 blxfar3 blxfar4 blxfar5 blxfar6 blxfar7 blxfar8 blxfar9 blxfar10 blxfar11 blxfar12 blxfar13 blxfar14 blxfar15 
+ blxbfar0 blxbfar1 blxbfar2 blxbfar3 blxbfar4 blxbfar5 blxbfar6 blxbfar7 blxbfar8 blxbfar9 blxbfar10 blxbfar11 blxbfar12 blxbfar13 blxbfar14 blxbfar15 
+ blyfar0 blyfar1 blyfar2 blyfar3 blyfar4 blyfar5 blyfar6 blyfar7 blyfar8 blyfar9 blyfar10 blyfar11 blyfar12 blyfar13 blyfar14 blyfar15 
+ blybfar0 blybfar1 blybfar2 blybfar3 blybfar4 blybfar5 blybfar6 blybfar7 blybfar8 blybfar9 blybfar10 blybfar11 blybfar12 blybfar13 blybfar14 blybfar15 
+ slfar0 slfar1 slfar2 slfar3 slfar4 slfar5 slfar6 slfar7 slfar8 slfar9 slfar10 slfar11 slfar12 slfar13 slfar14 slfar15 
+ slbfar0 slbfar1 slbfar2 slbfar3 slbfar4 slbfar5 slbfar6 slbfar7 slbfar8 slbfar9 slbfar10 slbfar11 slbfar12 slbfar13 slbfar14 slbfar15 
+ VDD VSS tcam_row
xrow12 WL12 ML12
+ blxfar0 blxfar1 blxfar2 blxfar3 blxfar4 blxfar5 blxfar6 blxfar7 blxfar8 blxfar9 blxfar10 blxfar11 blxfar12 blxfar13 blxfar14 blxfar15 
+ blxbfar0 blxbfar1 blxbfar2 blxbfar3 blxbfar4 blxbfar5 blxbfar6 blxbfar7 blxbfar8 blxbfar9 blxbfar10 blxbfar11 blxbfar12 blxbfar13 blxbfar14 blxbfar15 
+ blyfar0 blyfar1 blyfar2 blyfar3 blyfar4 blyfar5 blyfar6 blyfar7 blyfar8 blyfar9 blyfar10 blyfar11 blyfar12 blyfar13 blyfar14 blyfar15 
+ blybfar0 blybfar1 blybfar2 blybfar3 blybfar4 blybfar5 blybfar6 blybfar7 blybfar8 blybfar9 blybfar10 blybfar11 blybfar12 blybfar13 blybfar14 blybfar15 
+ slfar0 slfar1 slfar2 slfar3 slfar4 slfar5 slfar6 slfar7 slfar8 slfar9 slfar10 slfar11 slfar12 slfar13 slfar14 slfar15 
+ slbfar0 slbfar1 slbfar2 slbfar3 slbfar4 slbfar5 slbfar6 slbfar7 slbfar8 slbfar9 slbfar10 slbfar11 slbfar12 slbfar13 slbfar14 slbfar15 
+ VDD VSS tcam_row
xrow13 WL13 ML13
+ blxfar0 blxfar1 blxfar2 blxfar3 blxfar4 blxfar5 blxfar6 blxfar7 blxfar8 blxfar9 blxfar10 blxfar11 blxfar12 blxfar13 blxfar14 blxfar15 
+ blxbfar0 blxbfar1 blxbfar2 blxbfar3 blxbfar4 blxbfar5 blxbfar6 blxbfar7 blxbfar8 blxbfar9 blxbfar10 blxbfar11 blxbfar12 blxbfar13 blxbfar14 blxbfar15 
+ blyfar0 blyfar1 blyfar2 blyfar3 blyfar4 blyfar5 blyfar6 blyfar7 blyfar8 blyfar9 blyfar10 blyfar11 blyfar12 blyfar13 blyfar14 blyfar15 
+ blybfar0 blybfar1 blybfar2 blybfar3 blybfar4 blybfar5 blybfar6 blybfar7 blybfar8 blybfar9 blybfar10 blybfar11 blybfar12 blybfar13 blybfar14 blybfar15 
+ slfar0 slfar1 slfar2 slfar3 slfar4 slfar5 slfar6 slfar7 slfar8 slfar9 slfar10 slfar11 slfar12 slfar13 slfar14 slfar15 
+ slbfar0 slbfar1 slbfar2 slbfar3 slbfar4 slbfar5 slbfar6 slbfar7 slbfar8 slbfar9 slbfar10 slbfar11 slbfar12 slbfar13 slbfar14 slbfar15 
+ VDD VSS tcam_row
xrow14 WL14 ML14
+ blxfar0 blxfar1 blxfar2 blxfar3 blxfar4 blxfar5 blxfar6 blxfar7 blxfar8 blxfar9 blxfar10 blxfar11 blxfar12 blxfar13 blxfar14 blxfar15 
+ blxbfar0 blxbfar1 blxbfar2 blxbfar3 blxbfar4 blxbfar5 blxbfar6 blxbfar7 blxbfar8 blxbfar9 blxbfar10 blxbfar11 blxbfar12 blxbfar13 blxbfar14 blxbfar15 
+ blyfar0 blyfar1 blyfar2 blyfar3 blyfar4 blyfar5 blyfar6 blyfar7 blyfar8 blyfar9 blyfar10 blyfar11 blyfar12 blyfar13 blyfar14 blyfar15 
+ blybfar0 blybfar1 blybfar2 blybfar3 blybfar4 blybfar5 blybfar6 blybfar7 blybfar8 blybfar9 blybfar10 blybfar11 blybfar12 blybfar13 blybfar14 blybfar15 
+ slfar0 slfar1 slfar2 slfar3 slfar4 slfar5 slfar6 slfar7 slfar8 slfar9 slfar10 slfar11 slfar12 slfar13 slfar14 slfar15 
+ slbfar0 slbfar1 slbfar2 slbfar3 slbfar4 slbfar5 slbfar6 slbfar7 slbfar8 slbfar9 slbfar10 slbfar11 slbfar12 slbfar13 slbfar14 slbfar15 
+ VDD VSS tcam_row
xrow15 WL15 ML15
+ blxfar0 blxfar1 blxfar2 blxfar3 blxfar4 blxfar5 blxfar6 blxfar7 blxfar8 blxfar9 blxfar10 blxfar11 blxfar12 blxfar13 blxfar14 blxfar15 
+ blxbfar0 blxbfar1 blxbfar2 blxbfar3 blxbfar4 blxbfar5 blxbfar6 blxbfar7 blxbfar8 blxbfar9 blxbfar10 blxbfar11 blxbfar12 blxbfar13 blxbfar14 blxbfar15 
+ blyfar0 blyfar1 blyfar2 blyfar3 blyfar4 blyfar5 blyfar6 blyfar7 blyfar8 blyfar9 blyfar10 blyfar11 blyfar12 blyfar13 blyfar14 blyfar15 
+ blybfar0 blybfar1 blybfar2 blybfar3 blybfar4 blybfar5 blybfar6 blybfar7 blybfar8 blybfar9 blybfar10 blybfar11 blybfar12 blybfar13 blybfar14 blybfar15 
+ slfar0 slfar1 slfar2 slfar3 slfar4 slfar5 slfar6 slfar7 slfar8 slfar9 slfar10 slfar11 slfar12 slfar13 slfar14 slfar15 
+ slbfar0 slbfar1 slbfar2 slbfar3 slbfar4 slbfar5 slbfar6 slbfar7 slbfar8 slbfar9 slbfar10 slbfar11 slbfar12 slbfar13 slbfar14 slbfar15 
+ VDD VSS tcam_row
.ends tcam_array
