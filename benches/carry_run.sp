Eistak bias carry bench, run of frames
* The start bias recovers with a time constant of about 1 us, so a run of
* equal codes can carry more than the one history frame of the carry bench.
* The period and the length of the run are parameters for signoff's --at
* (--at period=100e-9). A 1 ns maximum step places every edge within 0.25 ps
* (step bench).
.include $ROOT/cells/tdc_lines.spice
.include $ROOT/cells/tdc_top.spice

* Device bypass is turned off. The start bias is a 2.2 pF node behind about
* 470 kohm, so whatever charge a bypassed device leaves out stays on it for a
* microsecond. With bypass the vbn1 difference wandered by up to 1 mV from
* frame to frame and grew to several mV over the run, more than the carry.
.option bypass=0

.param period=1u
.param history=8
.param code={vdd > 1.85 ? 6 : (vdd > 1.75 ? 5 : 4)}

vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}

* TRIM
Vtrim0 trim0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vtrim3 trim3 0 {vdd * floor(code / 8)}

* FRAMES
* Both converters read a common frame, a run of history frames (code 0 in
* one, code 8 without a stop edge in the other) and a free probe frame.
* clka rises 5 ns into every frame and stays high 5 ns. clkb is built from
* sources in series. In the common frame it rises 112 ps after clka, inside
* code 4 at every corner. In the history frames of the converter that reads 0
* it rises 1 ns before clka, and in the probe frame 3 ns after clka in both.
Vclka clka_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n {period})
Vclkb_common clkb_common 0 pulse(0 {vdd} 5.112n 50p 50p 5.838n 1)
Vclkb_probe clkb_source_eight clkb_common pulse(0 {vdd} {(history + 1) * period + 8n} 50p 50p 1)
Vclkb_history clkb_source_zero clkb_source_eight pulse(0 {vdd} {period + 4n} 50p 50p 6.95n {period} {history})

* CONVERTER AFTER CODE 0
Rclka_zero clka_source clka_zero 500
Rclkb_zero clkb_source_zero clkb_zero 500
Cclka_zero clka_zero 0 5f
Cclkb_zero clkb_zero 0 5f
Iref_zero iref_zero 0 1u
xzero clka_zero clkb_zero iref_zero trim0 trim1 trim2 trim3 therm0_zero therm1_zero therm2_zero therm3_zero therm4_zero therm5_zero therm6_zero therm7_zero vdd 0 tdc_top
xload0_zero therm0_zero 0 0 vdd_load vdd_load load0_zero sky130_fd_sc_hd__buf_2
xload1_zero therm1_zero 0 0 vdd_load vdd_load load1_zero sky130_fd_sc_hd__buf_2
xload2_zero therm2_zero 0 0 vdd_load vdd_load load2_zero sky130_fd_sc_hd__buf_2
xload3_zero therm3_zero 0 0 vdd_load vdd_load load3_zero sky130_fd_sc_hd__buf_2
xload4_zero therm4_zero 0 0 vdd_load vdd_load load4_zero sky130_fd_sc_hd__buf_2
xload5_zero therm5_zero 0 0 vdd_load vdd_load load5_zero sky130_fd_sc_hd__buf_2
xload6_zero therm6_zero 0 0 vdd_load vdd_load load6_zero sky130_fd_sc_hd__buf_2
xload7_zero therm7_zero 0 0 vdd_load vdd_load load7_zero sky130_fd_sc_hd__buf_2

