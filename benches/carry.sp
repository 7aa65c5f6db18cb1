Eistak bias carry bench
* Each pair of converters runs one frame at 100 ns before a free probe frame,
* one after a frame that reads 0 (clkb already high when clka rises) and one
* after a frame that reads 8 with no stop edge, which puts the most charge on
* vbn1 and the least on vbn2. The pairs differ in how long clka stays high in
* the first frame. All converters share one transient, so their probe frames
* see the same time steps, and a transition's shift is the difference of the
* start and stop arrival times between the two converters of a pair. A 1 ns
* maximum step places every edge within 0.25 ps (step bench).
.include $ROOT/cells/tdc_lines.spice
.include $ROOT/cells/tdc_top.spice

.param code={vdd > 1.85 ? 6 : 8}

vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}

* TRIM
Vtrim0 trim0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vtrim3 trim3 0 {vdd * floor(code / 8)}

* FRAME READING 0, CLKA HIGH 5 NS
Vclka_zero5 clka_source_zero5 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 105n 0 105.05n {vdd})
Vclkb_zero5 clkb_source_zero5 0 pwl(0 0 4n 0 4.05n {vdd} 11n {vdd} 11.05n 0 108n 0 108.05n {vdd})
Rclka_zero5 clka_source_zero5 clka_zero5 500
Rclkb_zero5 clkb_source_zero5 clkb_zero5 500
Cclka_zero5 clka_zero5 0 5f
Cclkb_zero5 clkb_zero5 0 5f
Iref_zero5 iref_zero5 0 1u
xzero5 clka_zero5 clkb_zero5 iref_zero5 trim0 trim1 trim2 trim3 therm0_zero5 therm1_zero5 therm2_zero5 therm3_zero5 therm4_zero5 therm5_zero5 therm6_zero5 therm7_zero5 vdd 0 tdc_top
xload0_zero5 therm0_zero5 0 0 vdd_load vdd_load load0_zero5 sky130_fd_sc_hd__buf_2
xload1_zero5 therm1_zero5 0 0 vdd_load vdd_load load1_zero5 sky130_fd_sc_hd__buf_2
xload2_zero5 therm2_zero5 0 0 vdd_load vdd_load load2_zero5 sky130_fd_sc_hd__buf_2
xload3_zero5 therm3_zero5 0 0 vdd_load vdd_load load3_zero5 sky130_fd_sc_hd__buf_2
xload4_zero5 therm4_zero5 0 0 vdd_load vdd_load load4_zero5 sky130_fd_sc_hd__buf_2
xload5_zero5 therm5_zero5 0 0 vdd_load vdd_load load5_zero5 sky130_fd_sc_hd__buf_2
xload6_zero5 therm6_zero5 0 0 vdd_load vdd_load load6_zero5 sky130_fd_sc_hd__buf_2
xload7_zero5 therm7_zero5 0 0 vdd_load vdd_load load7_zero5 sky130_fd_sc_hd__buf_2

* FRAME READING 8, CLKA HIGH 5 NS
Vclka_eight5 clka_source_eight5 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 105n 0 105.05n {vdd})
Vclkb_eight5 clkb_source_eight5 0 pwl(0 0 108n 0 108.05n {vdd})
Rclka_eight5 clka_source_eight5 clka_eight5 500
Rclkb_eight5 clkb_source_eight5 clkb_eight5 500
Cclka_eight5 clka_eight5 0 5f
Cclkb_eight5 clkb_eight5 0 5f
Iref_eight5 iref_eight5 0 1u
xeight5 clka_eight5 clkb_eight5 iref_eight5 trim0 trim1 trim2 trim3 therm0_eight5 therm1_eight5 therm2_eight5 therm3_eight5 therm4_eight5 therm5_eight5 therm6_eight5 therm7_eight5 vdd 0 tdc_top
xload0_eight5 therm0_eight5 0 0 vdd_load vdd_load load0_eight5 sky130_fd_sc_hd__buf_2
xload1_eight5 therm1_eight5 0 0 vdd_load vdd_load load1_eight5 sky130_fd_sc_hd__buf_2
xload2_eight5 therm2_eight5 0 0 vdd_load vdd_load load2_eight5 sky130_fd_sc_hd__buf_2
xload3_eight5 therm3_eight5 0 0 vdd_load vdd_load load3_eight5 sky130_fd_sc_hd__buf_2
xload4_eight5 therm4_eight5 0 0 vdd_load vdd_load load4_eight5 sky130_fd_sc_hd__buf_2
xload5_eight5 therm5_eight5 0 0 vdd_load vdd_load load5_eight5 sky130_fd_sc_hd__buf_2
xload6_eight5 therm6_eight5 0 0 vdd_load vdd_load load6_eight5 sky130_fd_sc_hd__buf_2
xload7_eight5 therm7_eight5 0 0 vdd_load vdd_load load7_eight5 sky130_fd_sc_hd__buf_2

