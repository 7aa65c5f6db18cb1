Eistak stage bench
* The lines run inside the converter with their real neighbours, so each
* stage is driven by a stage and loaded by the next. clkb lags clka by 3 ns,
* so both edges pass every stage, once at every trim code. tau1 and tau2 are
* taken over stages 1 to 7, which are loaded alike, and the last stages are
* printed apart. Delays are trig-targ measures, because a meas of an absolute
* time keeps only 1 ps at microseconds.
.include $ROOT/cells/tdc_lines.spice
.include $ROOT/cells/tdc_top.spice

vdd vdd 0 {vdd}
Iref iref 0 1u
Rclka clka_source clka 500
Rclkb clkb_source clkb 500
Cclka clka 0 5f
Cclkb clkb 0 5f
xtop clka clkb iref trim0 trim1 trim2 trim3 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 vdd 0 tdc_top
vload vdd_load 0 {vdd}
xload0 0 therm0 0 0 vdd_load vdd_load load0 sky130_fd_sc_hd__dfxtp_1
xload1 0 therm1 0 0 vdd_load vdd_load load1 sky130_fd_sc_hd__dfxtp_1
xload2 0 therm2 0 0 vdd_load vdd_load load2 sky130_fd_sc_hd__dfxtp_1
xload3 0 therm3 0 0 vdd_load vdd_load load3 sky130_fd_sc_hd__dfxtp_1
xload4 0 therm4 0 0 vdd_load vdd_load load4 sky130_fd_sc_hd__dfxtp_1
xload5 0 therm5 0 0 vdd_load vdd_load load5 sky130_fd_sc_hd__dfxtp_1
xload6 0 therm6 0 0 vdd_load vdd_load load6 sky130_fd_sc_hd__dfxtp_1
xload7 0 therm7 0 0 vdd_load vdd_load load7 sky130_fd_sc_hd__dfxtp_1

