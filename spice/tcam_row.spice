* Wire estimates. A 16T cell under logic rules is taken as 5.0 um wide and
* 3.6 um tall. Metal is taken at 0.2 fF/um and 0.9 ohm/um (met1, minimum
* width, with neighbours). ML runs 80 um over the cells and WL 80 um, each
* lumped as half its capacitance at each end with its resistance between,
* and columns 8 to 15 hang on the far end. The slice's own wiring comes
* from its extraction. Slices stand in two stacks of 9.93 um pitch, one at
* each end of the array, so each line also has up to 13 um of fan-out to
* its slice, taken at the longest for every line. Every row is drawn with
* its slice beside column 0, so column 15 is the weakest. The rows served
* from the other end are its mirror image.

.subckt tcam_row WL ML
+ BLX0 BLX1 BLX2 BLX3 BLX4 BLX5 BLX6 BLX7 BLX8 BLX9 BLX10 BLX11 BLX12 BLX13 BLX14 BLX15 
+ BLXB0 BLXB1 BLXB2 BLXB3 BLXB4 BLXB5 BLXB6 BLXB7 BLXB8 BLXB9 BLXB10 BLXB11 BLXB12 BLXB13 BLXB14 BLXB15 
+ BLY0 BLY1 BLY2 BLY3 BLY4 BLY5 BLY6 BLY7 BLY8 BLY9 BLY10 BLY11 BLY12 BLY13 BLY14 BLY15 
+ BLYB0 BLYB1 BLYB2 BLYB3 BLYB4 BLYB5 BLYB6 BLYB7 BLYB8 BLYB9 BLYB10 BLYB11 BLYB12 BLYB13 BLYB14 BLYB15 
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 
+ VDD VSS

* MATCH LINE WIRE
cmlnear ML VSS 10.6f
rml ML mlfar 72
cmlfar mlfar VSS 8f

* WORD LINE WIRE
cwlnear WL VSS 8f
rwl WL wlfar 72
cwlfar wlfar VSS 8f

* CELLS
xcell0 WL BLX0 BLXB0 BLY0 BLYB0 SL0 SLB0 ML VDD VSS tcam_cell
xcell1 WL BLX1 BLXB1 BLY1 BLYB1 SL1 SLB1 ML VDD VSS tcam_cell
xcell2 WL BLX2 BLXB2 BLY2 BLYB2 SL2 SLB2 ML VDD VSS tcam_cell
xcell3 WL BLX3 BLXB3 BLY3 BLYB3 SL3 SLB3 ML VDD VSS tcam_cell
xcell4 WL BLX4 BLXB4 BLY4 BLYB4 SL4 SLB4 ML VDD VSS tcam_cell
xcell5 WL BLX5 BLXB5 BLY5 BLYB5 SL5 SLB5 ML VDD VSS tcam_cell
xcell6 WL BLX6 BLXB6 BLY6 BLYB6 SL6 SLB6 ML VDD VSS tcam_cell
xcell7 WL BLX7 BLXB7 BLY7 BLYB7 SL7 SLB7 ML VDD VSS tcam_cell
xcell8 wlfar BLX8 BLXB8 BLY8 BLYB8 SL8 SLB8 mlfar VDD VSS tcam_cell
xcell9 wlfar BLX9 BLXB9 BLY9 BLYB9 SL9 SLB9 mlfar VDD VSS tcam_cell
xcell10 wlfar BLX10 BLXB10 BLY10 BLYB10 SL10 SLB10 mlfar VDD VSS tcam_cell
xcell11 wlfar BLX11 BLXB11 BLY11 BLYB11 SL11 SLB11 mlfar VDD VSS tcam_cell
xcell12 wlfar BLX12 BLXB12 BLY12 BLYB12 SL12 SLB12 mlfar VDD VSS tcam_cell
xcell13 wlfar BLX13 BLXB13 BLY13 BLYB13 SL13 SLB13 mlfar VDD VSS tcam_cell
xcell14 wlfar BLX14 BLXB14 BLY14 BLYB14 SL14 SLB14 mlfar VDD VSS tcam_cell
xcell15 wlfar BLX15 BLXB15 BLY15 BLYB15 SL15 SLB15 mlfar VDD VSS tcam_cell
.ends tcam_row