* FRAME READING 0, CLKA HIGH 10 NS
Vclka_zero10 clka_source_zero10 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 105n 0 105.05n {vdd})
Vclkb_zero10 clkb_source_zero10 0 pwl(0 0 4n 0 4.05n {vdd} 16n {vdd} 16.05n 0 108n 0 108.05n {vdd})
Rclka_zero10 clka_source_zero10 clka_zero10 500
Rclkb_zero10 clkb_source_zero10 clkb_zero10 500
Cclka_zero10 clka_zero10 0 5f
Cclkb_zero10 clkb_zero10 0 5f
Iref_zero10 iref_zero10 0 1u
xzero10 clka_zero10 clkb_zero10 iref_zero10 trim0 trim1 trim2 trim3 therm0_zero10 therm1_zero10 therm2_zero10 therm3_zero10 therm4_zero10 therm5_zero10 therm6_zero10 therm7_zero10 vdd 0 tdc_top
xload0_zero10 therm0_zero10 0 0 vdd_load vdd_load load0_zero10 sky130_fd_sc_hd__buf_2
xload1_zero10 therm1_zero10 0 0 vdd_load vdd_load load1_zero10 sky130_fd_sc_hd__buf_2
xload2_zero10 therm2_zero10 0 0 vdd_load vdd_load load2_zero10 sky130_fd_sc_hd__buf_2
xload3_zero10 therm3_zero10 0 0 vdd_load vdd_load load3_zero10 sky130_fd_sc_hd__buf_2
xload4_zero10 therm4_zero10 0 0 vdd_load vdd_load load4_zero10 sky130_fd_sc_hd__buf_2
xload5_zero10 therm5_zero10 0 0 vdd_load vdd_load load5_zero10 sky130_fd_sc_hd__buf_2
xload6_zero10 therm6_zero10 0 0 vdd_load vdd_load load6_zero10 sky130_fd_sc_hd__buf_2
xload7_zero10 therm7_zero10 0 0 vdd_load vdd_load load7_zero10 sky130_fd_sc_hd__buf_2

* FRAME READING 8, CLKA HIGH 10 NS
Vclka_eight10 clka_source_eight10 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 105n 0 105.05n {vdd})
Vclkb_eight10 clkb_source_eight10 0 pwl(0 0 108n 0 108.05n {vdd})
Rclka_eight10 clka_source_eight10 clka_eight10 500
Rclkb_eight10 clkb_source_eight10 clkb_eight10 500
Cclka_eight10 clka_eight10 0 5f
Cclkb_eight10 clkb_eight10 0 5f
Iref_eight10 iref_eight10 0 1u
xeight10 clka_eight10 clkb_eight10 iref_eight10 trim0 trim1 trim2 trim3 therm0_eight10 therm1_eight10 therm2_eight10 therm3_eight10 therm4_eight10 therm5_eight10 therm6_eight10 therm7_eight10 vdd 0 tdc_top
xload0_eight10 therm0_eight10 0 0 vdd_load vdd_load load0_eight10 sky130_fd_sc_hd__buf_2
xload1_eight10 therm1_eight10 0 0 vdd_load vdd_load load1_eight10 sky130_fd_sc_hd__buf_2
xload2_eight10 therm2_eight10 0 0 vdd_load vdd_load load2_eight10 sky130_fd_sc_hd__buf_2
xload3_eight10 therm3_eight10 0 0 vdd_load vdd_load load3_eight10 sky130_fd_sc_hd__buf_2
xload4_eight10 therm4_eight10 0 0 vdd_load vdd_load load4_eight10 sky130_fd_sc_hd__buf_2
xload5_eight10 therm5_eight10 0 0 vdd_load vdd_load load5_eight10 sky130_fd_sc_hd__buf_2
xload6_eight10 therm6_eight10 0 0 vdd_load vdd_load load6_eight10 sky130_fd_sc_hd__buf_2
xload7_eight10 therm7_eight10 0 0 vdd_load vdd_load load7_eight10 sky130_fd_sc_hd__buf_2

