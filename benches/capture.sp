Eistak capture and soft-close bench
* Fixed trim, no FSM. clkb runs 2 ps slower a period than clka, so the
* interval grows by 2 ps every frame from 100 ps to 238 ps, across transitions
* 5 to 8. The trim code is near each corner's landing code.
.include $ROOT/cells/tdc_lines.spice
.include $ROOT/cells/tdc_top.spice
.include $ROOT/benches/system_load.inc

.param code={vdd > 1.85 ? 6 : vdd < 1.75 ? 4 : 5}
.param first_dt=100p frames=70 period=12n

vdd vdd 0 {vdd}
Iref iref 0 1u

* TRIM
Vtrim0 trim0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vtrim3 trim3 0 {vdd * floor(code / 8)}

* CLOCK SOURCES
* The bias settles for 2 us before the first frame.
Vclka clka_source 0 pulse(0 {vdd} 2u 50p 50p 6n {period})
Vclkb clkb_source 0 pulse(0 {vdd} {2u + first_dt} 50p 50p 5n {period + 2p})
Rclka clka_source clka 500
Rclkb clkb_source clkb 500
Cclka clka 0 5f
Cclkb clkb 0 5f

xtop clka clkb iref trim0 trim1 trim2 trim3 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 vdd 0 tdc_top

.tran 1n {2u + frames * period} 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(xtop.s4) v(xtop.s5) v(xtop.s6) v(xtop.s7) v(xtop.s8) v(xtop.xlines.pn5) v(xtop.xlines.pn6) v(xtop.xlines.pn7) v(xtop.xlines.pn8) v(xtop.strobe)
run

wrdata waves.txt v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(xtop.s4) v(xtop.s5) v(xtop.s6) v(xtop.s7) v(xtop.s8) v(xtop.xlines.pn5) v(xtop.xlines.pn6) v(xtop.xlines.pn7) v(xtop.xlines.pn8) v(xtop.strobe)
.endc
.end
