.subckt tdc_lines start stop en_stop vbn1 vbn2 s1 s2 s3 s4 s5 s6 s7 s8 p9 vdd vss
* START DELAY MATCH
* A stop stage closes its start stage through its output inverter and qn.
* Two inverters ahead of the start line stand in for that path, so that
* transition k lies near k LSB.
XMPC1 c1 start vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; long, sets the offset near zero
XMNC1 c1 start vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; times the start edge: 12 mV sigma, sized with XMPC2 for the offset of the resized stage
XMPC2 start_d c1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.32 L=0.15 ad=0.3828 as=0.3828 pd=3.22 ps=3.22   ; its width sets the offset of the lines alone (-14 ps at tt)
XMNC2 start_d c1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNC2L vss start_d vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; the stop set gate's feedback input, which loads stop
XMPC2L vdd start_d vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* FRONT STAGES
* S0 and P0 form a pair like any other but S0 is never read. Every stage
* then follows one that the stop edge may have cut short, as stage 1 did
* not, which made code 1 twice as wide as the rest.
XS0 start_d pn0 vbn1 s0 sn0 vdd vss tdc_latch_n
XP0 stop en_stop vbn2 p0 pn0 vdd vss tdc_latch_n
XSE0 vss sn0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSH0N vss s0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSH0P vdd s0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPH0N vss p0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPH0P vdd p0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* START LINE
XS1 s0 pn1 vbn1 s1 sn1 vdd vss tdc_latch_n
XS2 s1 pn2 vbn1 s2 sn2 vdd vss tdc_latch_n
XS3 s2 pn3 vbn1 s3 sn3 vdd vss tdc_latch_n
XS4 s3 pn4 vbn1 s4 sn4 vdd vss tdc_latch_n
XS5 s4 pn5 vbn1 s5 sn5 vdd vss tdc_latch_n
XS6 s5 pn6 vbn1 s6 sn6 vdd vss tdc_latch_n
XS7 s6 pn7 vbn1 s7 sn7 vdd vss tdc_latch_n
XS8 s7 pn8 vbn1 s8 sn8 vdd vss tdc_latch_n

* STOP LINE
XP1 p0 vdd vbn2 p1 pn1 vdd vss tdc_latch_n
XP2 p1 vdd vbn2 p2 pn2 vdd vss tdc_latch_n
XP3 p2 vdd vbn2 p3 pn3 vdd vss tdc_latch_n
XP4 p3 vdd vbn2 p4 pn4 vdd vss tdc_latch_n
XP5 p4 vdd vbn2 p5 pn5 vdd vss tdc_latch_n
XP6 p5 vdd vbn2 p6 pn6 vdd vss tdc_latch_n
XP7 p6 vdd vbn2 p7 pn7 vdd vss tdc_latch_n
XP8 p7 vdd vbn2 p8 pn8 vdd vss tdc_latch_n

* LOAD PAIR
* S9 and P9 are never read. They load S8 and P8 exactly as every stage is
* loaded, and P9 starts the capture strobe, so the strobe input no longer
* slows P8.
XS9 s8 pn9 vbn1 s9 sn9 vdd vss tdc_latch_n
XP9 p8 vdd vbn2 p9 pn9 vdd vss tdc_latch_n

* END DUMMIES
* One idle pair at each end of the array, so every active stage has the same
* neighbours in the layout. Their inputs are held low.
XDLS vss vss vbn1 dls dlsn vdd vss tdc_latch_n
XDLP vss vss vbn2 dlp dlpn vdd vss tdc_latch_n
XDRS vss vss vbn1 drs drsn vdd vss tdc_latch_n
XDRP vss vss vbn2 drp drpn vdd vss tdc_latch_n

* BIAS DIODES
* Twenty series units of the starving device's L, so that the mirror ratio
* holds over process. Placed in the array, beside the stages they bias.
XD1U1 vbn1 vbn1 d1m1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1U2 d1m1 vbn1 d1m2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1U3 d1m2 vbn1 d1m3 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1U4 d1m3 vbn1 d1m4 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1U5 d1m4 vbn1 d1m5 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1U6 d1m5 vbn1 d1m6 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1U7 d1m6 vbn1 d1m7 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1U8 d1m7 vbn1 d1m8 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1U9 d1m8 vbn1 d1m9 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1U10 d1m9 vbn1 d1m10 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1U11 d1m10 vbn1 d1m11 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1U12 d1m11 vbn1 d1m12 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1U13 d1m12 vbn1 d1m13 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1U14 d1m13 vbn1 d1m14 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1U15 d1m14 vbn1 d1m15 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1U16 d1m15 vbn1 d1m16 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1U17 d1m16 vbn1 d1m17 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1U18 d1m17 vbn1 d1m18 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1U19 d1m18 vbn1 d1m19 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1U20 d1m19 vbn1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

XD2U1 vbn2 vbn2 d2m1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2U2 d2m1 vbn2 d2m2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2U3 d2m2 vbn2 d2m3 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2U4 d2m3 vbn2 d2m4 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2U5 d2m4 vbn2 d2m5 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2U6 d2m5 vbn2 d2m6 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2U7 d2m6 vbn2 d2m7 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2U8 d2m7 vbn2 d2m8 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2U9 d2m8 vbn2 d2m9 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2U10 d2m9 vbn2 d2m10 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2U11 d2m10 vbn2 d2m11 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2U12 d2m11 vbn2 d2m12 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2U13 d2m12 vbn2 d2m13 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2U14 d2m13 vbn2 d2m14 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2U15 d2m14 vbn2 d2m15 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2U16 d2m15 vbn2 d2m16 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2U17 d2m16 vbn2 d2m17 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2U18 d2m17 vbn2 d2m18 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2U19 d2m18 vbn2 d2m19 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2U20 d2m19 vbn2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BALANCING LOADS
* Each start qn stands in for the enable gate that each stop qn drives, each
* stop q for the hold latch input that each start q drives.
XSE1 vss sn1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSE2 vss sn2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSE3 vss sn3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSE4 vss sn4 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSE5 vss sn5 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSE6 vss sn6 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSE7 vss sn7 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSE8 vss sn8 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPHN1 vss p1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPHP1 vdd p1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPHN2 vss p2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPHP2 vdd p2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPHN3 vss p3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPHP3 vdd p3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPHN4 vss p4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPHP4 vdd p4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPHN5 vss p5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPHP5 vdd p5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPHN6 vss p6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPHP6 vdd p6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPHN7 vss p7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPHP7 vdd p7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPHN8 vss p8 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPHP8 vdd p8 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSE9 vss sn9 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPHN9 vss p9 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPHP9 vdd p9 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* s9 drives a stage-sized input, as p9 drives the strobe input of tdc_edge
XS10N vss s9 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS10P vdd s9 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSH9N vss s9 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSH9P vdd s9 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends tdc_lines