* FRAME READING 0, CLKA HIGH 50 NS
Vclka_zero50 clka_source_zero50 0 pwl(0 0 5n 0 5.05n {vdd} 55n {vdd} 55.05n 0 105n 0 105.05n {vdd})
Vclkb_zero50 clkb_source_zero50 0 pwl(0 0 4n 0 4.05n {vdd} 56n {vdd} 56.05n 0 108n 0 108.05n {vdd})
Rclka_zero50 clka_source_zero50 clka_zero50 500
Rclkb_zero50 clkb_source_zero50 clkb_zero50 500
Cclka_zero50 clka_zero50 0 5f
Cclkb_zero50 clkb_zero50 0 5f
Iref_zero50 iref_zero50 0 1u
xzero50 clka_zero50 clkb_zero50 iref_zero50 trim0 trim1 trim2 trim3 therm0_zero50 therm1_zero50 therm2_zero50 therm3_zero50 therm4_zero50 therm5_zero50 therm6_zero50 therm7_zero50 vdd 0 tdc_top
xload0_zero50 therm0_zero50 0 0 vdd_load vdd_load load0_zero50 sky130_fd_sc_hd__buf_2
xload1_zero50 therm1_zero50 0 0 vdd_load vdd_load load1_zero50 sky130_fd_sc_hd__buf_2
xload2_zero50 therm2_zero50 0 0 vdd_load vdd_load load2_zero50 sky130_fd_sc_hd__buf_2
xload3_zero50 therm3_zero50 0 0 vdd_load vdd_load load3_zero50 sky130_fd_sc_hd__buf_2
xload4_zero50 therm4_zero50 0 0 vdd_load vdd_load load4_zero50 sky130_fd_sc_hd__buf_2
xload5_zero50 therm5_zero50 0 0 vdd_load vdd_load load5_zero50 sky130_fd_sc_hd__buf_2
xload6_zero50 therm6_zero50 0 0 vdd_load vdd_load load6_zero50 sky130_fd_sc_hd__buf_2
xload7_zero50 therm7_zero50 0 0 vdd_load vdd_load load7_zero50 sky130_fd_sc_hd__buf_2

* FRAME READING 8, CLKA HIGH 50 NS
Vclka_eight50 clka_source_eight50 0 pwl(0 0 5n 0 5.05n {vdd} 55n {vdd} 55.05n 0 105n 0 105.05n {vdd})
Vclkb_eight50 clkb_source_eight50 0 pwl(0 0 108n 0 108.05n {vdd})
Rclka_eight50 clka_source_eight50 clka_eight50 500
Rclkb_eight50 clkb_source_eight50 clkb_eight50 500
Cclka_eight50 clka_eight50 0 5f
Cclkb_eight50 clkb_eight50 0 5f
Iref_eight50 iref_eight50 0 1u
xeight50 clka_eight50 clkb_eight50 iref_eight50 trim0 trim1 trim2 trim3 therm0_eight50 therm1_eight50 therm2_eight50 therm3_eight50 therm4_eight50 therm5_eight50 therm6_eight50 therm7_eight50 vdd 0 tdc_top
xload0_eight50 therm0_eight50 0 0 vdd_load vdd_load load0_eight50 sky130_fd_sc_hd__buf_2
xload1_eight50 therm1_eight50 0 0 vdd_load vdd_load load1_eight50 sky130_fd_sc_hd__buf_2
xload2_eight50 therm2_eight50 0 0 vdd_load vdd_load load2_eight50 sky130_fd_sc_hd__buf_2
xload3_eight50 therm3_eight50 0 0 vdd_load vdd_load load3_eight50 sky130_fd_sc_hd__buf_2
xload4_eight50 therm4_eight50 0 0 vdd_load vdd_load load4_eight50 sky130_fd_sc_hd__buf_2
xload5_eight50 therm5_eight50 0 0 vdd_load vdd_load load5_eight50 sky130_fd_sc_hd__buf_2
xload6_eight50 therm6_eight50 0 0 vdd_load vdd_load load6_eight50 sky130_fd_sc_hd__buf_2
xload7_eight50 therm7_eight50 0 0 vdd_load vdd_load load7_eight50 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vdd) v(xzero5.vbn1) v(xzero5.vbn2) v(clka_zero5) v(clkb_zero5) v(xzero5.s1) v(xzero5.s2) v(xzero5.s3) v(xzero5.s4) v(xzero5.s5) v(xzero5.s6) v(xzero5.s7) v(xzero5.s8) v(xzero5.xlines.p1) v(xzero5.xlines.p2) v(xzero5.xlines.p3) v(xzero5.xlines.p4) v(xzero5.xlines.p5) v(xzero5.xlines.p6) v(xzero5.xlines.p7) v(xzero5.xlines.p8) v(xeight5.vbn1) v(xeight5.vbn2) v(clka_eight5) v(clkb_eight5) v(xeight5.s1) v(xeight5.s2) v(xeight5.s3) v(xeight5.s4) v(xeight5.s5) v(xeight5.s6) v(xeight5.s7) v(xeight5.s8) v(xeight5.xlines.p1) v(xeight5.xlines.p2) v(xeight5.xlines.p3) v(xeight5.xlines.p4) v(xeight5.xlines.p5) v(xeight5.xlines.p6) v(xeight5.xlines.p7) v(xeight5.xlines.p8) v(xzero10.vbn1) v(xzero10.vbn2) v(clka_zero10) v(clkb_zero10) v(xzero10.s1) v(xzero10.s2) v(xzero10.s3) v(xzero10.s4) v(xzero10.s5) v(xzero10.s6) v(xzero10.s7) v(xzero10.s8) v(xzero10.xlines.p1) v(xzero10.xlines.p2) v(xzero10.xlines.p3) v(xzero10.xlines.p4) v(xzero10.xlines.p5) v(xzero10.xlines.p6) v(xzero10.xlines.p7) v(xzero10.xlines.p8) v(xeight10.vbn1) v(xeight10.vbn2) v(clka_eight10) v(clkb_eight10) v(xeight10.s1) v(xeight10.s2) v(xeight10.s3) v(xeight10.s4) v(xeight10.s5) v(xeight10.s6) v(xeight10.s7) v(xeight10.s8) v(xeight10.xlines.p1) v(xeight10.xlines.p2) v(xeight10.xlines.p3) v(xeight10.xlines.p4) v(xeight10.xlines.p5) v(xeight10.xlines.p6) v(xeight10.xlines.p7) v(xeight10.xlines.p8) v(xzero50.vbn1) v(xzero50.vbn2) v(clka_zero50) v(clkb_zero50) v(xzero50.s1) v(xzero50.s2) v(xzero50.s3) v(xzero50.s4) v(xzero50.s5) v(xzero50.s6) v(xzero50.s7) v(xzero50.s8) v(xzero50.xlines.p1) v(xzero50.xlines.p2) v(xzero50.xlines.p3) v(xzero50.xlines.p4) v(xzero50.xlines.p5) v(xzero50.xlines.p6) v(xzero50.xlines.p7) v(xzero50.xlines.p8) v(xeight50.vbn1) v(xeight50.vbn2) v(clka_eight50) v(clkb_eight50) v(xeight50.s1) v(xeight50.s2) v(xeight50.s3) v(xeight50.s4) v(xeight50.s5) v(xeight50.s6) v(xeight50.s7) v(xeight50.s8) v(xeight50.xlines.p1) v(xeight50.xlines.p2) v(xeight50.xlines.p3) v(xeight50.xlines.p4) v(xeight50.xlines.p5) v(xeight50.xlines.p6) v(xeight50.xlines.p7) v(xeight50.xlines.p8)
tran 1n 111n
meas tran supply find v(vdd) at=1n
let half = supply / 2
set failed = 0