* CONVERTER AFTER CODE 8
Rclka_eight clka_source clka_eight 500
Rclkb_eight clkb_source_eight clkb_eight 500
Cclka_eight clka_eight 0 5f
Cclkb_eight clkb_eight 0 5f
Iref_eight iref_eight 0 1u
xeight clka_eight clkb_eight iref_eight trim0 trim1 trim2 trim3 therm0_eight therm1_eight therm2_eight therm3_eight therm4_eight therm5_eight therm6_eight therm7_eight vdd 0 tdc_top
xload0_eight therm0_eight 0 0 vdd_load vdd_load load0_eight sky130_fd_sc_hd__buf_2
xload1_eight therm1_eight 0 0 vdd_load vdd_load load1_eight sky130_fd_sc_hd__buf_2
xload2_eight therm2_eight 0 0 vdd_load vdd_load load2_eight sky130_fd_sc_hd__buf_2
xload3_eight therm3_eight 0 0 vdd_load vdd_load load3_eight sky130_fd_sc_hd__buf_2
xload4_eight therm4_eight 0 0 vdd_load vdd_load load4_eight sky130_fd_sc_hd__buf_2
xload5_eight therm5_eight 0 0 vdd_load vdd_load load5_eight sky130_fd_sc_hd__buf_2
xload6_eight therm6_eight 0 0 vdd_load vdd_load load6_eight sky130_fd_sc_hd__buf_2
xload7_eight therm7_eight 0 0 vdd_load vdd_load load7_eight sky130_fd_sc_hd__buf_2

.tran 1n {(history + 1) * period + 11n}

.control
set num_threads=1
save v(vdd) v(clka_source)
foreach converter zero eight
  save v(clka_{$converter}) v(clkb_{$converter}) v(x{$converter}.vbn1) v(x{$converter}.vbn2)
  foreach stage 1 2 3 4 5 6 7 8
    save v(x{$converter}.s{$stage}) v(x{$converter}.xlines.p{$stage})
  end
  foreach bit 0 1 2 3 4 5 6 7
    save v(therm{$bit}_{$converter})
  end
end
run
let half = mean(v(vdd)) / 2
set failed = 0

* FRAME TIMES
* The period and the run length are taken from the clock, because the
* control section cannot read a parameter. The probe frame is the last rise
* of clka.
meas tran period trig v(clka_source) val=$&half rise=1 targ v(clka_source) val=$&half rise=2
meas tran probe when v(clka_source)=$&half rise=last
let history = floor((probe - 5n) / period + 0.5) - 1
let period_ns = period * 1e9

* CODES READ
* Each hold latch is read halfway through every frame, as a mean over 2 ns,
* which holds at least two time points at the 1 ns step.
let codes_zero = vector(history + 1)
let codes_eight = vector(history + 1)
let frame = 0
while frame <= history
  let read = frame * period + period / 2
  let window = (time ge read - 1n) * (time le read + 1n)
  foreach converter zero eight
    let code_{$converter} = 0
    foreach bit 0 1 2 3 4 5 6 7
      let level = mean(v(therm{$bit}_{$converter}) * window) / mean(window)
      let code_{$converter} = code_{$converter} + (level gt half)
    end
    let codes_{$converter}[frame] = code_{$converter}
  end
  if frame eq 0
    let common_code = code_zero
    if code_eight ne common_code or common_code lt 1 or common_code gt 7
      set failed = 1
    end
  else
    if code_zero ne 0 or code_eight ne 8
      set failed = 1
    end
  end
  let frame = frame + 1
end

* BIAS OVER THE RUN
* vbn1 and vbn2 after code 8 less after code 0, 1.1 ns before each frame
* after a history frame, which is ahead of the early clkb of the converter
* reading 0. The last entry is the probe frame's.
let vbn1_run = vector(history)
let vbn2_run = vector(history)
let frame = 1
while frame <= history
  let before = (frame + 1) * period + 3.9n
  foreach converter zero eight
    meas tran bias find v(x{$converter}.vbn1) at=$&before
    let vbn1_{$converter} = bias
    meas tran bias find v(x{$converter}.vbn2) at=$&before
    let vbn2_{$converter} = bias
  end
  let vbn1_run[frame - 1] = (vbn1_eight - vbn1_zero) * 1e3
  let vbn2_run[frame - 1] = (vbn2_eight - vbn2_zero) * 1e3
  let frame = frame + 1
end