* TRIM CODES AND FRAMES
* Code k is held from 0.5k us, and its frame starts 0.4 us later.
Vtrim0 trim0_source 0 pwl(0.0000000000e+00 0 5.0000000000e-07 0 5.0010000000e-07 {vdd} 1.0000000000e-06 {vdd} 1.0001000000e-06 0 1.5000000000e-06 0 1.5001000000e-06 {vdd} 2.0000000000e-06 {vdd} 2.0001000000e-06 0 2.5000000000e-06 0 2.5001000000e-06 {vdd} 3.0000000000e-06 {vdd} 3.0001000000e-06 0 3.5000000000e-06 0 3.5001000000e-06 {vdd} 4.0000000000e-06 {vdd} 4.0001000000e-06 0 4.5000000000e-06 0 4.5001000000e-06 {vdd} 5.0000000000e-06 {vdd} 5.0001000000e-06 0 5.5000000000e-06 0 5.5001000000e-06 {vdd} 6.0000000000e-06 {vdd} 6.0001000000e-06 0 6.5000000000e-06 0 6.5001000000e-06 {vdd} 7.0000000000e-06 {vdd} 7.0001000000e-06 0 7.5000000000e-06 0 7.5001000000e-06 {vdd})
Rtrim0 trim0_source trim0 1k
Vtrim1 trim1_source 0 pwl(0.0000000000e+00 0 1.0000000000e-06 0 1.0001000000e-06 {vdd} 2.0000000000e-06 {vdd} 2.0001000000e-06 0 3.0000000000e-06 0 3.0001000000e-06 {vdd} 4.0000000000e-06 {vdd} 4.0001000000e-06 0 5.0000000000e-06 0 5.0001000000e-06 {vdd} 6.0000000000e-06 {vdd} 6.0001000000e-06 0 7.0000000000e-06 0 7.0001000000e-06 {vdd})
Rtrim1 trim1_source trim1 1k
Vtrim2 trim2_source 0 pwl(0.0000000000e+00 0 2.0000000000e-06 0 2.0001000000e-06 {vdd} 4.0000000000e-06 {vdd} 4.0001000000e-06 0 6.0000000000e-06 0 6.0001000000e-06 {vdd})
Rtrim2 trim2_source trim2 1k
Vtrim3 trim3_source 0 pwl(0.0000000000e+00 0 4.0000000000e-06 0 4.0001000000e-06 {vdd})
Rtrim3 trim3_source trim3 1k
Vclka clka_source 0 pwl(0.0000000000e+00 0 4.0000000000e-07 0 4.0005000000e-07 {vdd} 4.2000000000e-07 {vdd} 4.2005000000e-07 0 9.0000000000e-07 0 9.0005000000e-07 {vdd} 9.2000000000e-07 {vdd} 9.2005000000e-07 0 1.4000000000e-06 0 1.4000500000e-06 {vdd} 1.4200000000e-06 {vdd} 1.4200500000e-06 0 1.9000000000e-06 0 1.9000500000e-06 {vdd} 1.9200000000e-06 {vdd} 1.9200500000e-06 0 2.4000000000e-06 0 2.4000500000e-06 {vdd} 2.4200000000e-06 {vdd} 2.4200500000e-06 0 2.9000000000e-06 0 2.9000500000e-06 {vdd} 2.9200000000e-06 {vdd} 2.9200500000e-06 0 3.4000000000e-06 0 3.4000500000e-06 {vdd} 3.4200000000e-06 {vdd} 3.4200500000e-06 0 3.9000000000e-06 0 3.9000500000e-06 {vdd} 3.9200000000e-06 {vdd} 3.9200500000e-06 0 4.4000000000e-06 0 4.4000500000e-06 {vdd} 4.4200000000e-06 {vdd} 4.4200500000e-06 0 4.9000000000e-06 0 4.9000500000e-06 {vdd} 4.9200000000e-06 {vdd} 4.9200500000e-06 0 5.4000000000e-06 0 5.4000500000e-06 {vdd} 5.4200000000e-06 {vdd} 5.4200500000e-06 0 5.9000000000e-06 0 5.9000500000e-06 {vdd} 5.9200000000e-06 {vdd} 5.9200500000e-06 0 6.4000000000e-06 0 6.4000500000e-06 {vdd} 6.4200000000e-06 {vdd} 6.4200500000e-06 0 6.9000000000e-06 0 6.9000500000e-06 {vdd} 6.9200000000e-06 {vdd} 6.9200500000e-06 0 7.4000000000e-06 0 7.4000500000e-06 {vdd} 7.4200000000e-06 {vdd} 7.4200500000e-06 0 7.9000000000e-06 0 7.9000500000e-06 {vdd} 7.9200000000e-06 {vdd} 7.9200500000e-06 0)
Vclkb clkb_source 0 pwl(0.0000000000e+00 0 4.0300000000e-07 0 4.0305000000e-07 {vdd} 4.2000000000e-07 {vdd} 4.2005000000e-07 0 9.0300000000e-07 0 9.0305000000e-07 {vdd} 9.2000000000e-07 {vdd} 9.2005000000e-07 0 1.4030000000e-06 0 1.4030500000e-06 {vdd} 1.4200000000e-06 {vdd} 1.4200500000e-06 0 1.9030000000e-06 0 1.9030500000e-06 {vdd} 1.9200000000e-06 {vdd} 1.9200500000e-06 0 2.4030000000e-06 0 2.4030500000e-06 {vdd} 2.4200000000e-06 {vdd} 2.4200500000e-06 0 2.9030000000e-06 0 2.9030500000e-06 {vdd} 2.9200000000e-06 {vdd} 2.9200500000e-06 0 3.4030000000e-06 0 3.4030500000e-06 {vdd} 3.4200000000e-06 {vdd} 3.4200500000e-06 0 3.9030000000e-06 0 3.9030500000e-06 {vdd} 3.9200000000e-06 {vdd} 3.9200500000e-06 0 4.4030000000e-06 0 4.4030500000e-06 {vdd} 4.4200000000e-06 {vdd} 4.4200500000e-06 0 4.9030000000e-06 0 4.9030500000e-06 {vdd} 4.9200000000e-06 {vdd} 4.9200500000e-06 0 5.4030000000e-06 0 5.4030500000e-06 {vdd} 5.4200000000e-06 {vdd} 5.4200500000e-06 0 5.9030000000e-06 0 5.9030500000e-06 {vdd} 5.9200000000e-06 {vdd} 5.9200500000e-06 0 6.4030000000e-06 0 6.4030500000e-06 {vdd} 6.4200000000e-06 {vdd} 6.4200500000e-06 0 6.9030000000e-06 0 6.9030500000e-06 {vdd} 6.9200000000e-06 {vdd} 6.9200500000e-06 0 7.4030000000e-06 0 7.4030500000e-06 {vdd} 7.4200000000e-06 {vdd} 7.4200500000e-06 0 7.9030000000e-06 0 7.9030500000e-06 {vdd} 7.9200000000e-06 {vdd} 7.9200500000e-06 0)

