Eistak calibrate bench
.include $ROOT/build/stim/calibrate.inc
.include $ROOT/benches/converter.inc
.include $ROOT/benches/tdc_cal_cosim.inc

* The real flip-flops load therm here, at every corner. The other converter
* benches load it with buffers of the same input capacitance.
.include $ROOT/benches/system_load.inc

* POWER-UP
vdd vdd 0 pwl(0 0 100n {vdd})

* Device bypass is off, because over many frames it moves the slow bias
* nodes (failure note: Device bypass moved the calibration).
.option bypass=0

* The step bench finds every edge within 0.25 ps of a 1 ns maximum step.
.tran 1n {tstop} 0 10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(trim0) v(trim1) v(trim2) v(trim3) v(done) v(xtop.vbn2)
run
rusage time
linearize v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(trim0) v(trim1) v(trim2) v(trim3) v(done) v(xtop.vbn2)
wrdata waves.txt v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(trim0) v(trim1) v(trim2) v(trim3) v(done) v(xtop.vbn2)
.endc
.end
