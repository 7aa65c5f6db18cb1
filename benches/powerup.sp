Eistak bias power-up bench
* The supply and the reference current ramp up together over 1 us, with the
* trim held at 1000 as the FSM holds it in reset and both clocks low. A bias
* counts as settled once it stays within 0.5 mV of its final value, which is
* under a quarter trim step on either line.
.include $ROOT/cells/tdc_lines.spice
.include $ROOT/cells/tdc_top.spice
.include $ROOT/benches/therm_load.inc

vdd vdd 0 pwl(0 0 1u {vdd})
Iref iref 0 pwl(0 0 1u 1u)

* TRIM AND CLOCKS
Vtrim3 trim3 0 pwl(0 0 1u {vdd})
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vclka clka 0 0
Vclkb clkb 0 0

xtop clka clkb iref trim0 trim1 trim2 trim3 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 vdd 0 tdc_top

.control
set num_threads=1
save v(vdd) v(xtop.vbn1) v(xtop.vbn2)
tran 10n 40u uic
meas tran final1 find v(xtop.vbn1) at=40u
meas tran final2 find v(xtop.vbn2) at=40u
meas tran before1 find v(xtop.vbn1) at=36u
meas tran before2 find v(xtop.vbn2) at=36u
let error1 = abs(v(xtop.vbn1) - final1)
let error2 = abs(v(xtop.vbn2) - final2)

* SETTLING
meas tran settle1 when error1=0.5m cross=last
meas tran settle2 when error2=0.5m cross=last
let settle1_us = (settle1 - 1u) * 1e6
let settle2_us = (settle2 - 1u) * 1e6
let final1_mv = final1 * 1e3
let final2_mv = final2 * 1e3
let drift1_mv = (final1 - before1) * 1e3
let drift2_mv = (final2 - before2) * 1e3

* FIGURES
if abs(drift1_mv) > 0.05 or abs(drift2_mv) > 0.05
  echo "powerup_measures = failed"
else
  echo "vbn1_settle_us = $&settle1_us"
  echo "vbn2_settle_us = $&settle2_us"
  echo "vbn1_final_mv = $&final1_mv"
  echo "vbn2_final_mv = $&final2_mv"
  echo "vbn1_drift_last_4us_mv = $&drift1_mv"
  echo "vbn2_drift_last_4us_mv = $&drift2_mv"
end
.endc
.end