* ARRIVALS IN THE PROBE FRAME
* Start arrivals from clka, stop arrivals from clkb, each from 104 ns.
meas tran vbn1_zero5 find v(xzero5.vbn1) at=104.9n
meas tran vbn2_zero5 find v(xzero5.vbn2) at=104.9n
meas tran ts1_zero5 trig v(clka_zero5) val=$&half rise=1 td=104n targ v(xzero5.s1) val=$&half rise=1 td=104n
meas tran tp1_zero5 trig v(clkb_zero5) val=$&half rise=1 td=104n targ v(xzero5.xlines.p1) val=$&half rise=1 td=104n
meas tran ts2_zero5 trig v(clka_zero5) val=$&half rise=1 td=104n targ v(xzero5.s2) val=$&half rise=1 td=104n
meas tran tp2_zero5 trig v(clkb_zero5) val=$&half rise=1 td=104n targ v(xzero5.xlines.p2) val=$&half rise=1 td=104n
meas tran ts3_zero5 trig v(clka_zero5) val=$&half rise=1 td=104n targ v(xzero5.s3) val=$&half rise=1 td=104n
meas tran tp3_zero5 trig v(clkb_zero5) val=$&half rise=1 td=104n targ v(xzero5.xlines.p3) val=$&half rise=1 td=104n
meas tran ts4_zero5 trig v(clka_zero5) val=$&half rise=1 td=104n targ v(xzero5.s4) val=$&half rise=1 td=104n
meas tran tp4_zero5 trig v(clkb_zero5) val=$&half rise=1 td=104n targ v(xzero5.xlines.p4) val=$&half rise=1 td=104n
meas tran ts5_zero5 trig v(clka_zero5) val=$&half rise=1 td=104n targ v(xzero5.s5) val=$&half rise=1 td=104n
meas tran tp5_zero5 trig v(clkb_zero5) val=$&half rise=1 td=104n targ v(xzero5.xlines.p5) val=$&half rise=1 td=104n
meas tran ts6_zero5 trig v(clka_zero5) val=$&half rise=1 td=104n targ v(xzero5.s6) val=$&half rise=1 td=104n
meas tran tp6_zero5 trig v(clkb_zero5) val=$&half rise=1 td=104n targ v(xzero5.xlines.p6) val=$&half rise=1 td=104n
meas tran ts7_zero5 trig v(clka_zero5) val=$&half rise=1 td=104n targ v(xzero5.s7) val=$&half rise=1 td=104n
meas tran tp7_zero5 trig v(clkb_zero5) val=$&half rise=1 td=104n targ v(xzero5.xlines.p7) val=$&half rise=1 td=104n
meas tran ts8_zero5 trig v(clka_zero5) val=$&half rise=1 td=104n targ v(xzero5.s8) val=$&half rise=1 td=104n
meas tran tp8_zero5 trig v(clkb_zero5) val=$&half rise=1 td=104n targ v(xzero5.xlines.p8) val=$&half rise=1 td=104n
meas tran vbn1_eight5 find v(xeight5.vbn1) at=104.9n
meas tran vbn2_eight5 find v(xeight5.vbn2) at=104.9n
meas tran ts1_eight5 trig v(clka_eight5) val=$&half rise=1 td=104n targ v(xeight5.s1) val=$&half rise=1 td=104n
meas tran tp1_eight5 trig v(clkb_eight5) val=$&half rise=1 td=104n targ v(xeight5.xlines.p1) val=$&half rise=1 td=104n
meas tran ts2_eight5 trig v(clka_eight5) val=$&half rise=1 td=104n targ v(xeight5.s2) val=$&half rise=1 td=104n
meas tran tp2_eight5 trig v(clkb_eight5) val=$&half rise=1 td=104n targ v(xeight5.xlines.p2) val=$&half rise=1 td=104n
meas tran ts3_eight5 trig v(clka_eight5) val=$&half rise=1 td=104n targ v(xeight5.s3) val=$&half rise=1 td=104n
meas tran tp3_eight5 trig v(clkb_eight5) val=$&half rise=1 td=104n targ v(xeight5.xlines.p3) val=$&half rise=1 td=104n
meas tran ts4_eight5 trig v(clka_eight5) val=$&half rise=1 td=104n targ v(xeight5.s4) val=$&half rise=1 td=104n
meas tran tp4_eight5 trig v(clkb_eight5) val=$&half rise=1 td=104n targ v(xeight5.xlines.p4) val=$&half rise=1 td=104n
meas tran ts5_eight5 trig v(clka_eight5) val=$&half rise=1 td=104n targ v(xeight5.s5) val=$&half rise=1 td=104n
meas tran tp5_eight5 trig v(clkb_eight5) val=$&half rise=1 td=104n targ v(xeight5.xlines.p5) val=$&half rise=1 td=104n
meas tran ts6_eight5 trig v(clka_eight5) val=$&half rise=1 td=104n targ v(xeight5.s6) val=$&half rise=1 td=104n
meas tran tp6_eight5 trig v(clkb_eight5) val=$&half rise=1 td=104n targ v(xeight5.xlines.p6) val=$&half rise=1 td=104n
meas tran ts7_eight5 trig v(clka_eight5) val=$&half rise=1 td=104n targ v(xeight5.s7) val=$&half rise=1 td=104n
meas tran tp7_eight5 trig v(clkb_eight5) val=$&half rise=1 td=104n targ v(xeight5.xlines.p7) val=$&half rise=1 td=104n
meas tran ts8_eight5 trig v(clka_eight5) val=$&half rise=1 td=104n targ v(xeight5.s8) val=$&half rise=1 td=104n
meas tran tp8_eight5 trig v(clkb_eight5) val=$&half rise=1 td=104n targ v(xeight5.xlines.p8) val=$&half rise=1 td=104n
meas tran vbn1_zero10 find v(xzero10.vbn1) at=104.9n
meas tran vbn2_zero10 find v(xzero10.vbn2) at=104.9n
meas tran ts1_zero10 trig v(clka_zero10) val=$&half rise=1 td=104n targ v(xzero10.s1) val=$&half rise=1 td=104n
meas tran tp1_zero10 trig v(clkb_zero10) val=$&half rise=1 td=104n targ v(xzero10.xlines.p1) val=$&half rise=1 td=104n
meas tran ts2_zero10 trig v(clka_zero10) val=$&half rise=1 td=104n targ v(xzero10.s2) val=$&half rise=1 td=104n
meas tran tp2_zero10 trig v(clkb_zero10) val=$&half rise=1 td=104n targ v(xzero10.xlines.p2) val=$&half rise=1 td=104n
meas tran ts3_zero10 trig v(clka_zero10) val=$&half rise=1 td=104n targ v(xzero10.s3) val=$&half rise=1 td=104n
meas tran tp3_zero10 trig v(clkb_zero10) val=$&half rise=1 td=104n targ v(xzero10.xlines.p3) val=$&half rise=1 td=104n
meas tran ts4_zero10 trig v(clka_zero10) val=$&half rise=1 td=104n targ v(xzero10.s4) val=$&half rise=1 td=104n
meas tran tp4_zero10 trig v(clkb_zero10) val=$&half rise=1 td=104n targ v(xzero10.xlines.p4) val=$&half rise=1 td=104n
meas tran ts5_zero10 trig v(clka_zero10) val=$&half rise=1 td=104n targ v(xzero10.s5) val=$&half rise=1 td=104n
meas tran tp5_zero10 trig v(clkb_zero10) val=$&half rise=1 td=104n targ v(xzero10.xlines.p5) val=$&half rise=1 td=104n
meas tran ts6_zero10 trig v(clka_zero10) val=$&half rise=1 td=104n targ v(xzero10.s6) val=$&half rise=1 td=104n
meas tran tp6_zero10 trig v(clkb_zero10) val=$&half rise=1 td=104n targ v(xzero10.xlines.p6) val=$&half rise=1 td=104n
meas tran ts7_zero10 trig v(clka_zero10) val=$&half rise=1 td=104n targ v(xzero10.s7) val=$&half rise=1 td=104n
meas tran tp7_zero10 trig v(clkb_zero10) val=$&half rise=1 td=104n targ v(xzero10.xlines.p7) val=$&half rise=1 td=104n
meas tran ts8_zero10 trig v(clka_zero10) val=$&half rise=1 td=104n targ v(xzero10.s8) val=$&half rise=1 td=104n
meas tran tp8_zero10 trig v(clkb_zero10) val=$&half rise=1 td=104n targ v(xzero10.xlines.p8) val=$&half rise=1 td=104n
meas tran vbn1_eight10 find v(xeight10.vbn1) at=104.9n
meas tran vbn2_eight10 find v(xeight10.vbn2) at=104.9n
meas tran ts1_eight10 trig v(clka_eight10) val=$&half rise=1 td=104n targ v(xeight10.s1) val=$&half rise=1 td=104n
meas tran tp1_eight10 trig v(clkb_eight10) val=$&half rise=1 td=104n targ v(xeight10.xlines.p1) val=$&half rise=1 td=104n
meas tran ts2_eight10 trig v(clka_eight10) val=$&half rise=1 td=104n targ v(xeight10.s2) val=$&half rise=1 td=104n
meas tran tp2_eight10 trig v(clkb_eight10) val=$&half rise=1 td=104n targ v(xeight10.xlines.p2) val=$&half rise=1 td=104n
meas tran ts3_eight10 trig v(clka_eight10) val=$&half rise=1 td=104n targ v(xeight10.s3) val=$&half rise=1 td=104n
meas tran tp3_eight10 trig v(clkb_eight10) val=$&half rise=1 td=104n targ v(xeight10.xlines.p3) val=$&half rise=1 td=104n
meas tran ts4_eight10 trig v(clka_eight10) val=$&half rise=1 td=104n targ v(xeight10.s4) val=$&half rise=1 td=104n
meas tran tp4_eight10 trig v(clkb_eight10) val=$&half rise=1 td=104n targ v(xeight10.xlines.p4) val=$&half rise=1 td=104n
meas tran ts5_eight10 trig v(clka_eight10) val=$&half rise=1 td=104n targ v(xeight10.s5) val=$&half rise=1 td=104n
meas tran tp5_eight10 trig v(clkb_eight10) val=$&half rise=1 td=104n targ v(xeight10.xlines.p5) val=$&half rise=1 td=104n
meas tran ts6_eight10 trig v(clka_eight10) val=$&half rise=1 td=104n targ v(xeight10.s6) val=$&half rise=1 td=104n
meas tran tp6_eight10 trig v(clkb_eight10) val=$&half rise=1 td=104n targ v(xeight10.xlines.p6) val=$&half rise=1 td=104n
meas tran ts7_eight10 trig v(clka_eight10) val=$&half rise=1 td=104n targ v(xeight10.s7) val=$&half rise=1 td=104n
meas tran tp7_eight10 trig v(clkb_eight10) val=$&half rise=1 td=104n targ v(xeight10.xlines.p7) val=$&half rise=1 td=104n
meas tran ts8_eight10 trig v(clka_eight10) val=$&half rise=1 td=104n targ v(xeight10.s8) val=$&half rise=1 td=104n
meas tran tp8_eight10 trig v(clkb_eight10) val=$&half rise=1 td=104n targ v(xeight10.xlines.p8) val=$&half rise=1 td=104n
meas tran vbn1_zero50 find v(xzero50.vbn1) at=104.9n
meas tran vbn2_zero50 find v(xzero50.vbn2) at=104.9n
meas tran ts1_zero50 trig v(clka_zero50) val=$&half rise=1 td=104n targ v(xzero50.s1) val=$&half rise=1 td=104n
meas tran tp1_zero50 trig v(clkb_zero50) val=$&half rise=1 td=104n targ v(xzero50.xlines.p1) val=$&half rise=1 td=104n
meas tran ts2_zero50 trig v(clka_zero50) val=$&half rise=1 td=104n targ v(xzero50.s2) val=$&half rise=1 td=104n
meas tran tp2_zero50 trig v(clkb_zero50) val=$&half rise=1 td=104n targ v(xzero50.xlines.p2) val=$&half rise=1 td=104n
meas tran ts3_zero50 trig v(clka_zero50) val=$&half rise=1 td=104n targ v(xzero50.s3) val=$&half rise=1 td=104n
meas tran tp3_zero50 trig v(clkb_zero50) val=$&half rise=1 td=104n targ v(xzero50.xlines.p3) val=$&half rise=1 td=104n
meas tran ts4_zero50 trig v(clka_zero50) val=$&half rise=1 td=104n targ v(xzero50.s4) val=$&half rise=1 td=104n
meas tran tp4_zero50 trig v(clkb_zero50) val=$&half rise=1 td=104n targ v(xzero50.xlines.p4) val=$&half rise=1 td=104n
meas tran ts5_zero50 trig v(clka_zero50) val=$&half rise=1 td=104n targ v(xzero50.s5) val=$&half rise=1 td=104n
meas tran tp5_zero50 trig v(clkb_zero50) val=$&half rise=1 td=104n targ v(xzero50.xlines.p5) val=$&half rise=1 td=104n
meas tran ts6_zero50 trig v(clka_zero50) val=$&half rise=1 td=104n targ v(xzero50.s6) val=$&half rise=1 td=104n
meas tran tp6_zero50 trig v(clkb_zero50) val=$&half rise=1 td=104n targ v(xzero50.xlines.p6) val=$&half rise=1 td=104n
meas tran ts7_zero50 trig v(clka_zero50) val=$&half rise=1 td=104n targ v(xzero50.s7) val=$&half rise=1 td=104n
meas tran tp7_zero50 trig v(clkb_zero50) val=$&half rise=1 td=104n targ v(xzero50.xlines.p7) val=$&half rise=1 td=104n
meas tran ts8_zero50 trig v(clka_zero50) val=$&half rise=1 td=104n targ v(xzero50.s8) val=$&half rise=1 td=104n
meas tran tp8_zero50 trig v(clkb_zero50) val=$&half rise=1 td=104n targ v(xzero50.xlines.p8) val=$&half rise=1 td=104n
meas tran vbn1_eight50 find v(xeight50.vbn1) at=104.9n
meas tran vbn2_eight50 find v(xeight50.vbn2) at=104.9n
meas tran ts1_eight50 trig v(clka_eight50) val=$&half rise=1 td=104n targ v(xeight50.s1) val=$&half rise=1 td=104n
meas tran tp1_eight50 trig v(clkb_eight50) val=$&half rise=1 td=104n targ v(xeight50.xlines.p1) val=$&half rise=1 td=104n
meas tran ts2_eight50 trig v(clka_eight50) val=$&half rise=1 td=104n targ v(xeight50.s2) val=$&half rise=1 td=104n
meas tran tp2_eight50 trig v(clkb_eight50) val=$&half rise=1 td=104n targ v(xeight50.xlines.p2) val=$&half rise=1 td=104n
meas tran ts3_eight50 trig v(clka_eight50) val=$&half rise=1 td=104n targ v(xeight50.s3) val=$&half rise=1 td=104n
meas tran tp3_eight50 trig v(clkb_eight50) val=$&half rise=1 td=104n targ v(xeight50.xlines.p3) val=$&half rise=1 td=104n
meas tran ts4_eight50 trig v(clka_eight50) val=$&half rise=1 td=104n targ v(xeight50.s4) val=$&half rise=1 td=104n
meas tran tp4_eight50 trig v(clkb_eight50) val=$&half rise=1 td=104n targ v(xeight50.xlines.p4) val=$&half rise=1 td=104n
meas tran ts5_eight50 trig v(clka_eight50) val=$&half rise=1 td=104n targ v(xeight50.s5) val=$&half rise=1 td=104n
meas tran tp5_eight50 trig v(clkb_eight50) val=$&half rise=1 td=104n targ v(xeight50.xlines.p5) val=$&half rise=1 td=104n
meas tran ts6_eight50 trig v(clka_eight50) val=$&half rise=1 td=104n targ v(xeight50.s6) val=$&half rise=1 td=104n
meas tran tp6_eight50 trig v(clkb_eight50) val=$&half rise=1 td=104n targ v(xeight50.xlines.p6) val=$&half rise=1 td=104n
meas tran ts7_eight50 trig v(clka_eight50) val=$&half rise=1 td=104n targ v(xeight50.s7) val=$&half rise=1 td=104n
meas tran tp7_eight50 trig v(clkb_eight50) val=$&half rise=1 td=104n targ v(xeight50.xlines.p7) val=$&half rise=1 td=104n
meas tran ts8_eight50 trig v(clka_eight50) val=$&half rise=1 td=104n targ v(xeight50.s8) val=$&half rise=1 td=104n
meas tran tp8_eight50 trig v(clkb_eight50) val=$&half rise=1 td=104n targ v(xeight50.xlines.p8) val=$&half rise=1 td=104n

