Eistak bias carry bench
* Each converter runs three frames 100 ns apart: a common frame that reads 4
* in all of them, a history frame that differs, and a free probe frame. The
* common frame sets every hold latch, keeper and bias the same way before the
* history frame, because from the operating point the latches came up in
* different states. A transition's shift is the change of its start arrival
* less that of its stop arrival between two converters. All converters share
* one transient, so their probe frames see the same time steps. A 1 ns
* maximum step places every edge within 0.25 ps (step bench).
.include $ROOT/cells/tdc_lines.spice
.include $ROOT/cells/tdc_top.spice

* Device bypass is turned off, as in the run deck, because with it the start
* bias wandered by up to 1 mV from frame to frame, more than the carry.
.option bypass=0

.param code={vdd > 1.85 ? 6 : (vdd > 1.75 ? 5 : 4)}

vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}

* TRIM
Vtrim0 trim0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vtrim3 trim3 0 {vdd * floor(code / 8)}

* FRAMES
* The common frame has clkb 112 ps after clka, inside code 4 at every
* corner. In the history frame a frame reading 0 has clkb high 1 ns before
* clka, and a frame reading 8 with a stop edge has it 3 ns after clka, past
* the end of the start line. The probe frame is free, with clkb 3 ns after clka.

* FRAME READING 0, CLKA HIGH 5 NS
Vclka_zero5 clka_source_zero5 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 105n 0 105.05n {vdd} 110n {vdd} 110.05n 0 205n 0 205.05n {vdd})
Vclkb_zero5 clkb_source_zero5 0 pwl(0 0 5.112n 0 5.162n {vdd} 11n {vdd} 11.05n 0 104n 0 104.05n {vdd} 111n {vdd} 111.05n 0 208n 0 208.05n {vdd})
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

* FRAME READING 8 WITHOUT A STOP EDGE, CLKA HIGH 5 NS
Vclka_eight5 clka_source_eight5 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 105n 0 105.05n {vdd} 110n {vdd} 110.05n 0 205n 0 205.05n {vdd})
Vclkb_eight5 clkb_source_eight5 0 pwl(0 0 5.112n 0 5.162n {vdd} 11n {vdd} 11.05n 0 208n 0 208.05n {vdd})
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

* FRAME READING 8 WITH A STOP EDGE, CLKA HIGH 5 NS
Vclka_stop5 clka_source_stop5 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 105n 0 105.05n {vdd} 110n {vdd} 110.05n 0 205n 0 205.05n {vdd})
Vclkb_stop5 clkb_source_stop5 0 pwl(0 0 5.112n 0 5.162n {vdd} 11n {vdd} 11.05n 0 108n 0 108.05n {vdd} 111n {vdd} 111.05n 0 208n 0 208.05n {vdd})
Rclka_stop5 clka_source_stop5 clka_stop5 500
Rclkb_stop5 clkb_source_stop5 clkb_stop5 500
Cclka_stop5 clka_stop5 0 5f
Cclkb_stop5 clkb_stop5 0 5f
Iref_stop5 iref_stop5 0 1u
xstop5 clka_stop5 clkb_stop5 iref_stop5 trim0 trim1 trim2 trim3 therm0_stop5 therm1_stop5 therm2_stop5 therm3_stop5 therm4_stop5 therm5_stop5 therm6_stop5 therm7_stop5 vdd 0 tdc_top
xload0_stop5 therm0_stop5 0 0 vdd_load vdd_load load0_stop5 sky130_fd_sc_hd__buf_2
xload1_stop5 therm1_stop5 0 0 vdd_load vdd_load load1_stop5 sky130_fd_sc_hd__buf_2
xload2_stop5 therm2_stop5 0 0 vdd_load vdd_load load2_stop5 sky130_fd_sc_hd__buf_2
xload3_stop5 therm3_stop5 0 0 vdd_load vdd_load load3_stop5 sky130_fd_sc_hd__buf_2
xload4_stop5 therm4_stop5 0 0 vdd_load vdd_load load4_stop5 sky130_fd_sc_hd__buf_2
xload5_stop5 therm5_stop5 0 0 vdd_load vdd_load load5_stop5 sky130_fd_sc_hd__buf_2
xload6_stop5 therm6_stop5 0 0 vdd_load vdd_load load6_stop5 sky130_fd_sc_hd__buf_2
xload7_stop5 therm7_stop5 0 0 vdd_load vdd_load load7_stop5 sky130_fd_sc_hd__buf_2

* FRAME READING 0, CLKA HIGH 50 NS
Vclka_zero50 clka_source_zero50 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 105n 0 105.05n {vdd} 155n {vdd} 155.05n 0 205n 0 205.05n {vdd})
Vclkb_zero50 clkb_source_zero50 0 pwl(0 0 5.112n 0 5.162n {vdd} 11n {vdd} 11.05n 0 104n 0 104.05n {vdd} 156n {vdd} 156.05n 0 208n 0 208.05n {vdd})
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

