# Bias kick in one conversion

Every stage of a line is starved from one shared bias (vbn1 for the start line, vbn2 for the stop line), and each bias is made by a stack of twenty diode units fed from tdc_dac. A stage that fires pushes charge into its bias, and the diode takes it away slowly, so the stages later in the line run on a higher vbn and get faster. The design review of the landing at bcf2a2a (finding RV-2) measured this in a free conversion. The budget (Eistak architecture, Budgets, row "bias kick") allows tau1 and tau2 to change by at most 2 ps from the first stage to the last, and a transition to move by at most 0.1 LSB between a frame after code 0 and a frame after code 8 at the datasheet's shortest period of 100 ns.

## The deck

benches/kick.sp holds tdc_top at the convert bench's landing trim code (8 at tt and ss, 6 at ff, picked from the supply) with DC trim sources, iref at 1 uA and the kit flip-flops on therm. clka rises at 5 ns and falls at 13 ns, and clkb rises 3 ns after clka, so both edges pass every stage and none is closed. The transient starts from the operating point, where both lines are reset and the bias is at rest. The same conversion is run three times:

- with the diode bias as drawn
- with vbn1 and vbn2 held at their operating-point values by ideal sources (1 mohm in series), which take the charge that the lines push into the bias
- held 10 mV above rest, which gives the delay per mV of bias

Before the conversions, an ac current probe on each bias (its holding source open) gives its low-frequency resistance and its time constant, and so its capacitance. The held runs also integrate the current into each holding source, which is the charge the lines push into that bias. The stage delays are 50% crossing to 50% crossing, tau1 of stage k from s(k-1) to s(k) with s0 the front stage, and tau2 likewise on p0 to p8. The change along a line is stage 7 minus stage 1, over the stages that are loaded alike, and the pair LSB is tau1 - tau2 of the same stage. Peak and remaining rise are taken from vbn just before clka rises, between 5 ns and 12 ns (7 ns after clka rises).

The figures come from the extracted tdc_lines that signoff supplies, with the schematics of tdc_edge, tdc_hold and tdc_dac, on main at 73a936c with the layout from `make build`:

```
signoff sim design/eistak_design.toml kick --corner tt
signoff sim design/eistak_design.toml kick --corner ss
signoff sim design/eistak_design.toml kick --corner ff
```

Each ran alone, on a machine shared with other simulations. A run took 159 s (tt), 186 s (ss) and 164 s (ff) of CPU, user and system of the whole command. Every corner was run twice, with the same figures. One more run with `--schematic` at tt (150 s) puts the schematic lines in place of the extraction and is used below only to locate the charge.

## Results

| figure (deck name) | tt | ss | ff |
|---|---|---|---|
| trim code (trim_code) | 8 | 8 | 6 |
| vbn1, vbn2 at rest | 1056.2, 1252.5 mV | 1088.9, 1272.2 mV | 1024.2, 1194.2 mV |
| vbn1 peak rise (vbn1_peak_mv) | 47.9 mV | 45.5 mV | 53.4 mV |
| vbn2 peak rise (vbn2_peak_mv) | 46.7 mV | 40.8 mV | 52.3 mV |
| vbn1 left at 7 ns (vbn1_left_mv) | 32.9 mV | 30.6 mV | 35.2 mV |
| vbn2 left at 7 ns (vbn2_left_mv) | 37.6 mV | 34.2 mV | 40.2 mV |
| tau1 change S1 to S7, diode (tau1_change_ps) | -5.02 ps | -5.33 ps | -5.70 ps |
| tau1 change S1 to S7, held (held_tau1_change_ps) | -0.61 ps | -0.77 ps | -0.35 ps |
| tau2 change P1 to P7, diode (tau2_change_ps) | -1.42 ps | -1.54 ps | -1.67 ps |
| tau2 change P1 to P7, held (held_tau2_change_ps) | -0.06 ps | +0.03 ps | -0.10 ps |
| pair LSB stage 1, diode (lsb_first_ps) | 27.05 ps | 29.48 ps | 25.43 ps |
| pair LSB stage 7, diode (lsb_last_ps) | 23.45 ps | 25.68 ps | 21.40 ps |
| pair LSB stage 1, held (held_lsb_first_ps) | 32.44 ps | 33.80 ps | 31.71 ps |
| pair LSB stage 7, held (held_lsb_last_ps) | 31.89 ps | 32.99 ps | 31.45 ps |

In the held runs neither bias moves by more than 1 uV (held_vbn1_swing_mv, held_vbn2_swing_mv), so the sources reach the nets inside xtop by their flattened names. The transient starts within 0.07 mV of the separate operating point at every corner.

