Eistak maximum step check at a fixed trim
* Seven frames in which both edges run the whole line, three shaped as
* calibration frames and four as test frames, simulated once for each maximum
* step. The post script compares every stage's edge with the 1 ns pass.
.include $ROOT/build/stim/step.inc
.include $ROOT/benches/converter.inc
.include $ROOT/benches/therm_load.inc

vdd vdd 0 {vdd}

.csparam tstop={tstop}
.tran 1n {tstop} 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clka) v(xtop.s1) v(xtop.s2) v(xtop.s3) v(xtop.s4) v(xtop.s5) v(xtop.s6) v(xtop.s7) v(xtop.s8) v(xtop.xlines.p1) v(xtop.xlines.p2) v(xtop.xlines.p3) v(xtop.xlines.p4) v(xtop.xlines.p5) v(xtop.xlines.p6) v(xtop.xlines.p7) v(xtop.xlines.p8) v(xtop.p9)
run
rusage time
wrdata waves_1n.txt v(clka) v(xtop.s1) v(xtop.s2) v(xtop.s3) v(xtop.s4) v(xtop.s5) v(xtop.s6) v(xtop.s7) v(xtop.s8) v(xtop.xlines.p1) v(xtop.xlines.p2) v(xtop.xlines.p3) v(xtop.xlines.p4) v(xtop.xlines.p5) v(xtop.xlines.p6) v(xtop.xlines.p7) v(xtop.xlines.p8) v(xtop.p9)

tran 1n $&tstop 0 5n
rusage time
wrdata waves_5n.txt v(clka) v(xtop.s1) v(xtop.s2) v(xtop.s3) v(xtop.s4) v(xtop.s5) v(xtop.s6) v(xtop.s7) v(xtop.s8) v(xtop.xlines.p1) v(xtop.xlines.p2) v(xtop.xlines.p3) v(xtop.xlines.p4) v(xtop.xlines.p5) v(xtop.xlines.p6) v(xtop.xlines.p7) v(xtop.xlines.p8) v(xtop.p9)

tran 1n $&tstop 0 10n
rusage time
wrdata waves_10n.txt v(clka) v(xtop.s1) v(xtop.s2) v(xtop.s3) v(xtop.s4) v(xtop.s5) v(xtop.s6) v(xtop.s7) v(xtop.s8) v(xtop.xlines.p1) v(xtop.xlines.p2) v(xtop.xlines.p3) v(xtop.xlines.p4) v(xtop.xlines.p5) v(xtop.xlines.p6) v(xtop.xlines.p7) v(xtop.xlines.p8) v(xtop.p9)
.endc
.end