* FRAME READING 8 WITHOUT A STOP EDGE, CLKA HIGH 50 NS
Vclka_eight50 clka_source_eight50 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 105n 0 105.05n {vdd} 155n {vdd} 155.05n 0 205n 0 205.05n {vdd})
Vclkb_eight50 clkb_source_eight50 0 pwl(0 0 5.112n 0 5.162n {vdd} 11n {vdd} 11.05n 0 208n 0 208.05n {vdd})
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
save v(vdd) v(xzero5.vbn1) v(xzero5.vbn2) v(clka_zero5) v(clkb_zero5) v(xzero5.s1) v(xzero5.s2) v(xzero5.s3) v(xzero5.s4) v(xzero5.s5) v(xzero5.s6) v(xzero5.s7) v(xzero5.s8) v(xzero5.xlines.p1) v(xzero5.xlines.p2) v(xzero5.xlines.p3) v(xzero5.xlines.p4) v(xzero5.xlines.p5) v(xzero5.xlines.p6) v(xzero5.xlines.p7) v(xzero5.xlines.p8) v(therm0_zero5) v(therm1_zero5) v(therm2_zero5) v(therm3_zero5) v(therm4_zero5) v(therm5_zero5) v(therm6_zero5) v(therm7_zero5) v(xeight5.vbn1) v(xeight5.vbn2) v(clka_eight5) v(clkb_eight5) v(xeight5.s1) v(xeight5.s2) v(xeight5.s3) v(xeight5.s4) v(xeight5.s5) v(xeight5.s6) v(xeight5.s7) v(xeight5.s8) v(xeight5.xlines.p1) v(xeight5.xlines.p2) v(xeight5.xlines.p3) v(xeight5.xlines.p4) v(xeight5.xlines.p5) v(xeight5.xlines.p6) v(xeight5.xlines.p7) v(xeight5.xlines.p8) v(therm0_eight5) v(therm1_eight5) v(therm2_eight5) v(therm3_eight5) v(therm4_eight5) v(therm5_eight5) v(therm6_eight5) v(therm7_eight5) v(xstop5.vbn1) v(xstop5.vbn2) v(clka_stop5) v(clkb_stop5) v(xstop5.s1) v(xstop5.s2) v(xstop5.s3) v(xstop5.s4) v(xstop5.s5) v(xstop5.s6) v(xstop5.s7) v(xstop5.s8) v(xstop5.xlines.p1) v(xstop5.xlines.p2) v(xstop5.xlines.p3) v(xstop5.xlines.p4) v(xstop5.xlines.p5) v(xstop5.xlines.p6) v(xstop5.xlines.p7) v(xstop5.xlines.p8) v(therm0_stop5) v(therm1_stop5) v(therm2_stop5) v(therm3_stop5) v(therm4_stop5) v(therm5_stop5) v(therm6_stop5) v(therm7_stop5) v(xzero50.vbn1) v(xzero50.vbn2) v(clka_zero50) v(clkb_zero50) v(xzero50.s1) v(xzero50.s2) v(xzero50.s3) v(xzero50.s4) v(xzero50.s5) v(xzero50.s6) v(xzero50.s7) v(xzero50.s8) v(xzero50.xlines.p1) v(xzero50.xlines.p2) v(xzero50.xlines.p3) v(xzero50.xlines.p4) v(xzero50.xlines.p5) v(xzero50.xlines.p6) v(xzero50.xlines.p7) v(xzero50.xlines.p8) v(therm0_zero50) v(therm1_zero50) v(therm2_zero50) v(therm3_zero50) v(therm4_zero50) v(therm5_zero50) v(therm6_zero50) v(therm7_zero50) v(xeight50.vbn1) v(xeight50.vbn2) v(clka_eight50) v(clkb_eight50) v(xeight50.s1) v(xeight50.s2) v(xeight50.s3) v(xeight50.s4) v(xeight50.s5) v(xeight50.s6) v(xeight50.s7) v(xeight50.s8) v(xeight50.xlines.p1) v(xeight50.xlines.p2) v(xeight50.xlines.p3) v(xeight50.xlines.p4) v(xeight50.xlines.p5) v(xeight50.xlines.p6) v(xeight50.xlines.p7) v(xeight50.xlines.p8) v(therm0_eight50) v(therm1_eight50) v(therm2_eight50) v(therm3_eight50) v(therm4_eight50) v(therm5_eight50) v(therm6_eight50) v(therm7_eight50)
tran 1n 211n
meas tran supply find v(vdd) at=1n
let half = supply / 2
set failed = 0

