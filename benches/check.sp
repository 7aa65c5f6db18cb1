Eistak simulator option check at a fixed trim code
.include $ROOT/build/stim/check.inc
.include $ROOT/benches/converter.inc
.include $ROOT/benches/therm_load.inc

vdd vdd 0 {vdd}

.tran 1n {tstop} 0 1n

* The staircase runs twice, first with the options of the configuration and
* then with the tight options that every bench used before (reltol=1e-4
* trtol=1). The post script compares each transition of the two runs.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
run
rusage time
linearize v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
wrdata waves.txt v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)

option reltol=1e-4 trtol=1
run
rusage time
linearize v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
wrdata waves_reference.txt v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
.endc
.end
