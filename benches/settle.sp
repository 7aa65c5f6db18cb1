Eistak stop bias settling bench
* Both clocks stay low while the trim steps through every SAR trial move and
* the two reset moves, each code held for 2 us. eistak.settle measures vbn2
* against the same sequence.
.include $ROOT/cells/tdc_lines.spice
.include $ROOT/cells/tdc_top.spice

* Device bypass is off, because it moves the slow bias nodes.
.option bypass=0

vdd vdd 0 {vdd}
Iref iref 0 1u
Vclka clka 0 0
Vclkb clkb 0 0

* TRIM SEQUENCE
* Printed by python3 -m eistak.settle --pwl, do not edit by hand.
.param tstop=60200n
Vtrim0 trim0 0 pwl(0 0 4200n 0 4201n {vdd} 6200n {vdd} 6201n 0 8200n 0 8201n {vdd} 10200n {vdd} 10201n 0 16200n 0 16201n {vdd} 18200n {vdd} 18201n 0 20200n 0 20201n {vdd} 26200n {vdd} 26201n 0 36200n 0 36201n {vdd} 38200n {vdd} 38201n 0 40200n 0 40201n {vdd} 42200n {vdd} 42201n 0 48200n 0 48201n {vdd} 50200n {vdd} 50201n 0 52200n 0 52201n {vdd} 54200n {vdd} 54201n 0)
Vtrim1 trim1 0 pwl(0 0 2200n 0 2201n {vdd} 8200n {vdd} 8201n 0 10200n 0 10201n {vdd} 12200n {vdd} 12201n 0 14200n 0 14201n {vdd} 16200n {vdd} 16201n 0 18200n 0 18201n {vdd} 26200n {vdd} 26201n 0 34200n 0 34201n {vdd} 40200n {vdd} 40201n 0 42200n 0 42201n {vdd} 44200n {vdd} 44201n 0 46200n 0 46201n {vdd} 52200n {vdd} 52201n 0 54200n 0 54201n {vdd} 56200n {vdd} 56201n 0)
Vtrim2 trim2 0 pwl(0 0 200n 0 201n {vdd} 2200n {vdd} 2201n 0 12200n 0 12201n {vdd} 22200n {vdd} 22201n 0 24200n 0 24201n {vdd} 26200n {vdd} 26201n 0 28200n 0 28201n {vdd} 30200n {vdd} 30201n 0 32200n 0 32201n {vdd} 46200n {vdd} 46201n 0)
Vtrim3 trim3 0 pwl(0 {vdd} 28200n {vdd} 28201n 0 58200n 0 58201n {vdd})

xtop clka clkb iref trim0 trim1 trim2 trim3 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 vdd 0 tdc_top

.tran 1n {tstop} 0 10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xtop.vbn2)
run
rusage time
wrdata vbn2.txt v(xtop.vbn2)
.endc
.end