* CODES READ
* Each hold latch is read at 50 ns and 180 ns, long after the strobes of the
* common and history frames.
meas tran common0_zero5 find v(therm0_zero5) at=50n
meas tran common1_zero5 find v(therm1_zero5) at=50n
meas tran common2_zero5 find v(therm2_zero5) at=50n
meas tran common3_zero5 find v(therm3_zero5) at=50n
meas tran common4_zero5 find v(therm4_zero5) at=50n
meas tran common5_zero5 find v(therm5_zero5) at=50n
meas tran common6_zero5 find v(therm6_zero5) at=50n
meas tran common7_zero5 find v(therm7_zero5) at=50n
let common_zero5 = (common0_zero5 gt half) + (common1_zero5 gt half) + (common2_zero5 gt half) + (common3_zero5 gt half) + (common4_zero5 gt half) + (common5_zero5 gt half) + (common6_zero5 gt half) + (common7_zero5 gt half)
meas tran history0_zero5 find v(therm0_zero5) at=180n
meas tran history1_zero5 find v(therm1_zero5) at=180n
meas tran history2_zero5 find v(therm2_zero5) at=180n
meas tran history3_zero5 find v(therm3_zero5) at=180n
meas tran history4_zero5 find v(therm4_zero5) at=180n
meas tran history5_zero5 find v(therm5_zero5) at=180n
meas tran history6_zero5 find v(therm6_zero5) at=180n
meas tran history7_zero5 find v(therm7_zero5) at=180n
let history_zero5 = (history0_zero5 gt half) + (history1_zero5 gt half) + (history2_zero5 gt half) + (history3_zero5 gt half) + (history4_zero5 gt half) + (history5_zero5 gt half) + (history6_zero5 gt half) + (history7_zero5 gt half)
meas tran common0_eight5 find v(therm0_eight5) at=50n
meas tran common1_eight5 find v(therm1_eight5) at=50n
meas tran common2_eight5 find v(therm2_eight5) at=50n
meas tran common3_eight5 find v(therm3_eight5) at=50n
meas tran common4_eight5 find v(therm4_eight5) at=50n
meas tran common5_eight5 find v(therm5_eight5) at=50n
meas tran common6_eight5 find v(therm6_eight5) at=50n
meas tran common7_eight5 find v(therm7_eight5) at=50n
let common_eight5 = (common0_eight5 gt half) + (common1_eight5 gt half) + (common2_eight5 gt half) + (common3_eight5 gt half) + (common4_eight5 gt half) + (common5_eight5 gt half) + (common6_eight5 gt half) + (common7_eight5 gt half)
meas tran history0_eight5 find v(therm0_eight5) at=180n
meas tran history1_eight5 find v(therm1_eight5) at=180n
meas tran history2_eight5 find v(therm2_eight5) at=180n
meas tran history3_eight5 find v(therm3_eight5) at=180n
meas tran history4_eight5 find v(therm4_eight5) at=180n
meas tran history5_eight5 find v(therm5_eight5) at=180n
meas tran history6_eight5 find v(therm6_eight5) at=180n
meas tran history7_eight5 find v(therm7_eight5) at=180n
let history_eight5 = (history0_eight5 gt half) + (history1_eight5 gt half) + (history2_eight5 gt half) + (history3_eight5 gt half) + (history4_eight5 gt half) + (history5_eight5 gt half) + (history6_eight5 gt half) + (history7_eight5 gt half)
meas tran common0_stop5 find v(therm0_stop5) at=50n
meas tran common1_stop5 find v(therm1_stop5) at=50n
meas tran common2_stop5 find v(therm2_stop5) at=50n
meas tran common3_stop5 find v(therm3_stop5) at=50n
meas tran common4_stop5 find v(therm4_stop5) at=50n
meas tran common5_stop5 find v(therm5_stop5) at=50n
meas tran common6_stop5 find v(therm6_stop5) at=50n
meas tran common7_stop5 find v(therm7_stop5) at=50n
let common_stop5 = (common0_stop5 gt half) + (common1_stop5 gt half) + (common2_stop5 gt half) + (common3_stop5 gt half) + (common4_stop5 gt half) + (common5_stop5 gt half) + (common6_stop5 gt half) + (common7_stop5 gt half)
meas tran history0_stop5 find v(therm0_stop5) at=180n
meas tran history1_stop5 find v(therm1_stop5) at=180n
meas tran history2_stop5 find v(therm2_stop5) at=180n
meas tran history3_stop5 find v(therm3_stop5) at=180n
meas tran history4_stop5 find v(therm4_stop5) at=180n
meas tran history5_stop5 find v(therm5_stop5) at=180n
meas tran history6_stop5 find v(therm6_stop5) at=180n
meas tran history7_stop5 find v(therm7_stop5) at=180n
let history_stop5 = (history0_stop5 gt half) + (history1_stop5 gt half) + (history2_stop5 gt half) + (history3_stop5 gt half) + (history4_stop5 gt half) + (history5_stop5 gt half) + (history6_stop5 gt half) + (history7_stop5 gt half)
meas tran common0_zero50 find v(therm0_zero50) at=50n
meas tran common1_zero50 find v(therm1_zero50) at=50n
meas tran common2_zero50 find v(therm2_zero50) at=50n
meas tran common3_zero50 find v(therm3_zero50) at=50n
meas tran common4_zero50 find v(therm4_zero50) at=50n
meas tran common5_zero50 find v(therm5_zero50) at=50n
meas tran common6_zero50 find v(therm6_zero50) at=50n
meas tran common7_zero50 find v(therm7_zero50) at=50n
let common_zero50 = (common0_zero50 gt half) + (common1_zero50 gt half) + (common2_zero50 gt half) + (common3_zero50 gt half) + (common4_zero50 gt half) + (common5_zero50 gt half) + (common6_zero50 gt half) + (common7_zero50 gt half)
meas tran history0_zero50 find v(therm0_zero50) at=180n
meas tran history1_zero50 find v(therm1_zero50) at=180n
meas tran history2_zero50 find v(therm2_zero50) at=180n
meas tran history3_zero50 find v(therm3_zero50) at=180n
meas tran history4_zero50 find v(therm4_zero50) at=180n
meas tran history5_zero50 find v(therm5_zero50) at=180n
meas tran history6_zero50 find v(therm6_zero50) at=180n
meas tran history7_zero50 find v(therm7_zero50) at=180n
let history_zero50 = (history0_zero50 gt half) + (history1_zero50 gt half) + (history2_zero50 gt half) + (history3_zero50 gt half) + (history4_zero50 gt half) + (history5_zero50 gt half) + (history6_zero50 gt half) + (history7_zero50 gt half)
meas tran common0_eight50 find v(therm0_eight50) at=50n
meas tran common1_eight50 find v(therm1_eight50) at=50n
meas tran common2_eight50 find v(therm2_eight50) at=50n
meas tran common3_eight50 find v(therm3_eight50) at=50n
meas tran common4_eight50 find v(therm4_eight50) at=50n
meas tran common5_eight50 find v(therm5_eight50) at=50n
meas tran common6_eight50 find v(therm6_eight50) at=50n
meas tran common7_eight50 find v(therm7_eight50) at=50n
let common_eight50 = (common0_eight50 gt half) + (common1_eight50 gt half) + (common2_eight50 gt half) + (common3_eight50 gt half) + (common4_eight50 gt half) + (common5_eight50 gt half) + (common6_eight50 gt half) + (common7_eight50 gt half)
meas tran history0_eight50 find v(therm0_eight50) at=180n
meas tran history1_eight50 find v(therm1_eight50) at=180n
meas tran history2_eight50 find v(therm2_eight50) at=180n
meas tran history3_eight50 find v(therm3_eight50) at=180n
meas tran history4_eight50 find v(therm4_eight50) at=180n
meas tran history5_eight50 find v(therm5_eight50) at=180n
meas tran history6_eight50 find v(therm6_eight50) at=180n
meas tran history7_eight50 find v(therm7_eight50) at=180n
let history_eight50 = (history0_eight50 gt half) + (history1_eight50 gt half) + (history2_eight50 gt half) + (history3_eight50 gt half) + (history4_eight50 gt half) + (history5_eight50 gt half) + (history6_eight50 gt half) + (history7_eight50 gt half)
let common_code = common_zero5
if common_zero5 ne common_code
  set failed = 1
