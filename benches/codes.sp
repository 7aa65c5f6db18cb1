Eistak codes bench at a fixed trim
* The trim is held at each corner's landing code, with no FSM. One frame falls
* in the middle of every code, one below zero and one has no stop edge.
.include $ROOT/build/stim/codes.inc
.include $ROOT/benches/converter.inc
.include $ROOT/benches/therm_load.inc

vdd vdd 0 {vdd}

* Device bypass is off, because over many frames it moves the slow bias
* nodes (failure note: Device bypass moved the calibration).
.option bypass=0

* The step bench finds every edge within 0.25 ps of a 1 ns maximum step.
.tran 1n {tstop} 0 10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
run
rusage time
linearize v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
wrdata waves.txt v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
.endc
.end
