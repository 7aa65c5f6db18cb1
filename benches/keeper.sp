Eistak keeper bench
* Each stage is held at the trip point of a discharge (qb at half the supply,
* q low, in and en high). A twin with en low passes the keeper current alone,
* so the pull-down is the difference. The DAC's currents run into the bias
* diodes of the line array, whose own stages sit idle in reset.
.include $ROOT/cells/tdc_lines.spice

* Trim code 8 (6 at ff), the landing codes of the first stage cell; the start
* line, which gives the larger ratio, does not depend on it.
.param code={vdd > 1.85 ? 6 : 8}

vdd vdd 0 {vdd}
Iref iref 0 1u

* TRIM
Vtrim0 trim0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vtrim3 trim3 0 {vdd * floor(code / 8)}

* BIAS
xdac iref trim0 trim1 trim2 trim3 vbn1 vbn2 vdd 0 tdc_dac
xlines 0 0 0 vbn1 vbn2 s1 s2 s3 s4 s5 s6 s7 s8 p9 vdd 0 tdc_lines

* SCHEMATIC STAGES
* qb is inside the cell, so each copy is held through its flattened node
* name, and a zero-volt source in series reads the current into it.
Vq qlow 0 0
Vqb qbset 0 {vdd / 2}
xstart vdd vdd vbn1 qlow qn_start vdd 0 tdc_latch_n
xstart_open vdd 0 vbn1 qlow qn_start_open vdd 0 tdc_latch_n     ; en low, keeper alone
xstop vdd vdd vbn2 qlow qn_stop vdd 0 tdc_latch_n
xstop_open vdd 0 vbn2 qlow qn_stop_open vdd 0 tdc_latch_n
Vstart qbset xstart.qb 0
Vstart_open qbset xstart_open.qb 0
Vstop qbset xstop.qb 0
Vstop_open qbset xstop_open.qb 0

* DRAWN STAGES
* S4 and P4 of the extracted array are held the same way through the nets
* around them. S6 is the open twin, with its enable held low. Every keeper
* is drawn alike, so the stop-line pull-down takes the keeper current of S6.
Vin_s4 s3 0 {vdd}
Ven_s4 xlines.pn4 0 {vdd}
Vq_s4 s4 0 0
Vin_s6 s5 0 {vdd}
Ven_s6 xlines.pn6 0 0
Vq_s6 s6 0 0
Vin_p4 xlines.p3 0 {vdd}
Vq_p4 xlines.p4 0 0
Vs4 qbset xlines.xs4.qb 0
Vs6 qbset xlines.xs6.qb 0
Vp4 qbset xlines.xp4.qb 0

* INVERTER TRIP POINT
xtrip vdd 0 vbn1 q_trip qn_trip vdd 0 tdc_latch_n
Vtrip qbset xtrip.qb 0

.control
set num_threads=1

* AT HALF THE SUPPLY
op
let supply = v(vdd)
let vbn1_v = v(vbn1)
let vbn2_v = v(vbn2)
let keeper_start = -i(vstart_open) * 1e6
let pulldown_start = (i(vstart) - i(vstart_open)) * 1e6
let ratio_start = keeper_start / pulldown_start * 100
let keeper_stop = -i(vstop_open) * 1e6
let pulldown_stop = (i(vstop) - i(vstop_open)) * 1e6
let ratio_stop = keeper_stop / pulldown_stop * 100
echo "vbn1_v = $&vbn1_v"
echo "vbn2_v = $&vbn2_v"
echo "keeper_ua_start = $&keeper_start"
echo "pulldown_ua_start = $&pulldown_start"
echo "ratio_pct_start = $&ratio_start"
echo "keeper_ua_stop = $&keeper_stop"
echo "pulldown_ua_stop = $&pulldown_stop"
echo "ratio_pct_stop = $&ratio_stop"
let keeper_drawn = -i(vs6) * 1e6
let pulldown_start_drawn = (i(vs4) - i(vs6)) * 1e6
let pulldown_stop_drawn = (i(vp4) - i(vs6)) * 1e6
let ratio_start_drawn = keeper_drawn / pulldown_start_drawn * 100
let ratio_stop_drawn = keeper_drawn / pulldown_stop_drawn * 100
echo "keeper_ua_drawn = $&keeper_drawn"
echo "pulldown_ua_start_drawn = $&pulldown_start_drawn"
echo "ratio_pct_start_drawn = $&ratio_start_drawn"
echo "pulldown_ua_stop_drawn = $&pulldown_stop_drawn"
echo "ratio_pct_stop_drawn = $&ratio_stop_drawn"

* SWEEP OF QB
* The op plot stops being current once dc runs, so its figures are printed
* above and the sweep limits are passed as plain variables.
let low = 0.3 * supply
let high = 0.7 * supply
let step = 0.01 * supply
let half = supply / 2
set low = $&low
set high = $&high
set step = $&step
set half = $&half
dc vqb $low $high $step
let sweep_start = i(vstart_open) / (i(vstart_open) - i(vstart)) * 100
let sweep_stop = i(vstop_open) / (i(vstop_open) - i(vstop)) * 100
let worst = vecmax(sweep_start)
if vecmax(sweep_stop) > worst
  let worst = vecmax(sweep_stop)
end
let sweep_start_drawn = i(vs6) / (i(vs6) - i(vs4)) * 100
let sweep_stop_drawn = i(vs6) / (i(vs6) - i(vp4)) * 100
let worst_drawn = vecmax(sweep_start_drawn)
if vecmax(sweep_stop_drawn) > worst_drawn
  let worst_drawn = vecmax(sweep_stop_drawn)
end
meas dc trip_v when v(q_trip)=$half fall=1
echo "worst_ratio_pct = $&worst"
echo "worst_ratio_pct_drawn = $&worst_drawn"
.endc
.end