end
if common_eight5 ne common_code
  set failed = 1
end
if common_stop5 ne common_code
  set failed = 1
end
if common_zero50 ne common_code
  set failed = 1
end
if common_eight50 ne common_code
  set failed = 1
end
if history_zero5 ne 0
  set failed = 1
end
if history_eight5 ne 8
  set failed = 1
end
if history_stop5 ne 8
  set failed = 1
end
if history_zero50 ne 0
  set failed = 1
end
if history_eight50 ne 8
  set failed = 1
end

* ARRIVALS IN THE PROBE FRAME
* Start arrivals from clka, stop arrivals from clkb, each from 204 ns.
meas tran vbn1_zero5 find v(xzero5.vbn1) at=204.9n
meas tran vbn2_zero5 find v(xzero5.vbn2) at=204.9n
meas tran ts1_zero5 trig v(clka_zero5) val=$&half rise=1 td=204n targ v(xzero5.s1) val=$&half rise=1 td=204n
meas tran tp1_zero5 trig v(clkb_zero5) val=$&half rise=1 td=204n targ v(xzero5.xlines.p1) val=$&half rise=1 td=204n
meas tran ts2_zero5 trig v(clka_zero5) val=$&half rise=1 td=204n targ v(xzero5.s2) val=$&half rise=1 td=204n
meas tran tp2_zero5 trig v(clkb_zero5) val=$&half rise=1 td=204n targ v(xzero5.xlines.p2) val=$&half rise=1 td=204n
meas tran ts3_zero5 trig v(clka_zero5) val=$&half rise=1 td=204n targ v(xzero5.s3) val=$&half rise=1 td=204n
meas tran tp3_zero5 trig v(clkb_zero5) val=$&half rise=1 td=204n targ v(xzero5.xlines.p3) val=$&half rise=1 td=204n
meas tran ts4_zero5 trig v(clka_zero5) val=$&half rise=1 td=204n targ v(xzero5.s4) val=$&half rise=1 td=204n
meas tran tp4_zero5 trig v(clkb_zero5) val=$&half rise=1 td=204n targ v(xzero5.xlines.p4) val=$&half rise=1 td=204n
meas tran ts5_zero5 trig v(clka_zero5) val=$&half rise=1 td=204n targ v(xzero5.s5) val=$&half rise=1 td=204n
meas tran tp5_zero5 trig v(clkb_zero5) val=$&half rise=1 td=204n targ v(xzero5.xlines.p5) val=$&half rise=1 td=204n
meas tran ts6_zero5 trig v(clka_zero5) val=$&half rise=1 td=204n targ v(xzero5.s6) val=$&half rise=1 td=204n
meas tran tp6_zero5 trig v(clkb_zero5) val=$&half rise=1 td=204n targ v(xzero5.xlines.p6) val=$&half rise=1 td=204n
meas tran ts7_zero5 trig v(clka_zero5) val=$&half rise=1 td=204n targ v(xzero5.s7) val=$&half rise=1 td=204n
meas tran tp7_zero5 trig v(clkb_zero5) val=$&half rise=1 td=204n targ v(xzero5.xlines.p7) val=$&half rise=1 td=204n
meas tran ts8_zero5 trig v(clka_zero5) val=$&half rise=1 td=204n targ v(xzero5.s8) val=$&half rise=1 td=204n
meas tran tp8_zero5 trig v(clkb_zero5) val=$&half rise=1 td=204n targ v(xzero5.xlines.p8) val=$&half rise=1 td=204n
let ts_zero5 = vector(8)
let tp_zero5 = vector(8)
let ts_zero5[0] = ts1_zero5 * 1e12
let tp_zero5[0] = tp1_zero5 * 1e12
let ts_zero5[1] = ts2_zero5 * 1e12
let tp_zero5[1] = tp2_zero5 * 1e12
let ts_zero5[2] = ts3_zero5 * 1e12
let tp_zero5[2] = tp3_zero5 * 1e12
let ts_zero5[3] = ts4_zero5 * 1e12
let tp_zero5[3] = tp4_zero5 * 1e12
let ts_zero5[4] = ts5_zero5 * 1e12
let tp_zero5[4] = tp5_zero5 * 1e12
let ts_zero5[5] = ts6_zero5 * 1e12
let tp_zero5[5] = tp6_zero5 * 1e12
let ts_zero5[6] = ts7_zero5 * 1e12
let tp_zero5[6] = tp7_zero5 * 1e12
let ts_zero5[7] = ts8_zero5 * 1e12
let tp_zero5[7] = tp8_zero5 * 1e12
if vecmin(ts_zero5) <= 0 or vecmin(tp_zero5) <= 0
  set failed = 1