* OPERATING POINT
* At ff, 1.9 V, -20 C the plain Newton solve of the operating point fails,
* and true gmin stepping ends on a false point with the gates near mid-rail
* and both biases above 1.6 V. The biases then take about 4 us to recover,
* which spoils the first trim codes. The nodesets start the solve near the
* real bias, 1.0 V to 1.13 V over the crossings.
.nodeset v(xtop.vbn1)=1 v(xtop.vbn2)=1

.tran 1n 8.0000e-06 0 1n

.control
set num_threads=1
save v(vdd) v(xtop.vbn1) v(xtop.vbn2) v(xtop.s1) v(xtop.s7) v(xtop.s8) v(xtop.xlines.p1) v(xtop.xlines.p7) v(xtop.xlines.p8) v(xtop.p9)
run
meas tran supply find v(vdd) at=10n
let half = supply / 2
let lsb = vector(16)
let failed = 0

* Nothing switches before the first clka edge, so any swing of the biases
* there is an operating point that was not settled.
meas tran vbn1_swing pp v(xtop.vbn1) from=0 to=0.4u
meas tran vbn2_swing pp v(xtop.vbn2) from=0 to=0.4u
if vbn1_swing > 1e-3 or vbn2_swing > 1e-3
  let failed = failed + 1
end

let code = 0
while code < 16
  let from = code * 0.5u + 0.4u
  let tau1 = -1
  let tau2 = -1
  let tau1_last = -1
  let tau2_last = -1
  let tau2_load = -1
  meas tran tau1 trig v(xtop.s1) val=$&half rise=1 td=$&from targ v(xtop.s7) val=$&half rise=1 td=$&from
  meas tran tau2 trig v(xtop.xlines.p1) val=$&half rise=1 td=$&from targ v(xtop.xlines.p7) val=$&half rise=1 td=$&from
  meas tran tau1_last trig v(xtop.s7) val=$&half rise=1 td=$&from targ v(xtop.s8) val=$&half rise=1 td=$&from
  meas tran tau2_last trig v(xtop.xlines.p7) val=$&half rise=1 td=$&from targ v(xtop.xlines.p8) val=$&half rise=1 td=$&from
  meas tran tau2_load trig v(xtop.xlines.p8) val=$&half rise=1 td=$&from targ v(xtop.p9) val=$&half rise=1 td=$&from
  if tau1 <= 0 or tau2 <= 0 or tau1_last <= 0 or tau2_last <= 0 or tau2_load <= 0
    let failed = failed + 1
  end
  let tau1 = tau1 / 6 * 1e12
  let tau2 = tau2 / 6 * 1e12
  let tau1_last = tau1_last * 1e12
  let tau2_last = tau2_last * 1e12
  let tau2_load = tau2_load * 1e12
  let lsb_now = tau1 - tau2
  let lsb[code] = lsb_now
  echo "code $&code: tau1_ps $&tau1 tau2_ps $&tau2 lsb_ps $&lsb_now s8_ps $&tau1_last p8_ps $&tau2_last p9_ps $&tau2_load"
  if code = 8
    let tau1_code8 = tau1
    let tau2_code8 = tau2
    let tau1_last_code8 = tau1_last
    let tau2_last_code8 = tau2_last
  end
  let code = code + 1
end
let steps = lsb[1,15] - lsb[0,14]
let lsb_code0 = lsb[0]
let lsb_code6 = lsb[6]
let lsb_code8 = lsb[8]
let lsb_code15 = lsb[15]
let step_min = vecmin(steps)
let step_max = vecmax(steps)
if failed > 0
  echo "stage_measures = failed"
else
  echo "tau1_ps = $&tau1_code8"
  echo "tau2_ps = $&tau2_code8"
  echo "tau1_last_ps = $&tau1_last_code8"
  echo "tau2_last_ps = $&tau2_last_code8"
  echo "lsb_code0_ps = $&lsb_code0"
  echo "lsb_code6_ps = $&lsb_code6"
  echo "lsb_code8_ps = $&lsb_code8"
  echo "lsb_code15_ps = $&lsb_code15"
  echo "step_min_ps = $&step_min"
  echo "step_max_ps = $&step_max"
end
.endc
.end
