Eistak edge detector bench
* tdc_edge alone with the loads that it drives in the converter. Frame A has
* no clkb, so the strobe comes from clka falling. Frame B has clkb 2 ns after
* clka, so start and stop are measured apart and the strobe comes from p9.
* Frame C has clkb high before clka, the earliest stop that en_stop must come before.

vdd vdd 0 {vdd}
Vedge vdd vdd_edge 0
vload vdd_load 0 {vdd}

* CLOCK SOURCES
* 50 ps edges through 500 ohm, as from a column driver.
Vclka clka_source 0 pwl(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0
+ 22n 0 22.05n {vdd} 32n {vdd} 32.05n 0
+ 42n 0 42.05n {vdd} 50n {vdd} 50.05n 0)
Vclkb clkb_source 0 pwl(0 0 24n 0 24.05n {vdd} 26n {vdd} 26.05n 0
+ 38n 0 38.05n {vdd} 52n {vdd} 52.05n 0)
Rclka clka_source clka 500
Rclkb clkb_source clkb 500
Cclka clka 0 5f
Cclkb clkb 0 5f

xedge clka clkb p9 start stop en_stop strobe vdd_edge 0 tdc_edge

* START LOAD
* The delay-match inverter of tdc_lines and the inverter after it.
XMPC1 c1 start vdd_load vdd_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNC1 c1 start 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPC2 0 c1 vdd_load vdd_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNC2 vdd_load c1 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cc1 c1 0 0.5f

* STOP AND EN_STOP LOAD
* The first stop stage P0, starved near its code-8 current. Its q drives p9,
* as P9 does in the converter, so the strobe path sees a stage's edge.
Ibias vdd_load vbn 17u
XMBIAS vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp0 stop en_stop vbn p9 pn0 vdd_load 0 tdc_latch_n
XMSE0 0 pn0 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPH0N 0 p9 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPH0P vdd_load p9 vdd_load vdd_load sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cpn0 pn0 0 0.8f

* STROBE LOAD
xhold1 0 strobe q1 vdd_load 0 tdc_hold
xhold2 0 strobe q2 vdd_load 0 tdc_hold
xhold3 0 strobe q3 vdd_load 0 tdc_hold
xhold4 0 strobe q4 vdd_load 0 tdc_hold
xhold5 0 strobe q5 vdd_load 0 tdc_hold
xhold6 0 strobe q6 vdd_load 0 tdc_hold
xhold7 0 strobe q7 vdd_load 0 tdc_hold
xhold8 0 strobe q8 vdd_load 0 tdc_hold

* WIRES OF TDC_TOP
Cstrobe strobe 0 15f
Cstart start 0 2f
Cstop stop 0 2f
Cen_stop en_stop 0 2f
Cp9 p9 0 2f

.control
set num_threads=1
save v(vdd) v(clka) v(clkb) v(start) v(stop) v(en_stop) v(strobe) v(p9) i(Vedge)
tran 10p 56n
meas tran supply find v(vdd) at=1n
let half = supply / 2
let failed = 0

* FRAME A
let start_a = -1
let clka_a = -1
let clka_fall_a = -1
let strobe_a = -1
let clear_a = -1
meas tran clka_a when v(clka)=$&half rise=1
meas tran start_a when v(start)=$&half rise=1
meas tran clka_fall_a when v(clka)=$&half fall=1
meas tran strobe_a when v(strobe)=$&half rise=1 td=10n
meas tran clear_a when v(start)=$&half fall=1
if start_a < 2n or strobe_a < 12n or clear_a < 12n
  let failed = failed + 1
end

* FRAME B
let clka_b = -1
let start_b = -1
let clkb_b = -1
let stop_b = -1
let p9_b = -1
let strobe_b = -1
let stop_held = -1
meas tran clka_b when v(clka)=$&half rise=2
meas tran start_b when v(start)=$&half rise=2
meas tran clkb_b when v(clkb)=$&half rise=1
meas tran stop_b when v(stop)=$&half rise=1
meas tran p9_b when v(p9)=$&half rise=1
meas tran strobe_b when v(strobe)=$&half rise=1 td=24n
meas tran stop_held find v(stop) at=31.9n
if start_b < 22n or stop_b < 24n or p9_b < 24n or strobe_b < 24n
  let failed = failed + 1
end

* FRAME C
* clkb rises while clka is low and must be ignored until clka rises.
let stop_ignored = -1
let en_c = -1
let stop_c = -1
meas tran stop_ignored find v(stop) at=41.9n
meas tran en_c when v(en_stop)=$&half rise=3
meas tran stop_c when v(stop)=$&half rise=2
if en_c < 42n or stop_c < 42n
  let failed = failed + 1
end

* ENERGY OF FRAME B
* Only the block's own supply, which also charges the loads on its outputs.
let charge_b = -1
meas tran charge_b integ i(Vedge) from=21n to=38n

* FIGURES
let function_faults = 0
if stop_held < half
  let function_faults = function_faults + 1
end
if stop_ignored > half
  let function_faults = function_faults + 1
end
if strobe_b > 32n
  let function_faults = function_faults + 1
end
let start_ps = (start_b - clka_b) * 1e12
let start_a_ps = (start_a - clka_a) * 1e12
let stop_ps = (stop_b - clkb_b) * 1e12
let skew_ps = stop_ps - start_ps
let strobe_p9_ps = (strobe_b - p9_b) * 1e12
let strobe_clka_ps = (strobe_a - clka_fall_a) * 1e12
let strobe_ahead_ps = (clear_a - strobe_a) * 1e12
let en_ahead_ps = (stop_c - en_c) * 1e12
let energy_fj = charge_b * supply * 1e15
if failed > 0
  echo "edge_measures = failed"
else
  echo "start_ps = $&start_ps"
  echo "start_frame_a_ps = $&start_a_ps"
  echo "stop_ps = $&stop_ps"
  echo "skew_ps = $&skew_ps"
  echo "strobe_p9_ps = $&strobe_p9_ps"
  echo "strobe_clka_ps = $&strobe_clka_ps"
  echo "strobe_ahead_ps = $&strobe_ahead_ps"
  echo "en_ahead_ps = $&en_ahead_ps"
  echo "energy_fj = $&energy_fj"
  echo "function_faults = $&function_faults"
end
.endc
.end