* ARRIVALS IN THE PROBE FRAME
* The bias is read 0.1 ns before the probe frame's clka. Start arrivals are
* timed from clka, stop arrivals from clkb, each from 1 ns before clka.
let ahead = (history + 1) * period + 4.9n
let before = probe - 1n
foreach converter zero eight
  meas tran bias find v(x{$converter}.vbn1) at=$&ahead
  let vbn1_{$converter} = bias
  meas tran bias find v(x{$converter}.vbn2) at=$&ahead
  let vbn2_{$converter} = bias
  let start_{$converter} = vector(8)
  let stop_{$converter} = vector(8)
  foreach stage 1 2 3 4 5 6 7 8
    let index = $stage - 1
    meas tran arrival trig v(clka_{$converter}) val=$&half rise=1 td=$&before targ v(x{$converter}.s{$stage}) val=$&half rise=1 td=$&before
    let start_{$converter}[index] = arrival * 1e12
    meas tran arrival trig v(clkb_{$converter}) val=$&half rise=1 td=$&before targ v(x{$converter}.xlines.p{$stage}) val=$&half rise=1 td=$&before
    let stop_{$converter}[index] = arrival * 1e12
  end
end
if vecmin(start_zero) <= 0 or vecmin(stop_zero) <= 0 or vecmin(start_eight) <= 0 or vecmin(stop_eight) <= 0
  set failed = 1
end

* SHIFTS
* Transition k moves by the change of its start arrival less that of its
* stop arrival, in LSB of the probe frame after code 0. A bias difference
* changes every stage of its line alike and shows in the slope against k.
let stage = vector(8) + 1
let stage_mean = mean(stage)
let stage_spread = mean((stage - stage_mean) * (stage - stage_mean))
let start_shift = start_eight - start_zero
let stop_shift = stop_eight - stop_zero
let shift = start_shift - stop_shift
let lsb = ((start_zero[7] - start_zero[0]) - (stop_zero[7] - stop_zero[0])) / 7
let worst = vecmax(abs(shift)) / lsb
let last = shift[7] / lsb
let last_ps = shift[7]
let start_last = start_shift[7]
let stop_last = stop_shift[7]
let start_slope = mean((stage - stage_mean) * start_shift) / stage_spread
let stop_slope = mean((stage - stage_mean) * stop_shift) / stage_spread
let dvbn1 = (vbn1_eight - vbn1_zero) * 1e3
let dvbn2 = (vbn2_eight - vbn2_zero) * 1e3
if lsb <= 0
  set failed = 1
end
echo "run of $&history frames at $&period_ns ns: codes read after 0" $&codes_zero
echo "run of $&history frames at $&period_ns ns: codes read after 8" $&codes_eight
echo "run of $&history frames at $&period_ns ns: shift_ps 1..8" $&shift
echo "run of $&history frames at $&period_ns ns: start_ps 1..8" $&start_shift
echo "run of $&history frames at $&period_ns ns: stop_ps 1..8" $&stop_shift
echo "run of $&history frames at $&period_ns ns: vbn1_mv after 1..$&history" $&vbn1_run
echo "run of $&history frames at $&period_ns ns: vbn2_mv after 1..$&history" $&vbn2_run

* FIGURES
if $failed = 1
  echo "run_measures = failed"
else
  echo "run_period_ns = $&period_ns"
  echo "run_history_frames = $&history"
  echo "run_common_code = $&common_code"
  echo "run_lsb_ps = $&lsb"
  echo "run_worst_lsb = $&worst"
  echo "run_last_lsb = $&last"
  echo "run_last_ps = $&last_ps"
  echo "run_start_last_ps = $&start_last"
  echo "run_stop_last_ps = $&stop_last"
  echo "run_start_slope_ps = $&start_slope"
  echo "run_stop_slope_ps = $&stop_slope"
  echo "run_vbn1_mv = $&dvbn1"
  echo "run_vbn2_mv = $&dvbn2"
end
.endc
.end