* SHIFTS
* Transition k lies where the start and stop edges reach stage k together, so
* it moves by the change of the start arrival less that of the stop arrival.
* The LSB is that of the probe frame after the frame reading 0.
let shift5 = vector(8)
let shift5[0] = ((ts1_eight5 - ts1_zero5) - (tp1_eight5 - tp1_zero5)) * 1e12
let shift5[1] = ((ts2_eight5 - ts2_zero5) - (tp2_eight5 - tp2_zero5)) * 1e12
let shift5[2] = ((ts3_eight5 - ts3_zero5) - (tp3_eight5 - tp3_zero5)) * 1e12
let shift5[3] = ((ts4_eight5 - ts4_zero5) - (tp4_eight5 - tp4_zero5)) * 1e12
let shift5[4] = ((ts5_eight5 - ts5_zero5) - (tp5_eight5 - tp5_zero5)) * 1e12
let shift5[5] = ((ts6_eight5 - ts6_zero5) - (tp6_eight5 - tp6_zero5)) * 1e12
let shift5[6] = ((ts7_eight5 - ts7_zero5) - (tp7_eight5 - tp7_zero5)) * 1e12
let shift5[7] = ((ts8_eight5 - ts8_zero5) - (tp8_eight5 - tp8_zero5)) * 1e12
let lsb5 = ((ts8_zero5 - ts1_zero5) - (tp8_zero5 - tp1_zero5)) * 1e12 / 7
let worst5 = vecmax(abs(shift5)) / lsb5
let dvbn1_5 = (vbn1_eight5 - vbn1_zero5) * 1e3
let dvbn2_5 = (vbn2_eight5 - vbn2_zero5) * 1e3
if lsb5 <= 0
  set failed = 1
