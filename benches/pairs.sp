Eistak stage pair mismatch bench
* Fixed trim near each corner's landing code. clkb lags clka by 3 ns, so both
* edges pass every stage without closing any, and each pair's delay
* difference tau1 - tau2 is its own LSB. Run with mismatch samples.
.include $ROOT/cells/tdc_lines.spice
.include $ROOT/cells/tdc_top.spice
.include $ROOT/benches/system_load.inc

.param code={vdd > 1.85 ? 6 : vdd < 1.75 ? 4 : 5}

vdd vdd 0 {vdd}
Iref iref 0 1u

* TRIM
Vtrim0 trim0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vtrim3 trim3 0 {vdd * floor(code / 8)}

* CLOCK SOURCES
Vclka clka_source 0 pulse(0 {vdd} 2u 50p 50p 10n 20n)
Vclkb clkb_source 0 pulse(0 {vdd} 2.003u 50p 50p 6n 20n)
Rclka clka_source clka 500
Rclkb clkb_source clkb 500
Cclka clka 0 5f
Cclkb clkb 0 5f

xtop clka clkb iref trim0 trim1 trim2 trim3 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 vdd 0 tdc_top

.tran 1n 2.02u 0 1n

.control
set num_threads=1
save v(xtop.xlines.s0) v(xtop.s1) v(xtop.s2) v(xtop.s3) v(xtop.s4) v(xtop.s5) v(xtop.s6) v(xtop.s7) v(xtop.s8) v(xtop.xlines.p0) v(xtop.xlines.p1) v(xtop.xlines.p2) v(xtop.xlines.p3) v(xtop.xlines.p4) v(xtop.xlines.p5) v(xtop.xlines.p6) v(xtop.xlines.p7) v(xtop.xlines.p8) v(vdd)
run
meas tran supply find v(vdd) at=10n
let half = supply / 2
* Delays are taken as trig-targ pairs, because a meas of an absolute time
* keeps only 1 ps at 2 us.
meas tran ds1 trig v(xtop.xlines.s0) val=$&half rise=1 td=2u targ v(xtop.s1) val=$&half rise=1 td=2u
meas tran dp1 trig v(xtop.xlines.p0) val=$&half rise=1 td=2u targ v(xtop.xlines.p1) val=$&half rise=1 td=2u
meas tran ds2 trig v(xtop.s1) val=$&half rise=1 td=2u targ v(xtop.s2) val=$&half rise=1 td=2u
meas tran dp2 trig v(xtop.xlines.p1) val=$&half rise=1 td=2u targ v(xtop.xlines.p2) val=$&half rise=1 td=2u
meas tran ds3 trig v(xtop.s2) val=$&half rise=1 td=2u targ v(xtop.s3) val=$&half rise=1 td=2u
meas tran dp3 trig v(xtop.xlines.p2) val=$&half rise=1 td=2u targ v(xtop.xlines.p3) val=$&half rise=1 td=2u
meas tran ds4 trig v(xtop.s3) val=$&half rise=1 td=2u targ v(xtop.s4) val=$&half rise=1 td=2u
meas tran dp4 trig v(xtop.xlines.p3) val=$&half rise=1 td=2u targ v(xtop.xlines.p4) val=$&half rise=1 td=2u
meas tran ds5 trig v(xtop.s4) val=$&half rise=1 td=2u targ v(xtop.s5) val=$&half rise=1 td=2u
meas tran dp5 trig v(xtop.xlines.p4) val=$&half rise=1 td=2u targ v(xtop.xlines.p5) val=$&half rise=1 td=2u
meas tran ds6 trig v(xtop.s5) val=$&half rise=1 td=2u targ v(xtop.s6) val=$&half rise=1 td=2u
meas tran dp6 trig v(xtop.xlines.p5) val=$&half rise=1 td=2u targ v(xtop.xlines.p6) val=$&half rise=1 td=2u
meas tran ds7 trig v(xtop.s6) val=$&half rise=1 td=2u targ v(xtop.s7) val=$&half rise=1 td=2u
meas tran dp7 trig v(xtop.xlines.p6) val=$&half rise=1 td=2u targ v(xtop.xlines.p7) val=$&half rise=1 td=2u
meas tran ds8 trig v(xtop.s7) val=$&half rise=1 td=2u targ v(xtop.s8) val=$&half rise=1 td=2u
meas tran dp8 trig v(xtop.xlines.p7) val=$&half rise=1 td=2u targ v(xtop.xlines.p8) val=$&half rise=1 td=2u
let lsb1 = (ds1 - dp1) * 1e12
let lsb2 = (ds2 - dp2) * 1e12
let lsb3 = (ds3 - dp3) * 1e12
let lsb4 = (ds4 - dp4) * 1e12
let lsb5 = (ds5 - dp5) * 1e12
let lsb6 = (ds6 - dp6) * 1e12
let lsb7 = (ds7 - dp7) * 1e12
let lsb8 = (ds8 - dp8) * 1e12
let mean = (lsb1 + lsb2 + lsb3 + lsb4 + lsb5 + lsb6 + lsb7 + lsb8) / 8
let deviation = sqrt(((lsb1 - mean)^2 + (lsb2 - mean)^2 + (lsb3 - mean)^2 + (lsb4 - mean)^2 + (lsb5 - mean)^2 + (lsb6 - mean)^2 + (lsb7 - mean)^2 + (lsb8 - mean)^2) / 7)
echo "pair_lsb_ps $&lsb1 $&lsb2 $&lsb3 $&lsb4 $&lsb5 $&lsb6 $&lsb7 $&lsb8"
echo "pair_lsb_mean_ps = $&mean"
echo "pair_lsb_deviation_ps = $&deviation"
echo "pair1_lsb_ps = $&lsb1"
echo "pair4_lsb_ps = $&lsb4"
echo "pair8_lsb_ps = $&lsb8"
.endc
.end
