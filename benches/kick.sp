Eistak bias kick bench
* One free conversion at the landing trim of the kept design, 5 at tt, 4 at ss
* and 6 at ff, told apart by the supply. It runs with the diode bias as
* drawn, then with vbn1 and vbn2 held at their rest values by ideal sources,
* then held 10 mV above rest for the delay sensitivity. clkb lags clka by
* 3 ns, so both edges pass every stage and none is closed. The transient
* starts from the operating point, where the bias is at rest, so clka can
* rise after a short idle.
.include $ROOT/cells/tdc_lines.spice
.include $ROOT/cells/tdc_top.spice
.include $ROOT/benches/system_load.inc

.param code={vdd > 1.85 ? 6 : (vdd > 1.75 ? 5 : 4)}

vdd vdd 0 {vdd}
Iref iref 0 1u

* TRIM
Vtrim0 trim0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vtrim3 trim3 0 {vdd * floor(code / 8)}

* CLOCK SOURCES
Vclka clka_source 0 pwl(0 0 5n 0 5.05n {vdd} 13n {vdd} 13.05n 0)
Vclkb clkb_source 0 pwl(0 0 8n 0 8.05n {vdd})
Rclka clka_source clka 500
Rclkb clkb_source clkb 500
Cclka clka 0 5f
Cclkb clkb 0 5f

xtop clka clkb iref trim0 trim1 trim2 trim3 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 vdd 0 tdc_top

* BIAS HOLD
* The hold resistors are open (1 Tohm) in the diode run and closed (1 mohm)
* in the held runs. The sources are set to the operating point's vbn1 and
* vbn2 before the first run, so at rest they carry no current and the DAC
* current still flows into the diodes.
Vhold1 hold1 0 0
Vhold2 hold2 0 0
Rhold1 hold1 xtop.vbn1 1T
Rhold2 hold2 xtop.vbn2 1T

* IMPEDANCE PROBES
Iprobe1 0 xtop.vbn1 dc 0 ac 0
Iprobe2 0 xtop.vbn2 dc 0 ac 0

.control
set num_threads=1
save v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(xtop.vbn1) v(xtop.vbn2) vhold1#branch vhold2#branch v(xtop.xlines.s0) v(xtop.s1) v(xtop.s2) v(xtop.s3) v(xtop.s4) v(xtop.s5) v(xtop.s6) v(xtop.s7) v(xtop.s8) v(xtop.xlines.p0) v(xtop.xlines.p1) v(xtop.xlines.p2) v(xtop.xlines.p3) v(xtop.xlines.p4) v(xtop.xlines.p5) v(xtop.xlines.p6) v(xtop.xlines.p7) v(xtop.xlines.p8)

* REST BIAS
op
let code = (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3)) / v(vdd)
let rest1 = v(xtop.vbn1)
let rest2 = v(xtop.vbn2)
alter vhold1 dc = rest1
alter vhold2 dc = rest2
set code = "$&code"
set rest_vbn1 = "$&rest1"
set rest_vbn2 = "$&rest2"
echo "rest_v vbn1 $rest_vbn1 vbn2 $rest_vbn2"

* BIAS IMPEDANCE
* A 1 A ac probe on each bias in turn, with the hold open. The low-frequency
* magnitude is the diode bias resistance and the corner gives its time constant.
alter iprobe1 acmag = 1
ac dec 20 1k 10g
meas ac z1 find vm(xtop.vbn1) at=1k
let z1_corner = z1 / sqrt(2)
meas ac f1 when vm(xtop.vbn1)=$&z1_corner
let r1_kohm = z1 / 1e3
let tau1_ns = 1e9 / (2 * pi * f1)
let c1_ff = 1e15 / (2 * pi * f1 * z1)
set r1_kohm = "$&r1_kohm"
set bias1_tau_ns = "$&tau1_ns"
set c1_ff = "$&c1_ff"
alter iprobe1 acmag = 0
alter iprobe2 acmag = 1
ac dec 20 1k 10g
meas ac z2 find vm(xtop.vbn2) at=1k
let z2_corner = z2 / sqrt(2)
meas ac f2 when vm(xtop.vbn2)=$&z2_corner
let r2_kohm = z2 / 1e3
let tau2_ns = 1e9 / (2 * pi * f2)
let c2_ff = 1e15 / (2 * pi * f2 * z2)
set r2_kohm = "$&r2_kohm"
set bias2_tau_ns = "$&tau2_ns"
set c2_ff = "$&c2_ff"
alter iprobe2 acmag = 0

