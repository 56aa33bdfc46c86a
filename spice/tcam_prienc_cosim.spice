.subckt tcam_prienc_cosim CLK RST_N
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7
+ MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15
+ HIT ADDR0 ADDR1 ADDR2 ADDR3 VDD VSS

* VDD is not connected inside. The bridges take their levels from the vdd parameter,
* which follows the corner.

* INPUT LOAD
* D pin of sky130_fd_sc_hd__dfxtp_1 (1.678 fF in the kit's sky130_fd_sc_hd__tt_025C_1v80
* Liberty) plus 10 fF of wire.
cmatch0 MATCH0 VSS 11.7f
cmatch1 MATCH1 VSS 11.7f
cmatch2 MATCH2 VSS 11.7f
cmatch3 MATCH3 VSS 11.7f
cmatch4 MATCH4 VSS 11.7f
cmatch5 MATCH5 VSS 11.7f
cmatch6 MATCH6 VSS 11.7f
cmatch7 MATCH7 VSS 11.7f
cmatch8 MATCH8 VSS 11.7f
cmatch9 MATCH9 VSS 11.7f
cmatch10 MATCH10 VSS 11.7f
cmatch11 MATCH11 VSS 11.7f
cmatch12 MATCH12 VSS 11.7f
cmatch13 MATCH13 VSS 11.7f
cmatch14 MATCH14 VSS 11.7f
cmatch15 MATCH15 VSS 11.7f

* INPUT BRIDGES
* Icarus hands d_cosim the module's ports in declaration order and each vector MSB first,
* so the inputs run clk, rst_n, match[15] down to match[0] and the outputs hit, addr[3]
* down to addr[0]. Both limits sit at vdd/2 so that no input is ever unknown, because
* Verilog takes 0 to x on clk as a rising edge.
ainput [%vd(CLK VSS) %vd(RST_N VSS)
+ %vd(MATCH15 VSS) %vd(MATCH14 VSS) %vd(MATCH13 VSS) %vd(MATCH12 VSS)
+ %vd(MATCH11 VSS) %vd(MATCH10 VSS) %vd(MATCH9 VSS) %vd(MATCH8 VSS)
+ %vd(MATCH7 VSS) %vd(MATCH6 VSS) %vd(MATCH5 VSS) %vd(MATCH4 VSS)
+ %vd(MATCH3 VSS) %vd(MATCH2 VSS) %vd(MATCH1 VSS) %vd(MATCH0 VSS)]
+ [clk_d rst_n_d match15_d match14_d match13_d match12_d match11_d match10_d match9_d
+ match8_d match7_d match6_d match5_d match4_d match3_d match2_d match1_d match0_d]
+ prienc_input
.model prienc_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* LOGIC
* The delay stands for dfxtp_1 clock to Q (about 0.28 ns at tt) plus the encode gates.
* ngspice expands no environment variable in sim_args and lowers the case of the path.
* signoff replaces $ROOT with the project root and links the file into each run folder,
* and a deck run by hand must do the same.
aencoder [clk_d rst_n_d match15_d match14_d match13_d match12_d match11_d match10_d
+ match9_d match8_d match7_d match6_d match5_d match4_d match3_d match2_d match1_d match0_d]
+ [hit_d addr3_d addr2_d addr1_d addr0_d] prienc_logic
.model prienc_logic d_cosim delay=0.5n simulation="ivlng" sim_args=["$ROOT/build/rtl/tcam_prienc.vvp"]

* OUTPUT BRIDGES
* Until the first rising edge every output reads low, not unknown, because d_cosim starts
* its outputs at zero and Icarus reports no change while the registers hold x.
aoutput [hit_d addr3_d addr2_d addr1_d addr0_d]
+ [%vd(HIT VSS) %vd(ADDR3 VSS) %vd(ADDR2 VSS) %vd(ADDR1 VSS) %vd(ADDR0 VSS)] prienc_output
.model prienc_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

.ends tcam_prienc_cosim