end
meas tran vbn1_eight5 find v(xeight5.vbn1) at=204.9n
meas tran vbn2_eight5 find v(xeight5.vbn2) at=204.9n
meas tran ts1_eight5 trig v(clka_eight5) val=$&half rise=1 td=204n targ v(xeight5.s1) val=$&half rise=1 td=204n
meas tran tp1_eight5 trig v(clkb_eight5) val=$&half rise=1 td=204n targ v(xeight5.xlines.p1) val=$&half rise=1 td=204n
meas tran ts2_eight5 trig v(clka_eight5) val=$&half rise=1 td=204n targ v(xeight5.s2) val=$&half rise=1 td=204n
meas tran tp2_eight5 trig v(clkb_eight5) val=$&half rise=1 td=204n targ v(xeight5.xlines.p2) val=$&half rise=1 td=204n
meas tran ts3_eight5 trig v(clka_eight5) val=$&half rise=1 td=204n targ v(xeight5.s3) val=$&half rise=1 td=204n
meas tran tp3_eight5 trig v(clkb_eight5) val=$&half rise=1 td=204n targ v(xeight5.xlines.p3) val=$&half rise=1 td=204n
meas tran ts4_eight5 trig v(clka_eight5) val=$&half rise=1 td=204n targ v(xeight5.s4) val=$&half rise=1 td=204n
meas tran tp4_eight5 trig v(clkb_eight5) val=$&half rise=1 td=204n targ v(xeight5.xlines.p4) val=$&half rise=1 td=204n
meas tran ts5_eight5 trig v(clka_eight5) val=$&half rise=1 td=204n targ v(xeight5.s5) val=$&half rise=1 td=204n
meas tran tp5_eight5 trig v(clkb_eight5) val=$&half rise=1 td=204n targ v(xeight5.xlines.p5) val=$&half rise=1 td=204n
meas tran ts6_eight5 trig v(clka_eight5) val=$&half rise=1 td=204n targ v(xeight5.s6) val=$&half rise=1 td=204n
meas tran tp6_eight5 trig v(clkb_eight5) val=$&half rise=1 td=204n targ v(xeight5.xlines.p6) val=$&half rise=1 td=204n
meas tran ts7_eight5 trig v(clka_eight5) val=$&half rise=1 td=204n targ v(xeight5.s7) val=$&half rise=1 td=204n
meas tran tp7_eight5 trig v(clkb_eight5) val=$&half rise=1 td=204n targ v(xeight5.xlines.p7) val=$&half rise=1 td=204n
meas tran ts8_eight5 trig v(clka_eight5) val=$&half rise=1 td=204n targ v(xeight5.s8) val=$&half rise=1 td=204n
meas tran tp8_eight5 trig v(clkb_eight5) val=$&half rise=1 td=204n targ v(xeight5.xlines.p8) val=$&half rise=1 td=204n
let ts_eight5 = vector(8)
let tp_eight5 = vector(8)
let ts_eight5[0] = ts1_eight5 * 1e12
let tp_eight5[0] = tp1_eight5 * 1e12
let ts_eight5[1] = ts2_eight5 * 1e12
let tp_eight5[1] = tp2_eight5 * 1e12
let ts_eight5[2] = ts3_eight5 * 1e12
let tp_eight5[2] = tp3_eight5 * 1e12
let ts_eight5[3] = ts4_eight5 * 1e12
let tp_eight5[3] = tp4_eight5 * 1e12
let ts_eight5[4] = ts5_eight5 * 1e12
let tp_eight5[4] = tp5_eight5 * 1e12
let ts_eight5[5] = ts6_eight5 * 1e12
let tp_eight5[5] = tp6_eight5 * 1e12
let ts_eight5[6] = ts7_eight5 * 1e12
let tp_eight5[6] = tp7_eight5 * 1e12
let ts_eight5[7] = ts8_eight5 * 1e12
let tp_eight5[7] = tp8_eight5 * 1e12
if vecmin(ts_eight5) <= 0 or vecmin(tp_eight5) <= 0
  set failed = 1
end
meas tran vbn1_stop5 find v(xstop5.vbn1) at=204.9n
meas tran vbn2_stop5 find v(xstop5.vbn2) at=204.9n
meas tran ts1_stop5 trig v(clka_stop5) val=$&half rise=1 td=204n targ v(xstop5.s1) val=$&half rise=1 td=204n
meas tran tp1_stop5 trig v(clkb_stop5) val=$&half rise=1 td=204n targ v(xstop5.xlines.p1) val=$&half rise=1 td=204n
meas tran ts2_stop5 trig v(clka_stop5) val=$&half rise=1 td=204n targ v(xstop5.s2) val=$&half rise=1 td=204n
meas tran tp2_stop5 trig v(clkb_stop5) val=$&half rise=1 td=204n targ v(xstop5.xlines.p2) val=$&half rise=1 td=204n
meas tran ts3_stop5 trig v(clka_stop5) val=$&half rise=1 td=204n targ v(xstop5.s3) val=$&half rise=1 td=204n
meas tran tp3_stop5 trig v(clkb_stop5) val=$&half rise=1 td=204n targ v(xstop5.xlines.p3) val=$&half rise=1 td=204n
meas tran ts4_stop5 trig v(clka_stop5) val=$&half rise=1 td=204n targ v(xstop5.s4) val=$&half rise=1 td=204n
meas tran tp4_stop5 trig v(clkb_stop5) val=$&half rise=1 td=204n targ v(xstop5.xlines.p4) val=$&half rise=1 td=204n
meas tran ts5_stop5 trig v(clka_stop5) val=$&half rise=1 td=204n targ v(xstop5.s5) val=$&half rise=1 td=204n
meas tran tp5_stop5 trig v(clkb_stop5) val=$&half rise=1 td=204n targ v(xstop5.xlines.p5) val=$&half rise=1 td=204n
meas tran ts6_stop5 trig v(clka_stop5) val=$&half rise=1 td=204n targ v(xstop5.s6) val=$&half rise=1 td=204n
meas tran tp6_stop5 trig v(clkb_stop5) val=$&half rise=1 td=204n targ v(xstop5.xlines.p6) val=$&half rise=1 td=204n
meas tran ts7_stop5 trig v(clka_stop5) val=$&half rise=1 td=204n targ v(xstop5.s7) val=$&half rise=1 td=204n
meas tran tp7_stop5 trig v(clkb_stop5) val=$&half rise=1 td=204n targ v(xstop5.xlines.p7) val=$&half rise=1 td=204n
meas tran ts8_stop5 trig v(clka_stop5) val=$&half rise=1 td=204n targ v(xstop5.s8) val=$&half rise=1 td=204n
meas tran tp8_stop5 trig v(clkb_stop5) val=$&half rise=1 td=204n targ v(xstop5.xlines.p8) val=$&half rise=1 td=204n
let ts_stop5 = vector(8)
let tp_stop5 = vector(8)
let ts_stop5[0] = ts1_stop5 * 1e12
let tp_stop5[0] = tp1_stop5 * 1e12
let ts_stop5[1] = ts2_stop5 * 1e12
let tp_stop5[1] = tp2_stop5 * 1e12
let ts_stop5[2] = ts3_stop5 * 1e12
let tp_stop5[2] = tp3_stop5 * 1e12
let ts_stop5[3] = ts4_stop5 * 1e12
let tp_stop5[3] = tp4_stop5 * 1e12
let ts_stop5[4] = ts5_stop5 * 1e12
let tp_stop5[4] = tp5_stop5 * 1e12
let ts_stop5[5] = ts6_stop5 * 1e12
let tp_stop5[5] = tp6_stop5 * 1e12
let ts_stop5[6] = ts7_stop5 * 1e12
let tp_stop5[6] = tp7_stop5 * 1e12
let ts_stop5[7] = ts8_stop5 * 1e12
let tp_stop5[7] = tp8_stop5 * 1e12
if vecmin(ts_stop5) <= 0 or vecmin(tp_stop5) <= 0
  set failed = 1