* CONVERSIONS
* Run 0 has the diode bias, run 1 holds it at rest, run 2 holds it 10 mV
* above rest for the delay sensitivity. clka rises at 5 ns and falls at 13 ns.
set failed = 0
foreach run 0 1 2
  if $run = 1
    alter rhold1 = 1m
    alter rhold2 = 1m
  end
  if $run = 2
    alter vhold1 dc = $rest_vbn1 + 0.01
    alter vhold2 dc = $rest_vbn2 + 0.01
  end

  * Steps are held to 5 ps, so that a few ps of delay change is not
  * integration error.
  tran 1p 20n 0 5p

  meas tran supply find v(vdd) at=1n
  let half = supply / 2

  * BIAS
  * Rises are taken from vbn just before clka rises. Its drift from the
  * operating point shows that the idle started at rest.
  let start1 = -1
  let start2 = -1
  let peak1 = -1
  let peak2 = -1
  let low1 = -1
  let low2 = -1
  let left1 = -1
  let left2 = -1
  let reset1 = -1
  let reset2 = -1
  meas tran start1 find v(xtop.vbn1) at=4.9n
  meas tran start2 find v(xtop.vbn2) at=4.9n
  meas tran peak1 max v(xtop.vbn1) from=5n to=12n
  meas tran peak2 max v(xtop.vbn2) from=5n to=12n
  meas tran low1 min v(xtop.vbn1) from=5n to=12n
  meas tran low2 min v(xtop.vbn2) from=5n to=12n
  meas tran left1 find v(xtop.vbn1) at=12n
  meas tran left2 find v(xtop.vbn2) at=12n
  meas tran reset1 find v(xtop.vbn1) at=20n
  meas tran reset2 find v(xtop.vbn2) at=20n
  let drift1_mv = (start1 - $rest_vbn1) * 1e3
  let drift2_mv = (start2 - $rest_vbn2) * 1e3
  let peak1_mv = (peak1 - start1) * 1e3
  let peak2_mv = (peak2 - start2) * 1e3
  let low1_mv = (low1 - start1) * 1e3
  let low2_mv = (low2 - start2) * 1e3
  let left1_mv = (left1 - start1) * 1e3
  let left2_mv = (left2 - start2) * 1e3
  let reset1_mv = (reset1 - start1) * 1e3
  let reset2_mv = (reset2 - start2) * 1e3

  * CHARGE INTO THE HOLD
  let charge1 = integ(vhold1#branch) * 1e15
  let charge2 = integ(vhold2#branch) * 1e15
  meas tran charge1_peak max charge1 from=5n to=12n
  meas tran charge2_peak max charge2 from=5n to=12n
  meas tran charge1_conversion find charge1 at=12n
  meas tran charge2_conversion find charge2 at=12n
  meas tran charge1_frame find charge1 at=20n
  meas tran charge2_frame find charge2 at=20n

  * STAGE DELAYS
  let ds1 = -1
  let ds2 = -1
  let ds3 = -1
  let ds4 = -1
  let ds5 = -1
  let ds6 = -1
  let ds7 = -1
  let ds8 = -1
  let dp1 = -1
  let dp2 = -1
  let dp3 = -1
  let dp4 = -1
  let dp5 = -1
  let dp6 = -1
  let dp7 = -1
  let dp8 = -1
  meas tran ds1 trig v(xtop.xlines.s0) val=$&half rise=1 td=4n targ v(xtop.s1) val=$&half rise=1 td=4n
  meas tran ds2 trig v(xtop.s1) val=$&half rise=1 td=4n targ v(xtop.s2) val=$&half rise=1 td=4n
  meas tran ds3 trig v(xtop.s2) val=$&half rise=1 td=4n targ v(xtop.s3) val=$&half rise=1 td=4n
  meas tran ds4 trig v(xtop.s3) val=$&half rise=1 td=4n targ v(xtop.s4) val=$&half rise=1 td=4n
  meas tran ds5 trig v(xtop.s4) val=$&half rise=1 td=4n targ v(xtop.s5) val=$&half rise=1 td=4n
  meas tran ds6 trig v(xtop.s5) val=$&half rise=1 td=4n targ v(xtop.s6) val=$&half rise=1 td=4n
  meas tran ds7 trig v(xtop.s6) val=$&half rise=1 td=4n targ v(xtop.s7) val=$&half rise=1 td=4n
  meas tran ds8 trig v(xtop.s7) val=$&half rise=1 td=4n targ v(xtop.s8) val=$&half rise=1 td=4n
  meas tran dp1 trig v(xtop.xlines.p0) val=$&half rise=1 td=4n targ v(xtop.xlines.p1) val=$&half rise=1 td=4n
  meas tran dp2 trig v(xtop.xlines.p1) val=$&half rise=1 td=4n targ v(xtop.xlines.p2) val=$&half rise=1 td=4n
  meas tran dp3 trig v(xtop.xlines.p2) val=$&half rise=1 td=4n targ v(xtop.xlines.p3) val=$&half rise=1 td=4n
  meas tran dp4 trig v(xtop.xlines.p3) val=$&half rise=1 td=4n targ v(xtop.xlines.p4) val=$&half rise=1 td=4n
  meas tran dp5 trig v(xtop.xlines.p4) val=$&half rise=1 td=4n targ v(xtop.xlines.p5) val=$&half rise=1 td=4n
  meas tran dp6 trig v(xtop.xlines.p5) val=$&half rise=1 td=4n targ v(xtop.xlines.p6) val=$&half rise=1 td=4n
  meas tran dp7 trig v(xtop.xlines.p6) val=$&half rise=1 td=4n targ v(xtop.xlines.p7) val=$&half rise=1 td=4n
  meas tran dp8 trig v(xtop.xlines.p7) val=$&half rise=1 td=4n targ v(xtop.xlines.p8) val=$&half rise=1 td=4n
  let tau1 = vector(8)
  let tau2 = vector(8)
  let tau1[0] = ds1
  let tau1[1] = ds2
  let tau1[2] = ds3
  let tau1[3] = ds4
  let tau1[4] = ds5
  let tau1[5] = ds6
  let tau1[6] = ds7
  let tau1[7] = ds8
  let tau2[0] = dp1
  let tau2[1] = dp2
  let tau2[2] = dp3
  let tau2[3] = dp4
  let tau2[4] = dp5
  let tau2[5] = dp6
  let tau2[6] = dp7
  let tau2[7] = dp8
  if vecmin(tau1) <= 0 or vecmin(tau2) <= 0 or start1 < 0 or start2 < 0 or peak1 < 0 or peak2 < 0 or low1 < 0 or low2 < 0 or left1 < 0 or left2 < 0 or reset1 < 0 or reset2 < 0
    set failed = 1
  end
  let tau1 = tau1 * 1e12
  let tau2 = tau2 * 1e12
  let lsb = tau1 - tau2
  let tau1_change = tau1[6] - tau1[0]
  let tau2_change = tau2[6] - tau2[0]
  let lsb_first = lsb[0]
  let lsb_last = lsb[6]
  let tau1_inner = mean(tau1[1,6])
  let tau2_inner = mean(tau2[1,6])

  * REPORT
  echo "run $run tau1_ps S1..S8" $&tau1
  echo "run $run tau2_ps P1..P8" $&tau2
  echo "run $run lsb_ps 1..8" $&lsb
  echo "run $run vbn1_mv drift $&drift1_mv peak $&peak1_mv low $&low1_mv left $&left1_mv after_reset $&reset1_mv"
  echo "run $run vbn2_mv drift $&drift2_mv peak $&peak2_mv low $&low2_mv left $&left2_mv after_reset $&reset2_mv"
  echo "run $run charge1_fc peak $&charge1_peak conversion $&charge1_conversion frame $&charge1_frame"
  echo "run $run charge2_fc peak $&charge2_peak conversion $&charge2_conversion frame $&charge2_frame"
  if $run = 0
    set vbn1_peak = "$&peak1_mv"
    set vbn2_peak = "$&peak2_mv"
    set vbn1_left = "$&left1_mv"
    set vbn2_left = "$&left2_mv"
    set vbn1_reset = "$&reset1_mv"
    set vbn2_reset = "$&reset2_mv"
    set tau1_change = "$&tau1_change"
    set tau2_change = "$&tau2_change"
    set lsb_first = "$&lsb_first"
    set lsb_last = "$&lsb_last"
  end
  if $run = 1
    let swing1 = (abs(peak1_mv) + abs(low1_mv) + abs(abs(peak1_mv) - abs(low1_mv))) / 2
    let swing2 = (abs(peak2_mv) + abs(low2_mv) + abs(abs(peak2_mv) - abs(low2_mv))) / 2
    set held_vbn1_swing = "$&swing1"
    set held_vbn2_swing = "$&swing2"
    set held_tau1_change = "$&tau1_change"
    set held_tau2_change = "$&tau2_change"
    set held_lsb_first = "$&lsb_first"
    set held_lsb_last = "$&lsb_last"
    set charge1_conversion = "$&charge1_conversion"
    set charge2_conversion = "$&charge2_conversion"
    set charge1_frame = "$&charge1_frame"
    set charge2_frame = "$&charge2_frame"
    set held_tau1 = "$&tau1_inner"
    set held_tau2 = "$&tau2_inner"
    set held_start1 = "$&start1"
    set held_start2 = "$&start2"
  end
  if $run = 2
    let tau1_per_mv = (tau1_inner - $held_tau1) / ((start1 - $held_start1) * 1e3)
    let tau2_per_mv = (tau2_inner - $held_tau2) / ((start2 - $held_start2) * 1e3)
    set tau1_per_mv = "$&tau1_per_mv"
    set tau2_per_mv = "$&tau2_per_mv"
  end
end

* FIGURES
if $failed = 1
  echo "kick_measures = failed"
else
  echo "trim_code = $code"
  echo "vbn1_peak_mv = $vbn1_peak"
  echo "vbn2_peak_mv = $vbn2_peak"
  echo "vbn1_left_mv = $vbn1_left"
  echo "vbn2_left_mv = $vbn2_left"
  echo "vbn1_after_reset_mv = $vbn1_reset"
  echo "vbn2_after_reset_mv = $vbn2_reset"
  echo "tau1_change_ps = $tau1_change"
  echo "tau2_change_ps = $tau2_change"
  echo "lsb_first_ps = $lsb_first"
  echo "lsb_last_ps = $lsb_last"
  echo "held_tau1_change_ps = $held_tau1_change"
  echo "held_tau2_change_ps = $held_tau2_change"
  echo "held_lsb_first_ps = $held_lsb_first"
  echo "held_lsb_last_ps = $held_lsb_last"
  echo "held_vbn1_swing_mv = $held_vbn1_swing"
  echo "held_vbn2_swing_mv = $held_vbn2_swing"
  echo "vbn1_conversion_charge_fc = $charge1_conversion"
  echo "vbn2_conversion_charge_fc = $charge2_conversion"
  echo "vbn1_frame_charge_fc = $charge1_frame"
  echo "vbn2_frame_charge_fc = $charge2_frame"
  echo "tau1_per_vbn1_ps_per_mv = $tau1_per_mv"
  echo "tau2_per_vbn2_ps_per_mv = $tau2_per_mv"
  echo "vbn1_resistance_kohm = $r1_kohm"
  echo "vbn2_resistance_kohm = $r2_kohm"
  echo "vbn1_capacitance_ff = $c1_ff"
  echo "vbn2_capacitance_ff = $c2_ff"
  echo "vbn1_time_constant_ns = $bias1_tau_ns"
  echo "vbn2_time_constant_ns = $bias2_tau_ns"
end
.endc
.end
