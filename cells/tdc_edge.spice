.subckt tdc_edge clka clkb p8 start stop en_stop strobe vdd vss
* INPUT BUFFERS
* clka and clkb pass through identical eight-inverter chains with identical
* taps, so both edges reach the set gates with the same delay and slope.
* Every inverter is skewed toward the rising clock edge, the only one that is
* timed: a wide nfet in the odd stages and a wide pfet in the even ones. This
* cut the start-to-stop skew sigma from 10.5 ps to 1.6 ps for 0.2 pJ a
* conversion. The falling edge, which only clears, is left slow.
XMPA1 ca1 clka vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA1 ca1 clka vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; a minimum nfet here gave 4 ps sigma a stage
XMPA2 ca2 ca1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNA2 ca2 ca1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA3 ca3 ca2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA3 ca3 ca2 vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPA4 ca4 ca3 vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNA4 ca4 ca3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA5 ca5 ca4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA5 ca5 ca4 vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPA6 ca6 ca5 vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNA6 ca6 ca5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA7 ca7 ca6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA7 ca7 ca6 vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPA8 ca8 ca7 vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNA8 ca8 ca7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMPB1 cb1 clkb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB1 cb1 clkb vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPB2 cb2 cb1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNB2 cb2 cb1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB3 cb3 cb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB3 cb3 cb2 vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPB4 cb4 cb3 vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNB4 cb4 cb3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB5 cb5 cb4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB5 cb5 cb4 vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPB6 cb6 cb5 vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNB6 cb6 cb5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB7 cb7 cb6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB7 cb7 cb6 vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPB8 cb8 cb7 vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNB8 cb8 cb7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* START AND STOP SET GATES
* OAI21 latches, enabled and cleared from ca6. Both fire from the bottom
* input (ca8 and cb8) with the top device already on, because a gate fired
* from its top input ran 12 ps ahead. The stop gate took its top input from
* ca8 at first, so a clkb a few ps behind clka fired it while that device was
* still turning on, which delayed the stop and made code 1 wide (failure note:
* Code 1 was wide where clkb closely follows clka). From ca6 the top device
* is fully on for any clkb that follows clka, and a clkb that leads clka sets
* the stop when ca6 rises, two inverters ahead of the start, so it reads 0.
* The start gate's top input rises only two inverters before it fires, which
* puts the start path about 7 ps ahead. The drawn lines' delay match drives
* 5 fF more wire than the stop input, and with the start output pfet at 1.5
* um the converter's offset was +20 ps at tt and +34 ps at ss. The start
* output pfet is now the wider one, which takes the offset to about -5 ps, so
* that the search, which lands at or below the 25 ps target, centres the LSB.
* The offset is taken from the converter with the extracted lines, and scales
* with the path delay over the corners.
XMNSB start_n ca6 xs vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNSA1 xs ca8 vss vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNSA2 xs start vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPSB start_n ca6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPSA1 ys ca8 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPSA2 start_n start ys vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPSO start start_n vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3   ; stronger than XMPTO, see the note above
XMNSO start start_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMNTB stop_n ca6 xt vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNTA1 xt cb8 vss vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNTA2 xt stop vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPTB stop_n ca6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPTA1 yt cb8 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPTA2 stop_n stop yt vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPTO stop stop_n vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; weaker than XMPSO, see the note above
XMNTO stop stop_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ARMING
* en_stop rises two inverters ahead of clka_d, so P1 is enabled before any stop edge.
* Skewed like the chain, so that it still rises 75 ps ahead of the faster chain.
XMPE1 en_n ca4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNE1 en_n ca4 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPE2 en_stop en_n vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNE2 en_stop en_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE1D en_dummy cb4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNE1D en_dummy cb4 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; balances the tap on ca4

* CAPTURE STROBE
* Rises when the stop edge leaves P8 or when clka falls, whichever is first.
* It is taken four inverters ahead of the first line clear, so the hold latches
* sample before the first stage resets.
XMPPB p8b p8 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNPB p8b p8 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; same input load as a stage
* Four more inverters let the last start stage finish its edge before it is
* sampled, because a strobe straight from P8 cut transition 8 late.
XMPD1 p8d1 p8b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND1 p8d1 p8b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD2 p8d2 p8d1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND2 p8d2 p8d1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD3 p8d3 p8d2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND3 p8d3 p8d2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD4 p8d p8d3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND4 p8d p8d3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNG1 strobe_n p8d xg vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNG2 xg ca2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPG1 strobe_n p8d vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPG2 strobe_n ca2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNGD vss cb2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; balances the tap on ca2
XMPGD vdd cb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPG3 strobe_b strobe_n vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNG3 strobe_b strobe_n vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPG4 strobe strobe_b vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNG4 strobe strobe_b vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; eight hold latches and the strobe wire

* BALANCING LOADS
* cb6 sees the two set-gate enables that ca6 drives, and cb8 drives the stop
* gate's bottom input as ca8 drives the start gate's.
XMNBD vss cb6 vss vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNBD2 vss cb6 vss vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPBD vdd cb6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPBD2 vdd cb6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WIRE LOAD ESTIMATE
* Dropped once the block is drawn.
CW_ca2 ca2 vss 1f
CW_cb2 cb2 vss 1f
CW_ca4 ca4 vss 1f
CW_cb4 cb4 vss 1f
CW_ca6 ca6 vss 1f
CW_cb6 cb6 vss 1f
CW_ca8 ca8 vss 1f
CW_cb8 cb8 vss 1f
CW_start_n start_n vss 1f
CW_stop_n stop_n vss 1f
CW_strobe_n strobe_n vss 1f
CW_en_stop en_stop vss 1f
.ends tdc_edge