end
echo "clka high 5 ns: shift_ps 1..8" $&shift5
let shift10 = vector(8)
let shift10[0] = ((ts1_eight10 - ts1_zero10) - (tp1_eight10 - tp1_zero10)) * 1e12
let shift10[1] = ((ts2_eight10 - ts2_zero10) - (tp2_eight10 - tp2_zero10)) * 1e12
let shift10[2] = ((ts3_eight10 - ts3_zero10) - (tp3_eight10 - tp3_zero10)) * 1e12
let shift10[3] = ((ts4_eight10 - ts4_zero10) - (tp4_eight10 - tp4_zero10)) * 1e12
let shift10[4] = ((ts5_eight10 - ts5_zero10) - (tp5_eight10 - tp5_zero10)) * 1e12
let shift10[5] = ((ts6_eight10 - ts6_zero10) - (tp6_eight10 - tp6_zero10)) * 1e12
let shift10[6] = ((ts7_eight10 - ts7_zero10) - (tp7_eight10 - tp7_zero10)) * 1e12
let shift10[7] = ((ts8_eight10 - ts8_zero10) - (tp8_eight10 - tp8_zero10)) * 1e12
let lsb10 = ((ts8_zero10 - ts1_zero10) - (tp8_zero10 - tp1_zero10)) * 1e12 / 7
let worst10 = vecmax(abs(shift10)) / lsb10
let dvbn1_10 = (vbn1_eight10 - vbn1_zero10) * 1e3
let dvbn2_10 = (vbn2_eight10 - vbn2_zero10) * 1e3
if lsb10 <= 0
  set failed = 1