end
meas tran vbn1_zero50 find v(xzero50.vbn1) at=204.9n
meas tran vbn2_zero50 find v(xzero50.vbn2) at=204.9n
meas tran ts1_zero50 trig v(clka_zero50) val=$&half rise=1 td=204n targ v(xzero50.s1) val=$&half rise=1 td=204n
meas tran tp1_zero50 trig v(clkb_zero50) val=$&half rise=1 td=204n targ v(xzero50.xlines.p1) val=$&half rise=1 td=204n
meas tran ts2_zero50 trig v(clka_zero50) val=$&half rise=1 td=204n targ v(xzero50.s2) val=$&half rise=1 td=204n
meas tran tp2_zero50 trig v(clkb_zero50) val=$&half rise=1 td=204n targ v(xzero50.xlines.p2) val=$&half rise=1 td=204n
meas tran ts3_zero50 trig v(clka_zero50) val=$&half rise=1 td=204n targ v(xzero50.s3) val=$&half rise=1 td=204n
meas tran tp3_zero50 trig v(clkb_zero50) val=$&half rise=1 td=204n targ v(xzero50.xlines.p3) val=$&half rise=1 td=204n
meas tran ts4_zero50 trig v(clka_zero50) val=$&half rise=1 td=204n targ v(xzero50.s4) val=$&half rise=1 td=204n
meas tran tp4_zero50 trig v(clkb_zero50) val=$&half rise=1 td=204n targ v(xzero50.xlines.p4) val=$&half rise=1 td=204n
meas tran ts5_zero50 trig v(clka_zero50) val=$&half rise=1 td=204n targ v(xzero50.s5) val=$&half rise=1 td=204n
meas tran tp5_zero50 trig v(clkb_zero50) val=$&half rise=1 td=204n targ v(xzero50.xlines.p5) val=$&half rise=1 td=204n
meas tran ts6_zero50 trig v(clka_zero50) val=$&half rise=1 td=204n targ v(xzero50.s6) val=$&half rise=1 td=204n
meas tran tp6_zero50 trig v(clkb_zero50) val=$&half rise=1 td=204n targ v(xzero50.xlines.p6) val=$&half rise=1 td=204n
meas tran ts7_zero50 trig v(clka_zero50) val=$&half rise=1 td=204n targ v(xzero50.s7) val=$&half rise=1 td=204n
meas tran tp7_zero50 trig v(clkb_zero50) val=$&half rise=1 td=204n targ v(xzero50.xlines.p7) val=$&half rise=1 td=204n
meas tran ts8_zero50 trig v(clka_zero50) val=$&half rise=1 td=204n targ v(xzero50.s8) val=$&half rise=1 td=204n
meas tran tp8_zero50 trig v(clkb_zero50) val=$&half rise=1 td=204n targ v(xzero50.xlines.p8) val=$&half rise=1 td=204n
let ts_zero50 = vector(8)
let tp_zero50 = vector(8)
let ts_zero50[0] = ts1_zero50 * 1e12
let tp_zero50[0] = tp1_zero50 * 1e12
let ts_zero50[1] = ts2_zero50 * 1e12
let tp_zero50[1] = tp2_zero50 * 1e12
let ts_zero50[2] = ts3_zero50 * 1e12
let tp_zero50[2] = tp3_zero50 * 1e12
let ts_zero50[3] = ts4_zero50 * 1e12
let tp_zero50[3] = tp4_zero50 * 1e12
let ts_zero50[4] = ts5_zero50 * 1e12
let tp_zero50[4] = tp5_zero50 * 1e12
let ts_zero50[5] = ts6_zero50 * 1e12
let tp_zero50[5] = tp6_zero50 * 1e12
let ts_zero50[6] = ts7_zero50 * 1e12
let tp_zero50[6] = tp7_zero50 * 1e12
let ts_zero50[7] = ts8_zero50 * 1e12
let tp_zero50[7] = tp8_zero50 * 1e12
if vecmin(ts_zero50) <= 0 or vecmin(tp_zero50) <= 0
  set failed = 1
