tcam_prienc_cosim capture, reset and lowest-index encoding

.param vdd=1.8
.include $ROOT/spice/tcam_prienc_cosim.spice

* SUPPLY
vsupply vdd 0 {vdd}

* CLOCK AND RESET
* Rising edges at 5 ns and every 5 ns after, 100 ps edges.
vclk clk_source 0 pulse(0 {vdd} 4.95n 100p 100p 2.4n 5n)
rclk clk_source clk 1k
vrst rst_n_source 0 pwl(0 0 8.5n 0 8.6n {vdd} 53.5n {vdd} 53.6n 0 58.5n 0 58.6n {vdd})
rrst rst_n_source rst_n 1k

* MATCH PATTERNS
* Captured at 5 ns FFFF (under reset), 10 ns 0001, 15 ns 0000, 20 ns 8000, 25 ns 0010,
* 30 ns A0A0, 35 ns FFFE, 40 ns 0100, 45 ns 0004, 50 ns 4000, 55 ns 4000 (under reset)
* and 60 ns 0200. Each is set 1.5 ns before its edge, except 0004, set 0.2 ns after the
* edge at 40 ns, and 4000, set 0.3 ns before the edge at 50 ns. At 65 ns and 70 ns
* MATCH0 alone sits at 0.55 and then 0.45 of vdd, on either side of the threshold.
vmatch0 match0_source 0 pwl(0 {vdd} 13.5n {vdd} 13.6n 0 63.5n 0 63.6n {0.55*vdd} 68.5n {0.55*vdd} 68.6n {0.45*vdd})
rmatch0 match0_source match0 1k
vmatch1 match1_source 0 pwl(0 {vdd} 8.5n {vdd} 8.6n 0 33.5n 0 33.6n {vdd} 38.5n {vdd} 38.6n 0)
rmatch1 match1_source match1 1k
vmatch2 match2_source 0 pwl(0 {vdd} 8.5n {vdd} 8.6n 0 33.5n 0 33.6n {vdd} 38.5n {vdd} 38.6n 0 40.15n 0 40.25n {vdd} 49.65n {vdd} 49.75n 0)
rmatch2 match2_source match2 1k
vmatch3 match3_source 0 pwl(0 {vdd} 8.5n {vdd} 8.6n 0 33.5n 0 33.6n {vdd} 38.5n {vdd} 38.6n 0)
rmatch3 match3_source match3 1k
vmatch4 match4_source 0 pwl(0 {vdd} 8.5n {vdd} 8.6n 0 23.5n 0 23.6n {vdd} 28.5n {vdd} 28.6n 0 33.5n 0 33.6n {vdd} 38.5n {vdd} 38.6n 0)
rmatch4 match4_source match4 1k
vmatch5 match5_source 0 pwl(0 {vdd} 8.5n {vdd} 8.6n 0 28.5n 0 28.6n {vdd} 38.5n {vdd} 38.6n 0)
rmatch5 match5_source match5 1k
vmatch6 match6_source 0 pwl(0 {vdd} 8.5n {vdd} 8.6n 0 33.5n 0 33.6n {vdd} 38.5n {vdd} 38.6n 0)
rmatch6 match6_source match6 1k
vmatch7 match7_source 0 pwl(0 {vdd} 8.5n {vdd} 8.6n 0 28.5n 0 28.6n {vdd} 38.5n {vdd} 38.6n 0)
rmatch7 match7_source match7 1k
vmatch8 match8_source 0 pwl(0 {vdd} 8.5n {vdd} 8.6n 0 33.5n 0 33.6n {vdd} 40.15n {vdd} 40.25n 0)
rmatch8 match8_source match8 1k
vmatch9 match9_source 0 pwl(0 {vdd} 8.5n {vdd} 8.6n 0 33.5n 0 33.6n {vdd} 38.5n {vdd} 38.6n 0 58.5n 0 58.6n {vdd} 63.5n {vdd} 63.6n 0)
rmatch9 match9_source match9 1k
vmatch10 match10_source 0 pwl(0 {vdd} 8.5n {vdd} 8.6n 0 33.5n 0 33.6n {vdd} 38.5n {vdd} 38.6n 0)
rmatch10 match10_source match10 1k
vmatch11 match11_source 0 pwl(0 {vdd} 8.5n {vdd} 8.6n 0 33.5n 0 33.6n {vdd} 38.5n {vdd} 38.6n 0)
rmatch11 match11_source match11 1k
vmatch12 match12_source 0 pwl(0 {vdd} 8.5n {vdd} 8.6n 0 33.5n 0 33.6n {vdd} 38.5n {vdd} 38.6n 0)
rmatch12 match12_source match12 1k
vmatch13 match13_source 0 pwl(0 {vdd} 8.5n {vdd} 8.6n 0 28.5n 0 28.6n {vdd} 38.5n {vdd} 38.6n 0)
rmatch13 match13_source match13 1k
vmatch14 match14_source 0 pwl(0 {vdd} 8.5n {vdd} 8.6n 0 33.5n 0 33.6n {vdd} 38.5n {vdd} 38.6n 0 49.65n 0 49.75n {vdd} 58.5n {vdd} 58.6n 0)
rmatch14 match14_source match14 1k
vmatch15 match15_source 0 pwl(0 {vdd} 8.5n {vdd} 8.6n 0 18.5n 0 18.6n {vdd} 23.5n {vdd} 23.6n 0 28.5n 0 28.6n {vdd} 38.5n {vdd} 38.6n 0)
rmatch15 match15_source match15 1k