Stage by stage at tt:

| stage | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| tau1, diode (ps) | 242.54 | 241.05 | 240.33 | 239.60 | 238.90 | 238.21 | 237.52 | 236.67 |
| tau1, held (ps) | 250.04 | 249.38 | 249.40 | 249.41 | 249.42 | 249.42 | 249.43 | 249.22 |
| tau2, diode (ps) | 215.50 | 215.19 | 214.96 | 214.74 | 214.52 | 214.29 | 214.07 | 213.66 |
| tau2, held (ps) | 217.60 | 217.53 | 217.54 | 217.53 | 217.54 | 217.53 | 217.54 | 217.33 |
| LSB, diode (ps) | 27.05 | 25.86 | 25.37 | 24.86 | 24.38 | 23.91 | 23.45 | 23.02 |
| LSB, held (ps) | 32.44 | 31.85 | 31.86 | 31.88 | 31.88 | 31.89 | 31.89 | 31.89 |

The review's figures were also taken at the currents of trim code 8, and they match the tt run within about 1 ps and 2 mV: vbn1 1.056 V to 1.105 V against 1056.2 mV to 1104.1 mV, 34 mV left at 7 ns against 32.9 mV, the start stages 242.8 ps to 236.2 ps against 242.5 ps to 236.7 ps over S1 to S8, the pair LSB 27.4 ps to 22.7 ps against 27.0 ps to 23.0 ps, and 31.6 ps held against 31.9 ps. The review's 6.6 ps of tau1 change compares with 5.9 ps from S1 to S8 here, and 5.0 ps from S1 to S7.

With the bias held, S1 is still 0.35 ps to 0.77 ps slower than S2 to S7. This is the first stage's own difference and is not kick. It is within the 2 ps on its own, so the kick's share of the tau1 change is 4.4 ps (tt), 4.6 ps (ss) and 5.3 ps (ff). Note that even stage 1 runs 7.5 ps faster on the diode bias than held (tt), because start_d and S0 have kicked vbn1 before S1 switches, and S1 kicks it while it switches.

## Bias node and charge

| figure (deck name) | tt | ss | ff |
|---|---|---|---|
| vbn1 resistance (vbn1_resistance_kohm) | 471 kohm | 441 kohm | 506 kohm |
| vbn1 capacitance (vbn1_capacitance_ff) | 294 fF | 296 fF | 292 fF |
| vbn1 time constant (vbn1_time_constant_ns) | 139 ns | 131 ns | 148 ns |
| vbn2 resistance, capacitance, time constant | 338 kohm, 306 fF, 103 ns | 315 kohm, 317 fF, 100 ns | 386 kohm, 304 fF, 117 ns |
| charge into held vbn1 at 7 ns (vbn1_conversion_charge_fc) | 10.04 fC | 9.47 fC | 10.61 fC |
| charge into held vbn1, 7 ns after clka falls (vbn1_frame_charge_fc) | 0.02 fC | 0.76 fC | 0.05 fC |
| charge into held vbn2 at 7 ns, after clka falls | 11.74, -0.04 fC | 11.10, 0.64 fC | 12.40, -0.04 fC |
| tau1 per mV of vbn1 (tau1_per_vbn1_ps_per_mv) | -0.335 ps | -0.347 ps | -0.356 ps |
| tau2 per mV of vbn2 (tau2_per_vbn2_ps_per_mv) | -0.096 ps | -0.123 ps | -0.102 ps |
| vbn1, vbn2 7 ns after clka falls, diode (vbn1_after_reset_mv) | -2.3, -2.6 mV | -0.03, -0.9 mV | -2.1, -2.1 mV |

The charge stays on the bias while the lines are switched, and the reset takes it back (at ss, 0.76 fC of it is still out 7 ns after clka falls). That matches the capacitance from each bias wire to the line outputs in the extracted netlist. vbn1 couples 4.26 fF to s0 to s9 and 2.22 fF to start_d, which rise, and 0.96 fF to pn0 to pn9, which fall when the stop edge passes, so 1.8 V gives 9.9 fC against the 10.04 fC measured. vbn2 couples 4.27 fF to p0 to p9 and 2.33 fF to stop, which gives 11.9 fC against 11.74 fC. The schematic lines have no such coupling. In the `--schematic` run at tt, vbn1 peaks at 12.8 mV, 0.26 mV is left at 7 ns, and the charge into the held bias is 0.008 fC at 7 ns. Their stages are 145 ps rather than 242 ps, without the drawn wire loads, so that run is not compared stage by stage.