end
meas tran vbn1_eight50 find v(xeight50.vbn1) at=204.9n
meas tran vbn2_eight50 find v(xeight50.vbn2) at=204.9n
meas tran ts1_eight50 trig v(clka_eight50) val=$&half rise=1 td=204n targ v(xeight50.s1) val=$&half rise=1 td=204n
meas tran tp1_eight50 trig v(clkb_eight50) val=$&half rise=1 td=204n targ v(xeight50.xlines.p1) val=$&half rise=1 td=204n
meas tran ts2_eight50 trig v(clka_eight50) val=$&half rise=1 td=204n targ v(xeight50.s2) val=$&half rise=1 td=204n
meas tran tp2_eight50 trig v(clkb_eight50) val=$&half rise=1 td=204n targ v(xeight50.xlines.p2) val=$&half rise=1 td=204n
meas tran ts3_eight50 trig v(clka_eight50) val=$&half rise=1 td=204n targ v(xeight50.s3) val=$&half rise=1 td=204n
meas tran tp3_eight50 trig v(clkb_eight50) val=$&half rise=1 td=204n targ v(xeight50.xlines.p3) val=$&half rise=1 td=204n
meas tran ts4_eight50 trig v(clka_eight50) val=$&half rise=1 td=204n targ v(xeight50.s4) val=$&half rise=1 td=204n
meas tran tp4_eight50 trig v(clkb_eight50) val=$&half rise=1 td=204n targ v(xeight50.xlines.p4) val=$&half rise=1 td=204n
meas tran ts5_eight50 trig v(clka_eight50) val=$&half rise=1 td=204n targ v(xeight50.s5) val=$&half rise=1 td=204n
meas tran tp5_eight50 trig v(clkb_eight50) val=$&half rise=1 td=204n targ v(xeight50.xlines.p5) val=$&half rise=1 td=204n
meas tran ts6_eight50 trig v(clka_eight50) val=$&half rise=1 td=204n targ v(xeight50.s6) val=$&half rise=1 td=204n
meas tran tp6_eight50 trig v(clkb_eight50) val=$&half rise=1 td=204n targ v(xeight50.xlines.p6) val=$&half rise=1 td=204n
meas tran ts7_eight50 trig v(clka_eight50) val=$&half rise=1 td=204n targ v(xeight50.s7) val=$&half rise=1 td=204n
meas tran tp7_eight50 trig v(clkb_eight50) val=$&half rise=1 td=204n targ v(xeight50.xlines.p7) val=$&half rise=1 td=204n
meas tran ts8_eight50 trig v(clka_eight50) val=$&half rise=1 td=204n targ v(xeight50.s8) val=$&half rise=1 td=204n
meas tran tp8_eight50 trig v(clkb_eight50) val=$&half rise=1 td=204n targ v(xeight50.xlines.p8) val=$&half rise=1 td=204n
let ts_eight50 = vector(8)
let tp_eight50 = vector(8)
let ts_eight50[0] = ts1_eight50 * 1e12
let tp_eight50[0] = tp1_eight50 * 1e12
let ts_eight50[1] = ts2_eight50 * 1e12
let tp_eight50[1] = tp2_eight50 * 1e12
let ts_eight50[2] = ts3_eight50 * 1e12
let tp_eight50[2] = tp3_eight50 * 1e12
let ts_eight50[3] = ts4_eight50 * 1e12
let tp_eight50[3] = tp4_eight50 * 1e12
let ts_eight50[4] = ts5_eight50 * 1e12
let tp_eight50[4] = tp5_eight50 * 1e12
let ts_eight50[5] = ts6_eight50 * 1e12
let tp_eight50[5] = tp6_eight50 * 1e12
let ts_eight50[6] = ts7_eight50 * 1e12
let tp_eight50[6] = tp7_eight50 * 1e12
let ts_eight50[7] = ts8_eight50 * 1e12
let tp_eight50[7] = tp8_eight50 * 1e12
if vecmin(ts_eight50) <= 0 or vecmin(tp_eight50) <= 0
  set failed = 1
end

* SHIFTS
* Transition k lies where the start and stop edges reach stage k together, so
* it moves by the change of the start arrival less that of the stop arrival.
* The LSB is that of the probe frame after the frame reading 0. The start and
* stop parts are also fitted against k. A bias difference changes every stage
* of its line alike and shows in the slope, and the edge buffers and the front
* stage show in the offset.
let stage = vector(8) + 1
let stage_mean = mean(stage)
let stage_spread = mean((stage - stage_mean) * (stage - stage_mean))
let start_high5 = ts_eight5 - ts_zero5
let stop_high5 = tp_eight5 - tp_zero5
let shift_high5 = start_high5 - stop_high5
let lsb_high5 = ((ts_zero5[7] - ts_zero5[0]) - (tp_zero5[7] - tp_zero5[0])) / 7
let worst_high5 = vecmax(abs(shift_high5)) / lsb_high5
let last_high5 = shift_high5[7] / lsb_high5
let start_slope_high5 = mean((stage - stage_mean) * start_high5) / stage_spread
let stop_slope_high5 = mean((stage - stage_mean) * stop_high5) / stage_spread
let start_offset_high5 = mean(start_high5) - start_slope_high5 * stage_mean
let stop_offset_high5 = mean(stop_high5) - stop_slope_high5 * stage_mean
let start_last_high5 = start_high5[7]
let stop_last_high5 = stop_high5[7]
let dvbn1_high5 = (vbn1_eight5 - vbn1_zero5) * 1e3
let dvbn2_high5 = (vbn2_eight5 - vbn2_zero5) * 1e3
if lsb_high5 <= 0
  set failed = 1