* ENCODER
xencoder clk rst_n match0 match1 match2 match3 match4 match5 match6
+ match7 match8 match9 match10 match11 match12 match13 match14 match15 hit addr0
+ addr1 addr2 addr3 vdd 0
+ tcam_prienc_cosim

.control
set num_threads=1
tran 10p 73n

* SAMPLES
meas tran hit_7 find v(hit) at=7n
meas tran addr0_7 find v(addr0) at=7n
meas tran addr1_7 find v(addr1) at=7n
meas tran addr2_7 find v(addr2) at=7n
meas tran addr3_7 find v(addr3) at=7n
meas tran hit_12 find v(hit) at=12n
meas tran addr0_12 find v(addr0) at=12n
meas tran addr1_12 find v(addr1) at=12n
meas tran addr2_12 find v(addr2) at=12n
meas tran addr3_12 find v(addr3) at=12n
meas tran hit_17 find v(hit) at=17n
meas tran addr0_17 find v(addr0) at=17n
meas tran addr1_17 find v(addr1) at=17n
meas tran addr2_17 find v(addr2) at=17n
meas tran addr3_17 find v(addr3) at=17n
meas tran hit_22 find v(hit) at=22n
meas tran addr0_22 find v(addr0) at=22n
meas tran addr1_22 find v(addr1) at=22n
meas tran addr2_22 find v(addr2) at=22n
meas tran addr3_22 find v(addr3) at=22n
meas tran hit_27 find v(hit) at=27n
meas tran addr0_27 find v(addr0) at=27n
meas tran addr1_27 find v(addr1) at=27n
meas tran addr2_27 find v(addr2) at=27n
meas tran addr3_27 find v(addr3) at=27n
meas tran hit_32 find v(hit) at=32n
meas tran addr0_32 find v(addr0) at=32n
meas tran addr1_32 find v(addr1) at=32n
meas tran addr2_32 find v(addr2) at=32n
meas tran addr3_32 find v(addr3) at=32n
meas tran hit_37 find v(hit) at=37n
meas tran addr0_37 find v(addr0) at=37n
meas tran addr1_37 find v(addr1) at=37n
meas tran addr2_37 find v(addr2) at=37n
meas tran addr3_37 find v(addr3) at=37n
meas tran hit_42 find v(hit) at=42n
meas tran addr0_42 find v(addr0) at=42n
meas tran addr1_42 find v(addr1) at=42n
meas tran addr2_42 find v(addr2) at=42n
meas tran addr3_42 find v(addr3) at=42n
meas tran hit_47 find v(hit) at=47n
meas tran addr0_47 find v(addr0) at=47n
meas tran addr1_47 find v(addr1) at=47n
meas tran addr2_47 find v(addr2) at=47n
meas tran addr3_47 find v(addr3) at=47n
meas tran hit_52 find v(hit) at=52n
meas tran addr0_52 find v(addr0) at=52n
meas tran addr1_52 find v(addr1) at=52n
meas tran addr2_52 find v(addr2) at=52n
meas tran addr3_52 find v(addr3) at=52n
meas tran hit_54p5 find v(hit) at=54.5n
meas tran addr0_54p5 find v(addr0) at=54.5n
meas tran addr1_54p5 find v(addr1) at=54.5n
meas tran addr2_54p5 find v(addr2) at=54.5n
meas tran addr3_54p5 find v(addr3) at=54.5n
meas tran hit_57 find v(hit) at=57n
meas tran addr0_57 find v(addr0) at=57n
meas tran addr1_57 find v(addr1) at=57n
meas tran addr2_57 find v(addr2) at=57n
meas tran addr3_57 find v(addr3) at=57n
meas tran hit_62 find v(hit) at=62n
meas tran addr0_62 find v(addr0) at=62n
meas tran addr1_62 find v(addr1) at=62n
meas tran addr2_62 find v(addr2) at=62n
meas tran addr3_62 find v(addr3) at=62n
meas tran hit_67 find v(hit) at=67n
meas tran addr0_67 find v(addr0) at=67n
meas tran addr1_67 find v(addr1) at=67n
meas tran addr2_67 find v(addr2) at=67n
meas tran addr3_67 find v(addr3) at=67n
meas tran hit_72 find v(hit) at=72n
meas tran addr0_72 find v(addr0) at=72n
meas tran addr1_72 find v(addr1) at=72n
meas tran addr2_72 find v(addr2) at=72n
meas tran addr3_72 find v(addr3) at=72n
.endc

.end
