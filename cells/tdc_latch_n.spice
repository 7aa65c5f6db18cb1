.subckt tdc_latch_n in en vbn q qn vdd vss
* EVALUATE STACK
* Only the pull-down of qb is gated and starved, so both lines share one
* cell and the edge a conversion moves is set by vbn alone. The starving
* device sits at the rail, where its drain swings little and so kicks the
* shared vbn little.
XMN1 qb in n1 vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62   ; input: slices the edge of the stage before, 9.4 mV sigma for 0.8 ps a stage
XMN2 n1 en n2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; enable, closed by the partner stage's qn
XMN3A n2 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; starving, unit 1 of 7: the bias diode's unit, 140 times its W/L in all, for 25 ps at code 8
XMN3B n2 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN3C n2 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN3D n2 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN3E n2 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN3F n2 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN3G n2 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* RESET PULL-UP
XMP1 qb in vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; short, so it wins the reset against the keeper's nfet leg

* OUTPUT INVERTERS
XMP2 q qb vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3   ; slices the slow fall of qb: 8.3 mV sigma for 1.7 ps, and a fast q for the next input
XMN4 q qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 qn q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26     ; sharp close for the partner stage
XMN5 qn q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* KEEPER
* A stage stopped part-way would leave qb between the rails for the rest of
* the frame and burn crowbar current in the output inverter. The keeper
* resolves it well within the frame and takes under 5% of the starving current.
XMPK1 kp vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42      ; always on, sets the weak current: at most 2.6% of the pull-down at the trip point
XMPK2 qb q kp vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42      ; short, so q sees little gate load
XMNK1 kn vdd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42      ; long, so that the reset pfet holds qb well above the q trip point
XMNK2 qb q kn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOAD ESTIMATE
* Dropped once the lines are drawn.
CWQB qb vss 0.5f
CWQ q vss 0.5f
CWQN qn vss 0.3f
CWN2 n2 vss 0.2f
.ends tdc_latch_n