end
echo "clka high 10 ns: shift_ps 1..8" $&shift10
let shift50 = vector(8)
let shift50[0] = ((ts1_eight50 - ts1_zero50) - (tp1_eight50 - tp1_zero50)) * 1e12
let shift50[1] = ((ts2_eight50 - ts2_zero50) - (tp2_eight50 - tp2_zero50)) * 1e12
let shift50[2] = ((ts3_eight50 - ts3_zero50) - (tp3_eight50 - tp3_zero50)) * 1e12
let shift50[3] = ((ts4_eight50 - ts4_zero50) - (tp4_eight50 - tp4_zero50)) * 1e12
let shift50[4] = ((ts5_eight50 - ts5_zero50) - (tp5_eight50 - tp5_zero50)) * 1e12
let shift50[5] = ((ts6_eight50 - ts6_zero50) - (tp6_eight50 - tp6_zero50)) * 1e12
let shift50[6] = ((ts7_eight50 - ts7_zero50) - (tp7_eight50 - tp7_zero50)) * 1e12
let shift50[7] = ((ts8_eight50 - ts8_zero50) - (tp8_eight50 - tp8_zero50)) * 1e12
let lsb50 = ((ts8_zero50 - ts1_zero50) - (tp8_zero50 - tp1_zero50)) * 1e12 / 7
let worst50 = vecmax(abs(shift50)) / lsb50
let dvbn1_50 = (vbn1_eight50 - vbn1_zero50) * 1e3
let dvbn2_50 = (vbn2_eight50 - vbn2_zero50) * 1e3
if lsb50 <= 0
  set failed = 1
end
echo "clka high 50 ns: shift_ps 1..8" $&shift50

* FIGURES
if $failed = 1
  echo "carry_measures = failed"
else
  echo "carry_lsb_ps_high5 = $&lsb5"
  echo "carry_worst_lsb_high5 = $&worst5"
  echo "carry_vbn1_mv_high5 = $&dvbn1_5"
  echo "carry_vbn2_mv_high5 = $&dvbn2_5"
  echo "carry_lsb_ps_high10 = $&lsb10"
  echo "carry_worst_lsb_high10 = $&worst10"
  echo "carry_vbn1_mv_high10 = $&dvbn1_10"
  echo "carry_vbn2_mv_high10 = $&dvbn2_10"
  echo "carry_lsb_ps_high50 = $&lsb50"
  echo "carry_worst_lsb_high50 = $&worst50"
  echo "carry_vbn1_mv_high50 = $&dvbn1_50"
  echo "carry_vbn2_mv_high50 = $&dvbn2_50"
end
.endc
.end
