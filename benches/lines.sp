Eistak lines bench
* The drawn lines alone at the nominal currents of trim code 8. In each frame
* en_stop rises first, then start, then stop dt later, each from a 50 ps
* source edge through 500 ohm and two inverters.
.param ibias1=0.5u ibias2=1.0u
.include $ROOT/build/stim/lines.inc
.include $ROOT/cells/tdc_lines.spice

.subckt lines_driver in out vdd vss
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lines_driver

vdd vdd 0 {vdd}

* EDGES
Rstart start_source start_in 500
Cstart start_in 0 5f
xstart start_in start vdd 0 lines_driver
Rstop stop_source stop_in 500
Cstop stop_in 0 5f
xstop stop_in stop vdd 0 lines_driver
Renable enable_source enable_in 500
Cenable enable_in 0 5f
xenable enable_in en_stop vdd 0 lines_driver

* BIAS
Ibias1 vdd vbn1 {ibias1}
Ibias2 vdd vbn2 {ibias2}

xlines start stop en_stop vbn1 vbn2 s1 s2 s3 s4 s5 s6 s7 s8 p9 vdd 0 tdc_lines

* NEXT STAGES
* s1..s8 drive hold-latch inputs and p9 the strobe input of the edge detector.
XH1N 0 s1 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH1P vdd s1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH2N 0 s2 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH2P vdd s2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH3N 0 s3 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH3P vdd s3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH4N 0 s4 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH4P vdd s4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH5N 0 s5 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH5P vdd s5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH6N 0 s6 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH6P vdd s6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH7N 0 s7 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH7P vdd s7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH8N 0 s8 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH8P vdd s8 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP9N 0 p9 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP9P vdd p9 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.tran 1n {tstop} 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8) v(p9)
run
rusage time
wrdata waves.txt v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8) v(p9)
.endc
.end