end
echo "clka high 5 ns, stop edge only after 0: shift_ps 1..8" $&shift_high5
echo "clka high 5 ns, stop edge only after 0: start_ps 1..8" $&start_high5
echo "clka high 5 ns, stop edge only after 0: stop_ps 1..8" $&stop_high5
let start_stop5 = ts_stop5 - ts_zero5
let stop_stop5 = tp_stop5 - tp_zero5
let shift_stop5 = start_stop5 - stop_stop5
let lsb_stop5 = ((ts_zero5[7] - ts_zero5[0]) - (tp_zero5[7] - tp_zero5[0])) / 7
let worst_stop5 = vecmax(abs(shift_stop5)) / lsb_stop5
let last_stop5 = shift_stop5[7] / lsb_stop5
let start_slope_stop5 = mean((stage - stage_mean) * start_stop5) / stage_spread
let stop_slope_stop5 = mean((stage - stage_mean) * stop_stop5) / stage_spread
let start_offset_stop5 = mean(start_stop5) - start_slope_stop5 * stage_mean
let stop_offset_stop5 = mean(stop_stop5) - stop_slope_stop5 * stage_mean
let start_last_stop5 = start_stop5[7]
let stop_last_stop5 = stop_stop5[7]
let dvbn1_stop5 = (vbn1_stop5 - vbn1_zero5) * 1e3
let dvbn2_stop5 = (vbn2_stop5 - vbn2_zero5) * 1e3
if lsb_stop5 <= 0
  set failed = 1
end
echo "clka high 5 ns, stop edge in both: shift_ps 1..8" $&shift_stop5
echo "clka high 5 ns, stop edge in both: start_ps 1..8" $&start_stop5
echo "clka high 5 ns, stop edge in both: stop_ps 1..8" $&stop_stop5
let start_high50 = ts_eight50 - ts_zero50
let stop_high50 = tp_eight50 - tp_zero50
let shift_high50 = start_high50 - stop_high50
let lsb_high50 = ((ts_zero50[7] - ts_zero50[0]) - (tp_zero50[7] - tp_zero50[0])) / 7
let worst_high50 = vecmax(abs(shift_high50)) / lsb_high50
let last_high50 = shift_high50[7] / lsb_high50
let start_slope_high50 = mean((stage - stage_mean) * start_high50) / stage_spread
let stop_slope_high50 = mean((stage - stage_mean) * stop_high50) / stage_spread
let start_offset_high50 = mean(start_high50) - start_slope_high50 * stage_mean
let stop_offset_high50 = mean(stop_high50) - stop_slope_high50 * stage_mean
let start_last_high50 = start_high50[7]
let stop_last_high50 = stop_high50[7]
let dvbn1_high50 = (vbn1_eight50 - vbn1_zero50) * 1e3
let dvbn2_high50 = (vbn2_eight50 - vbn2_zero50) * 1e3
if lsb_high50 <= 0
  set failed = 1
end
echo "clka high 50 ns, stop edge only after 0: shift_ps 1..8" $&shift_high50
echo "clka high 50 ns, stop edge only after 0: start_ps 1..8" $&start_high50
echo "clka high 50 ns, stop edge only after 0: stop_ps 1..8" $&stop_high50

* FIGURES
if $failed = 1
  echo "carry_measures = failed"
else
  echo "carry_common_code = $&common_code"
  echo "carry_lsb_ps_high5 = $&lsb_high5"
  echo "carry_worst_lsb_high5 = $&worst_high5"
  echo "carry_last_lsb_high5 = $&last_high5"
  echo "carry_start_last_ps_high5 = $&start_last_high5"
  echo "carry_stop_last_ps_high5 = $&stop_last_high5"
  echo "carry_start_slope_ps_high5 = $&start_slope_high5"
  echo "carry_stop_slope_ps_high5 = $&stop_slope_high5"
  echo "carry_start_offset_ps_high5 = $&start_offset_high5"
  echo "carry_stop_offset_ps_high5 = $&stop_offset_high5"
  echo "carry_vbn1_mv_high5 = $&dvbn1_high5"
  echo "carry_vbn2_mv_high5 = $&dvbn2_high5"
  echo "carry_lsb_ps_stop5 = $&lsb_stop5"
  echo "carry_worst_lsb_stop5 = $&worst_stop5"
  echo "carry_last_lsb_stop5 = $&last_stop5"
  echo "carry_start_last_ps_stop5 = $&start_last_stop5"
  echo "carry_stop_last_ps_stop5 = $&stop_last_stop5"
  echo "carry_start_slope_ps_stop5 = $&start_slope_stop5"
  echo "carry_stop_slope_ps_stop5 = $&stop_slope_stop5"
  echo "carry_start_offset_ps_stop5 = $&start_offset_stop5"
  echo "carry_stop_offset_ps_stop5 = $&stop_offset_stop5"
  echo "carry_vbn1_mv_stop5 = $&dvbn1_stop5"
  echo "carry_vbn2_mv_stop5 = $&dvbn2_stop5"
  echo "carry_lsb_ps_high50 = $&lsb_high50"
  echo "carry_worst_lsb_high50 = $&worst_high50"
  echo "carry_last_lsb_high50 = $&last_high50"
  echo "carry_start_last_ps_high50 = $&start_last_high50"
  echo "carry_stop_last_ps_high50 = $&stop_last_high50"
  echo "carry_start_slope_ps_high50 = $&start_slope_high50"
  echo "carry_stop_slope_ps_high50 = $&stop_slope_high50"
  echo "carry_start_offset_ps_high50 = $&start_offset_high50"
  echo "carry_stop_offset_ps_high50 = $&stop_offset_high50"
  echo "carry_vbn1_mv_high50 = $&dvbn1_high50"
  echo "carry_vbn2_mv_high50 = $&dvbn2_high50"
end
.endc
.end