## What the budget needs

The tau1 change from S1 to S7 is 5.0 ps to 5.7 ps against the 2 ps budget, and tau2 is within it (1.4 ps to 1.7 ps). The LSB of stage 7 is 13% to 16% below that of stage 1. The start line runs in under 2 ns, far inside the bias time constant, so the kick is set by Q/C alone and falls as the bias capacitance grows. To bring the kick's share down to 2 ps less the first stage's own difference, vbn1 needs about 0.93 pF (tt), 1.10 pF (ss) and 0.95 pF (ff) in all, three to four times the 294 fF it has. Holding the kick by resistance alone would need about 1 kohm, because the start line pushes about 0.8 fC a stage every 240 ps and the allowed rise from S1 to S7 is about 4 mV.

Between frames, transition 8 moves by about 8 x 0.34 ps for each mV of vbn1, so 0.1 LSB (2.5 ps) allows a difference of about 0.9 mV between a frame after code 0 and a frame after code 8 (0.93 mV at tt, 0.88 mV at ff). For vbn2, which differs between frames with and without a stop edge, the allowance is 2.5 mV to 3.3 mV. Since the reset returns the charge, there is no average shift under a conversion rate. What carries over is the tail of the conversion's kick less the tail of the reset's kick. With a single time constant tau, a frame of period T = 100 ns with clka high for H leaves the next frame's vbn1 offset by (Q/C)(exp(-T/tau) - exp(-(T-H)/tau)), and a run of such frames adds up to 1/(1 - exp(-T/tau)) times that. The figures below are estimates from the measured Q, C and tau, not simulations of frame sequences, and they charge the whole 10 fC to the code-8 frame. Part of it (start, start_d) switches in a code-0 frame too, so they are slightly pessimistic.

| clka high at 100 ns | vbn1 after a run of code-8 frames (tt) | transition 8 (tt, ss, ff) |
|---|---|---|
| 6 ns | -1.4 mV | 0.15, 0.15, 0.18 LSB |
| 50 ns | -14 mV | 1.5, 1.4, 1.7 LSB |
| 6 ns, vbn1 at 0.93 pF to 1.10 pF | -0.6 mV | 0.06, 0.05, 0.07 LSB |
| 50 ns, vbn1 at 0.93 pF to 1.10 pF | -5.1 mV | 0.55, 0.45, 0.61 LSB |

The 6 ns case agrees with the failure note Bias kick carried from frame to frame, which recorded vbn1 1.3 mV lower after code 8 than after code 0 at 100 ns (eight frames at trim 5). The present bias sits near the worst case, because its time constant is close to the frame period. Either route out of it is large:

- Capacitance alone, with the time constant much longer than the frame, leaves about Q·H/(C·T), so vbn1 needs 0.65 pF at a 6 ns clka and 5.4 pF at 50 ns (tt).
- Resistance, with the time constant much shorter than the clka low time, needs the reset's tail gone before the next frame. With the 0.93 pF to 1.10 pF of the first budget, that is about 40 kohm at a 6 ns clka and 20 kohm at 50 ns, against the 441 kohm to 506 kohm of the diode now. A diode at 0.5 uA cannot get there (its gm is at most about I/(n·kT/q), some 15 uS), so it takes a buffered bias, which brings the stability and start-up rows that the architecture now leaves out.

Every requirement above scales with the charge, and most of the charge is the drawn coupling of the bias wires to the line outputs, not the starving devices. A bias wire shielded from s0 to s9, start_d, p0 to p9 and stop in the array would cut the charge and the needed capacitance or impedance with it, before any decoupling is sized. The settling row for vbn2 limits its decoupling, while vbn2 meets the in-line budget already and needs only the between-frame figure. With the bias held, the pair LSB at a given code is 5 ps to 10 ps larger (31.9 ps against 23.4 ps to 27.0 ps at code 8, tt), so a bias network that removes the kick will move the landing code down, and the trim range has to be re-checked with it.

## Resized stage

The same deck on the resized stage (input nfet W=2.52, q pfet W=3.36, seven starving units, keeper limiters L=8; Device contributions to the stage-pair mismatch, After the resize), `signoff sim design/eistak_design.toml kick --corner tt` and the same at ss and ff, one run after the other on a copy of the resized cell while the clean-clone CI of that cell ran beside them:

