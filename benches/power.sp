Eistak power bench
.include $ROOT/build/stim/power.inc
.include $ROOT/benches/converter.inc
.include $ROOT/benches/tdc_cal_cosim.inc
.include $ROOT/benches/therm_load.inc

vdd vdd 0 {vdd}

* Device bypass is off, because over many frames it moves the slow bias
* nodes (failure note: Device bypass moved the calibration).
.option bypass=0

* The step bench finds every edge within 0.25 ps of a 1 ns maximum step.
.tran 1n {tstop} 0 10n

* SUPPLY AVERAGE OVER THE TEN FRAMES
* The control block only sets the thread count. With a run command in it the
* measures are taken twice, and the second pass loses the parameter measure.
.meas tran supply_a avg i(vdd) from={power_from} to={power_to}
.meas tran supply_v avg v(vdd) from={power_from} to={power_to}
.meas tran power_uw param='-supply_a*supply_v*1e6'
.meas tran done_v find v(done) at={power_from}

* Only what the measures read is kept, so the run holds a few vectors and not every node.
.save i(vdd) v(vdd) v(done)

* CPU time of the run, printed in its log
.options acct

.control
set num_threads=1
.endc
.end