| figure (deck name) | tt | ss | ff |
|---|---|---|---|
| trim code (trim_code) | 8 | 8 | 6 |
| vbn1 peak rise (vbn1_peak_mv) | 57.8 mV | 50.6 mV | 66.7 mV |
| vbn2 peak rise (vbn2_peak_mv) | 54.8 mV | 47.9 mV | 63.2 mV |
| charge into vbn1 over the conversion (vbn1_conversion_charge_fc) | 18.8 fC | 17.7 fC | 19.8 fC |
| tau1 change S1 to S7, diode (tau1_change_ps) | -6.75 ps | -6.44 ps | -6.87 ps |
| tau1 change S1 to S7, held (held_tau1_change_ps) | +0.16 ps | -0.16 ps | +0.13 ps |
| tau2 change P1 to P7, diode (tau2_change_ps) | -1.77 ps | -2.03 ps | -2.15 ps |
| pair LSB stage 1, diode (lsb_first_ps) | 29.51 ps | 33.52 ps | 23.96 ps |
| pair LSB stage 7, diode (lsb_last_ps) | 24.53 ps | 29.11 ps | 19.24 ps |

The kick grew with the resize: the charge that a conversion puts on vbn1 rose from about 10 fC to 18 fC to 20 fC. Seven starving units in place of four carry 75% more of their gate capacitance on each bias, and the q edges are faster; how the charge splits between the starving devices and the wires was not run again. tau1 now falls 6.4 ps to 6.9 ps from S1 to S7 against the 2 ps of the plan, and the pair LSB falls by 4.4 ps to 5.0 ps along the line. Held, the change stays under 0.2 ps, so the bias, not the stage, carries it. The bias network is not redesigned yet (pending, bias_kick).

## Bias network

Two changes hold the kick. Both biases now run in met3 over their row's vss rail and drop to each stage's bias contact, so they no longer run beside the line wires and start_d. A 1.7 pF MOS capacitor (XMCAP1 in tdc_dac, nine nfet_01v8 of W=5 L=5 with source, drain and body at vss) decouples vbn1. vbn2 is left as it was, because its settling after a trim change must fit in one calibration frame and its delay moves four times less per mV.

The extracted netlist of the array gives the coupling of vbn1 to each net before and after the move of the bus:

| net | beside the line wire | over the rail |
|---|---|---|
| s0 to s8, each (rise in a conversion) | 0.958 fF | 0.243 fF |
| start_d (rises) | 3.84 fF | 1.03 fF |
| stop (rises) | 0.03 fF | 0.58 fF |
| pn0 to pn9, each (fall when the stop edge passes) | 0.154 fF | 0.164 fF |
| n2 of each start stage (rises and returns within the edge) | 1.23 fF | 1.19 fF |

The kick deck was run at each step at tt, then at ss and ff on the kept network, all at trim code 8 (6 at ff) with the stop line's ten base units of that time, so that the figures compare with those above (`signoff sim design/eistak_design.toml kick --corner tt`, and ss and ff, each alone on a copy of the cell, about 5 min of CPU a run):

| figure (deck name) | resized stage | bus over the rail | and 0.6 pF (tt) | kept, tt | kept, ss | kept, ff |
|---|---|---|---|---|---|---|
| vbn1 capacitance (vbn1_capacitance_ff) | 510 fF | 510 fF | 1084 fF | 2232 fF | 2247 fF | 2216 fF |
| vbn1 time constant (vbn1_time_constant_ns) | 240 ns | 240 ns | 511 ns | 1052 ns | 992 ns | 1122 ns |
| charge into held vbn1 over the conversion (vbn1_conversion_charge_fc) | 18.8 fC | 4.37 fC | | 4.37 fC | 4.12 fC | 4.64 fC |
| vbn1 peak rise (vbn1_peak_mv) | 57.8 mV | 28.8 mV | 14.6 mV | 6.8 mV | 5.6 mV | 8.8 mV |
| vbn2 peak rise (vbn2_peak_mv) | 54.8 mV | 25.9 mV | 25.9 mV | 25.9 mV | 21.0 mV | 32.7 mV |
| tau1 change S1 to S7 (tau1_change_ps) | -6.75 ps | -3.28 ps | -2.03 ps | -1.03 ps | -0.79 ps | -1.17 ps |
| tau2 change P1 to P7 (tau2_change_ps) | -1.77 ps | -0.79 ps | -0.79 ps | -0.79 ps | -0.74 ps | -1.21 ps |
| pair LSB, stage 1 and stage 7 (lsb_first_ps, lsb_last_ps) | 29.5, 24.5 ps | 31.5, 29.0 ps | 34.4, 33.1 ps | 35.8, 35.5 ps | 39.7, 39.7 ps | 29.3, 29.4 ps |

The first column is the run on the resized stage above (ss and ff are there). With the bus over the rail the charge that stays on vbn1 for the conversion falls from 18.8 fC to 4.4 fC, and what is left of the in-line kick comes mostly from the n2 nodes, which rise under every stage as it fires and return within about a nanosecond. That part is fast, so capacitance holds it. With 2.2 pF on vbn1, tau1 and tau2 change by at most 1.21 ps from the first stage to the last at every corner, inside the 2 ps of the budget, and the pair LSB is flat along the line. The held runs still differ by 0.11 ps to 0.16 ps between S1 and the rest, which is the first stage's own difference.

The larger capacitance slows the start of the bias. The power-up deck (benches/powerup.sp) ramps the supply and iref over 1 us with the trim at 1000 and both clocks low, and takes the time after the ramp at which each bias stays within 0.5 mV of its final value (`signoff sim design/eistak_design.toml powerup --corner tt,ss,ff`, about 20 s of CPU a corner, run with the stop line's ten base units):

| figure | tt | ss | ff |
|---|---|---|---|
| vbn1 settled (vbn1_settle_us) | 11.3 us | 11.5 us | 12.5 us |
| vbn2 settled (vbn2_settle_us) | 2.6 us | 2.6 us | 2.6 us |

rst_n must therefore stay low for 15 us after power-up (datasheet, Timing), and every converter bench that starts from power-up holds it that long. The first calibrate runs with the decoupling kept the 1 us reset and landed on codes 14 and 15, because the search ran on a start bias still charging (failure note: The search ran on a start bias still charging). Calibration after reset release is unchanged, 2.69 us to 2.73 us over the corners and crossings, because vbn2 carries no added capacitance.

Removing the kick makes the start line slower at a given current, so the LSB at a code rose by about 6 ps and the search landed on code 3 at tt. The stop line's base current was cut from ten units to nine (0.50 uA), so that the search lands near the middle of the trim over the crossings (Crossings of the specified ranges). The DAC full scale falls to 1.33 uA.

## Carry from frame to frame

The carry deck (benches/carry.sp) runs pairs of converters in one transient. In each pair one converter first reads a frame of code 0 (clkb already high when clka rises) and the other a frame of code 8 with no stop edge, which differ most in the charge they leave on vbn1 and vbn2. A free probe frame follows 100 ns after the first frame's clka edge, at the datasheet's shortest period, and the shift of transition k is the change of the start arrival at stage k less that of the stop arrival between the two converters. The pairs differ in how long clka stays high in the first frame: 5 ns, 10 ns and 50 ns. One run at each corner (`signoff sim design/eistak_design.toml carry --corner tt,ss,ff`) took about 15 min of CPU, with the stop line's six base units of that time at code 8 (6 at ff):

| clka high in the first frame | 5 ns | 10 ns | 50 ns |
|---|---|---|---|
| worst shift of a transition, tt (carry_worst_lsb) | 0.12 LSB | 0.21 LSB | 0.27 LSB |
| ss | 0.16 LSB | 0.16 LSB | 0.12 LSB |
| ff | 0.16 LSB | 0.10 LSB | 0.16 LSB |
| vbn1 after code 8 less after code 0, tt (carry_vbn1_mv) | -1.24 mV | -1.93 mV | -1.87 mV |
| vbn2 likewise, tt (carry_vbn2_mv) | +0.28 mV | +0.55 mV | +2.29 mV |

The budget allows 0.1 LSB, so the carry is not met yet (pending, bias_kick). The vbn1 residual is ten to fifty times what the leak of the diode over the first frame gives (about 0.03 mV at 5 ns), so most of it does not come through the start bias alone. At ss the shift is -2.5 ps already at transition 1 and changes little along the line, which no bias residual explains. One more run at tt on a copy of the deck, with a third converter whose code-8 frame has its clkb 3 ns after clka, so that the stop line runs in both frames of the comparison, moved transition 8 by 1.4 ps (0.05 LSB) against 3.3 ps without the stop edge. Two things besides the bias differ between the frames and were not separated: the stop line and its bias run only in one of them (through the shared nodes of the DAC, iref and vcas, they reach i1), and the hold latches hold ones after code 8 and zeros after code 0, which changes the load that each s sees. A third candidate is the keeper nodes of each stage (kp and kn), which recover through the L=8 limiters and so differ between a stage that fired in the frame before and one that did not. vbn2 differs by 0.3 mV at 5 ns, which at 0.09 ps a mV moves transition 8 by 0.2 ps, so the stop-line history does not act through its bias. The deck also leaves the state of each hold latch at the operating point to the simulator, which differs between converters. Separating these is the next step.
