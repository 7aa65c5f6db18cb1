# Bias kick in one conversion

Every stage of a line is starved from one shared bias (vbn1 for the start line, vbn2 for the stop line), and each bias is made by a stack of twenty diode units fed from tdc_dac. A stage that fires pushes charge into its bias, and the diode takes it away slowly, so the stages later in the line run on a higher vbn and get faster. The design review of the landing at bcf2a2a (finding RV-2) measured this in a free conversion. The budget (Eistak architecture, Budgets, row "bias kick") allows tau1 and tau2 to change by at most 2 ps from the first stage to the last, and a transition to move by at most 0.1 LSB between a frame after code 0 and a frame after code 8 at the datasheet's shortest period of 100 ns.

## The deck

benches/kick.sp holds tdc_top at a trim code picked from the supply, with DC trim sources, iref at 1 uA and the kit flip-flops on therm. The runs in this section and under Resized stage held code 8 at tt and ss and 6 at ff, the landing of the DAC of that time. The deck now holds the landing of the kept design (Bias network). clka rises at 5 ns and falls at 13 ns, and clkb rises 3 ns after clka, so both edges pass every stage and none is closed. The transient starts from the operating point, where both lines are reset and the bias is at rest. The same conversion is run three times:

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

The kick deck was run at each step at tt, at trim code 8 with the stop line's ten base units of that time, so that the figures compare with those above (`signoff sim design/eistak_design.toml kick --corner tt`, each alone on a copy of the cell, about 5 min of CPU a run):

| figure (deck name) | resized stage | bus over the rail | and 0.6 pF | and 1.7 pF (kept) |
|---|---|---|---|---|
| vbn1 capacitance (vbn1_capacitance_ff) | 510 fF | 510 fF | 1084 fF | 2232 fF |
| vbn1 time constant (vbn1_time_constant_ns) | 240 ns | 240 ns | 511 ns | 1052 ns |
| charge into held vbn1 over the conversion (vbn1_conversion_charge_fc) | 18.8 fC | 4.37 fC | | 4.37 fC |
| vbn1 peak rise (vbn1_peak_mv) | 57.8 mV | 28.8 mV | 14.6 mV | 6.8 mV |
| vbn2 peak rise (vbn2_peak_mv) | 54.8 mV | 25.9 mV | 25.9 mV | 25.9 mV |
| tau1 change S1 to S7 (tau1_change_ps) | -6.75 ps | -3.28 ps | -2.03 ps | -1.03 ps |
| tau2 change P1 to P7 (tau2_change_ps) | -1.77 ps | -0.79 ps | -0.79 ps | -0.79 ps |
| pair LSB, stage 1 and stage 7 (lsb_first_ps, lsb_last_ps) | 29.5, 24.5 ps | 31.5, 29.0 ps | 34.4, 33.1 ps | 35.8, 35.5 ps |

The first column is the run on the resized stage above (ss and ff are there). With the bus over the rail the charge that stays on vbn1 for the conversion falls from 18.8 fC to 4.4 fC, and what is left of the in-line kick comes mostly from the n2 nodes, which rise under every stage as it fires and return within about a nanosecond. That part is fast, so capacitance holds it.

The kept design lands on trim 5 at tt, 4 at ss and 6 at ff, with the stop line's nine base units (see below), and the deck now runs at those codes. The figures below come from the extracted tdc_lines with the schematics of the other cells (tdc_edge, tdc_hold, tdc_dac), on main at 6749a47 with the layout from `make build`, from `signoff sim design/eistak_design.toml kick --corner tt -j 1` and the same at ss and ff. The runs shared a machine with other simulations, two at a time, and took 170 s (tt), 185 s (ss) and 151 s (ff) of CPU, user and system of the whole command.

| figure (deck name) | tt | ss | ff |
|---|---|---|---|
| trim code (trim_code) | 5 | 4 | 6 |
| vbn1, vbn2 at rest | 1056.2, 1173.0 mV | 1088.9, 1178.0 mV | 1024.2, 1172.5 mV |
| vbn1 capacitance, time constant (vbn1_capacitance_ff, vbn1_time_constant_ns) | 2232 fF, 1052 ns | 2247 fF, 992 ns | 2216 fF, 1122 ns |
| vbn2 resistance, capacitance, time constant | 380 kohm, 525 fF, 200 ns | 368 kohm, 523 fF, 193 ns | 398 kohm, 523 fF, 208 ns |
| charge into held vbn1 over the conversion (vbn1_conversion_charge_fc) | 4.39 fC | 4.11 fC | 4.64 fC |
| charge into held vbn2 over the conversion (vbn2_conversion_charge_fc) | 6.87 fC | 6.46 fC | 7.29 fC |
| vbn1 peak rise (vbn1_peak_mv) | 6.8 mV | 5.5 mV | 8.7 mV |
| vbn2 peak rise (vbn2_peak_mv) | 26.9 mV | 22.2 mV | 33.2 mV |
| vbn1, vbn2 7 ns after clka falls (vbn1_after_reset_mv, vbn2_after_reset_mv) | +1.94, -0.58 mV | +1.73, +1.61 mV | +2.03, -0.45 mV |
| tau1 change S1 to S7 (tau1_change_ps) | -1.03 ps | -0.77 ps | -1.16 ps |
| tau1 change S1 to S7, held (held_tau1_change_ps) | -0.03 ps | -0.16 ps | +0.11 ps |
| tau2 change P1 to P7 (tau2_change_ps) | -1.24 ps | -1.26 ps | -1.39 ps |
| pair LSB, stage 1 and stage 7 (lsb_first_ps, lsb_last_ps) | 27.4, 27.6 ps | 25.7, 26.2 ps | 27.4, 27.6 ps |
| tau1 per mV of vbn1 (tau1_per_vbn1_ps_per_mv) | -0.370 ps | -0.422 ps | -0.303 ps |
| tau2 per mV of vbn2 (tau2_per_vbn2_ps_per_mv) | -0.144 ps | -0.204 ps | -0.106 ps |

tau1 and tau2 change by at most 1.39 ps from the first stage to the last at every corner, inside the 2 ps of the budget, and the pair LSB stays within 0.5 ps along the line. The held runs differ by at most 0.16 ps between S1 and S7, which is the first stage's own difference. At its landing code vbn2 carries more charge than vbn1 and rises four times as far, but its delay moves less per mV. Note that in the diode runs vbn1 is still 1.7 mV to 2.0 mV above rest 7 ns after clka falls, while the charge into the held bias has returned to within 0.3 fC by then. The carry deck below measures what is left of it at the next frame.

The larger capacitance slows the start of the bias. The power-up deck (benches/powerup.sp) ramps the supply and iref over 1 us with the trim at 1000 and both clocks low, and takes the time after the ramp at which each bias stays within 0.5 mV of its final value (`signoff sim design/eistak_design.toml powerup --corner tt -j 1` and the same at ss and ff, on main at 6749a47, extracted lines and schematics of the other cells, with the stop line's nine base units, 41 s (tt), 40 s (ss) and 36 s (ff) of CPU). The deck holds the trim at the FSM's reset code, so it does not depend on the landing trim:

| figure | tt | ss | ff |
|---|---|---|---|
| vbn1 settled (vbn1_settle_us) | 12.0 us | 11.3 us | 12.9 us |
| vbn2 settled (vbn2_settle_us) | 2.5 us | 2.6 us | 2.5 us |
| vbn1, vbn2 final (vbn1_final_mv, vbn2_final_mv) | 1056.2, 1233.6 mV | 1088.9, 1254.5 mV | 1024.2, 1215.3 mV |

The earlier runs, with ten base units, gave 11.3 us, 11.5 us and 12.5 us for vbn1. rst_n must therefore stay low for 15 us after power-up (datasheet, Timing), which leaves 2.1 us of margin at ff, and every converter bench that starts from power-up holds it that long. The first calibrate runs with the decoupling kept the 1 us reset and landed on codes 14 and 15, because the search ran on a start bias still charging (failure note: The search ran on a start bias still charging). Calibration after reset release is unchanged, 2.69 us to 2.73 us over the corners and crossings, because vbn2 carries no added capacitance.

Removing the kick makes the start line slower at a given current, so the LSB at a code rose by about 6 ps and the search landed on code 3 at tt. The stop line's base current was cut from ten units to nine (0.50 uA), so that the search lands near the middle of the trim over the crossings (Crossings of the specified ranges). The DAC full scale falls to 1.33 uA.

## Carry from frame to frame

The carry deck (benches/carry.sp) runs five converters in one transient, so that their probe frames see the same time steps, each at the landing trim of its corner. Every converter reads three frames 100 ns apart, the datasheet's shortest period:

- a common frame with clkb 112 ps after clka, which reads 4 in every converter and sets each hold latch, line and bias the same way
- a history frame, which differs between the converters
- a free probe frame, with clkb 3 ns after clka

The history frame reads 0 (clkb high 1 ns before clka, so the stop line runs and the start line is closed), 8 without a stop edge (only the start line runs) or 8 with a stop edge 3 ns after clka, past the end of the start line (both lines run). clka stays high for 5 ns in all three, and the frames reading 0 and 8 without a stop edge are run once more with clka high for 50 ns. The deck fails unless every converter read 4 after the common frame and the intended code after its history frame. The shift of transition k is the change of the start arrival at stage k less that of the stop arrival, from the converter after code 0 to one after code 8, in LSB of the probe frame after code 0.

The earlier deck ran one frame before the probe, straight from the operating point, at trim code 8 (6 at ff). The hold latches came up there in different states in different converters (one therm3 started high), so part of its shifts was latch history. Its figures (0.10 LSB to 0.27 LSB) are replaced by those below, and its pair with clka high 10 ns was dropped.

The deck turns device bypass off (`.option bypass=0`), as the run deck below does. Its first runs kept the configuration's bypass, and their vbn1 differences (-1.44 mV to +1.64 mV) were of the size of the wander that bypass leaves on the start bias (failure note: Device bypass moved the calibration). Those runs gave 0.057 LSB to 0.198 LSB with clka high 5 ns and up to 0.184 LSB at 50 ns (commit 6749a47, 525 s to 636 s of CPU a run), and their figures are not used.

The figures below come from the extracted tdc_lines with the schematics of the other cells, at commit b1a7cdc (stop gate enabled from ca6) with the deck's bypass line of commit 3e601f1 and the layout from `make build`, from `signoff sim design/eistak_design.toml carry --corner tt,ss,ff -j 2` (2026-12-25). The deck prints no CPU time, and each run took about 20 min of wall time with a clean-clone CI and other simulations beside it. The trim is still 5, 4 and 6, the landing with bypass, one or two codes above the landing without it.

| figure (deck name) | tt | ss | ff |
|---|---|---|---|
| code read in the common frame (carry_common_code) | 4 | 4 | 4 |
| LSB of the probe frame after code 0 (carry_lsb_ps_high5) | 27.43 ps | 25.91 ps | 27.63 ps |
| worst shift, code 8 without a stop edge, clka high 5 ns (carry_worst_lsb_high5) | 0.037 LSB | 0.049 LSB | 0.031 LSB |
| worst shift, code 8 with a stop edge, clka high 5 ns (carry_worst_lsb_stop5) | 0.010 LSB | 0.012 LSB | 0.009 LSB |
| worst shift, code 8 without a stop edge, clka high 50 ns (carry_worst_lsb_high50) | 0.052 LSB | 0.092 LSB | 0.030 LSB |
| vbn1 after code 8 less after code 0, in the same order (carry_vbn1_mv) | -0.024, -0.020, -0.137 mV | -0.026, -0.020, -0.130 mV | -0.022, -0.019, -0.136 mV |
| vbn2 likewise (carry_vbn2_mv) | +0.32, +0.12, +2.30 mV | +0.35, +0.11, +2.27 mV | +0.32, +0.12, +2.34 mV |
| start arrival at S8 likewise (carry_start_last_ps) | -0.95, -0.37, -0.58 ps | -1.21, -0.44, -0.83 ps | -0.81, -0.35, -0.51 ps |
| stop arrival at P8 likewise (carry_stop_last_ps) | -0.13, -0.13, -1.99 ps | -0.28, -0.19, -3.16 ps | -0.05, -0.10, -1.33 ps |

Every shift is within the 0.1 LSB of the budget, the largest 0.092 LSB at ss with clka high 50 ns. Without bypass vbn1 differs by 0.03 mV or less after one frame with clka high 5 ns. What is left is a start arrival earlier by 0.35 ps to 1.2 ps at every stage, the line history ahead of S1, and with clka high 50 ns the stop line's vbn2, released only 50 ns before the probe frame with its 200 ns time constant, 2.3 mV higher.

## Shares of the carry

The runs of this section kept device bypass, whose wander on vbn1 is of the size of the differences that they rest on, so the shares below are the record of what was run and not a finding. Without bypass vbn1 differs by 0.03 mV or less after one frame (above).

To find the share of the start bias, the three converters with clka high 5 ns were run once more at each corner on a copy of the generated deck, with the same netlists, with vbn1 of every converter held at its operating point by an ideal source through 1 mohm (300 s, 295 s and 246 s of CPU at tt, ss and ff). What is left then is the history of the lines themselves and of vbn2, and the difference from the deck is the share of vbn1. The held runs have no in-line kick, so their LSB is about 2 ps larger, and the common frame read 3 at ff. A second estimate of the vbn1 share is its difference at the probe frame times the delay per mV from the kick deck, over eight stages. The deck also fits the start and stop arrivals against k (carry_start_slope_ps, carry_stop_slope_ps), because a bias difference changes every stage of its line alike.

| shift of transition 8, clka high 5 ns | tt | ss | ff |
|---|---|---|---|
| without a stop edge, bias free (deck) | +1.53 ps | -2.67 ps | +3.05 ps |
| without a stop edge, vbn1 held | -1.31 ps | -1.50 ps | -0.96 ps |
| share of vbn1 | +2.84 ps | -1.17 ps | +4.02 ps |
| share of vbn1 from its difference and the delay per mV | +2.01 ps | -2.25 ps | +3.50 ps |
| with a stop edge in both, bias free (deck) | -0.01 ps | -5.08 ps | +2.92 ps |
| with a stop edge in both, vbn1 held | -0.53 ps | -0.40 ps | -0.25 ps |
| share of vbn1 | +0.51 ps | -4.68 ps | +3.17 ps |
| share of vbn1 from its difference and the delay per mV | -0.20 ps | -5.54 ps | +2.72 ps |
| worst shift with vbn1 held, without and with a stop edge | 0.047, 0.018 LSB | 0.060, 0.015 LSB | 0.036, 0.009 LSB |

The start bias carries the carry. With vbn1 held, no transition moves by more than 0.06 LSB at any corner, and what moves is mostly the start arrival by the same amount at every stage. Which history moves vbn1 depends on the corner. A start line that fired leaves vbn1 higher at the next frame at ss (+1.6 mV), lower at ff (-1.1 mV), and about where it was at tt (+0.07 mV). A frame without a stop edge leaves vbn1 lower by a further 0.75 mV (tt), 0.97 mV (ss) and 0.32 mV (ff), so the stop line's history reaches the start bias too. In the case of the budget, a frame reading 8 without a stop edge against one reading 0, the two partly cancel at ss and add at ff, and at tt the stop line's part is nearly all of it.

The stop line's own share is what changes between the two history frames that read 8 with vbn1 held. It is -0.8 ps (tt), -1.1 ps (ss) and -0.7 ps (ff) at transition 8, nearly the same at every transition, and it sits in the start arrivals rather than in the stop line, ahead of S1 (edge buffers, set gate or front stage). vbn2 adds 0.2 ps to 0.6 ps at transition 8 at 5 ns, as its difference times its delay per mV gives. With clka high 50 ns, vbn2 is released only 50 ns before the probe frame, with its 200 ns time constant, so it differs by 2.1 mV to 2.3 mV and moves the stop arrivals by 1.3 ps to 3.1 ps at P8. The 50 ns pair was not run with vbn1 held.

A single history frame understates a run of equal codes, because vbn1 recovers with a time constant of about 1 us and the frames come every 100 ns. One more run at tt on a copy of the deck, with only the two converters reading 0 and 8 without a stop edge and eight history frames before the probe (as in the failure note Bias kick carried from frame to frame), left vbn1 6.24 mV lower after the code-8 frames and moved transition 8 by 20.8 ps (0.77 LSB), 363 s of CPU. This was not run at ss or ff. That copy ran with device bypass and the committed tdc_edge, and the next section shows that bypass made most of it.

## Carry after a run of frames

The run deck (benches/carry_run.sp) holds two converters in one transient at one conversion period, each at the landing trim of its corner. Both read a common frame with clkb 112 ps after clka, then a run of history frames, then a free probe frame with clkb 3 ns after clka. In the run one converter reads 0 (clkb high 1 ns before clka) and the other reads 8 without a stop edge, as in the carry deck. clka is high for 5 ns in every frame. The period and the length of the run are parameters (period, 1 us, and history, 8), so signoff can set them with `--at`. The deck reads every hold latch halfway through each frame and fails unless both converters read the same middle code in the common frame and 0 and 8 in every history frame. It prints the shift of every transition in the probe frame as the carry deck does, the vbn1 and vbn2 differences 0.1 ns before the probe frame, and the same differences 1.1 ns before each frame after a history frame, which give the growth over the run.

The deck turns device bypass off (`.option bypass=0`, after the configuration's reltol=1e-4 trtol=1 bypass=1). With bypass the vbn1 difference wandered from frame to frame by up to 1 mV, because the charge that a bypassed device leaves out stays on the start bias for a microsecond. At tt and 100 ns:

| options | vbn1 difference after 1, 2, 3, 4 ... 8 frames | worst shift (run_worst_lsb) | CPU |
|---|---|---|---|
| reltol=1e-4, bypass | -0.36, +0.38, +0.34, +1.47 ... +2.82 mV | 0.366 LSB | 412 s |
| reltol=1e-4, no bypass | -0.023, -0.044, -0.064, -0.082 ... -0.137 mV | 0.039 LSB | 475 s |
| reltol=1e-5, no bypass | -0.024, -0.046, -0.065, -0.083 ... -0.139 mV | 0.039 LSB | 1126 s |

Before the option was added, the deck gave 0.147 LSB (ss) and 0.813 LSB (ff) at 100 ns, and 0.226, 0.053 and 0.149 LSB at 1 us. At 1 us, copies of the generated deck with reltol=1e-5 and no bypass gave 0.058 LSB (tt) and 0.040 LSB (ff), against 0.060 LSB and 0.039 LSB without bypass alone. Without bypass the vbn1 difference grows smoothly, and its growth over the run fits a ratio of 0.911 (tt), 0.897 (ss) and 0.918 (ff) from frame to frame at 100 ns, which is exp(-T/tau) with the time constants of the kick deck (0.909, 0.904, 0.915).

The figures below come from the extracted tdc_lines with the schematics of the other cells, on main at b1a7cdc, whose tdc_edge enables the stop gate from ca6, with the layout from `make build`. The runs began on 6749a47 with that tdc_edge in the working tree, and no cell changed between them. The runs were these, and the same at ss and ff:

```
signoff sim design/eistak_design.toml carry_run --corner tt -j 1
signoff sim design/eistak_design.toml carry_run --corner tt --at period=100e-9 -j 1
```

Each wrote to a scratch folder (`--out`), three at a time on a machine shared with other simulations. The run at tt and 100 ns is the deck that signoff generated for the run with bypass, with only its option line changed to bypass=0, which gives the same options as the deck. CPU is user and system of the whole command.

| figure (deck name) | tt, 1 us | ss, 1 us | ff, 1 us | tt, 100 ns | ss, 100 ns | ff, 100 ns |
|---|---|---|---|---|---|---|
| code read in the common frame (run_common_code) | 4 | 4 | 4 | 4 | 4 | 4 |
| LSB of the probe frame after code 0 (run_lsb_ps) | 27.50 ps | 26.01 ps | 27.71 ps | 27.38 ps | 25.87 ps | 27.62 ps |
| worst shift (run_worst_lsb) | 0.060 LSB | 0.079 LSB | 0.039 LSB | 0.039 LSB | 0.050 LSB | 0.035 LSB |
| shift of transition 8 (run_last_ps) | -1.66 ps | -2.06 ps | -1.06 ps | -0.35 ps | -0.16 ps | -0.49 ps |
| start arrival at S8, after code 8 less after code 0 (run_start_last_ps) | -1.10 ps | -1.31 ps | -0.83 ps | -0.67 ps | -0.82 ps | -0.66 ps |
| stop arrival at P8 likewise (run_stop_last_ps) | +0.56 ps | +0.75 ps | +0.23 ps | -0.32 ps | -0.66 ps | -0.17 ps |
| vbn1 likewise, at the probe frame (run_vbn1_mv) | -0.015 mV | -0.013 mV | -0.015 mV | -0.137 mV | -0.148 mV | -0.131 mV |
| vbn2 likewise, at the probe frame (run_vbn2_mv) | +0.004 mV | +0.003 mV | +0.004 mV | +0.803 mV | +0.835 mV | +0.812 mV |
| vbn1 likewise, after the first frame of the run | -0.009 mV | -0.008 mV | -0.009 mV | -0.023 mV | -0.026 mV | -0.022 mV |
| CPU | 707 s | 694 s | 702 s | 475 s | 580 s | 523 s |

Every converter read 4 in the common frame and the intended code in all eight history frames. The worst shift lies at transition 1 at 100 ns and at or next to transition 8 at 1 us, where it changes by less than 0.4 ps along the line. It is mostly a shift of the start arrival by nearly the same 0.6 ps to 1.3 ps at every stage, the line history ahead of S1 that the held runs of the carry deck show. At 100 ns the stop part follows vbn2, which is 0.8 mV higher after the code-8 frames. At 1 us vbn2 has settled within 0.01 mV, and the stop part is a constant +0.23 ps to +0.75 ps at every stage. vbn1 differs by less than 0.15 mV, which moves transition 8 by at most about 0.5 ps.

At 1 us vbn1 has settled after three frames of the run, so eight frames is the worst case. At 100 ns its difference is still growing after eight frames. Continued, it tends to 1/(1 - exp(-8T/tau)), or 1.8 to 2.0 times, the value after eight, so -0.26 mV to -0.27 mV at every corner. That moves transition 8 by a further +0.3 ps to +0.4 ps (0.015 LSB) and transition 1 by less than 0.05 ps, so the worst shift of a long run at 100 ns stays within about 0.05 LSB. vbn2 has settled within 2% after eight frames at 100 ns.

The 0.1 LSB of the budget holds after a run of eight frames at 1 us and at 100 ns, at every corner, with clka high 5 ns. The margin is smaller at 1 us (0.079 LSB at ss) than at 100 ns (0.050 LSB at ss), because the constant parts of the start and stop arrivals have not decayed after 1 us, and at 1 us vbn2 no longer offsets the stop part. Where that memory sits was not traced. Periods between 100 ns and 1 us, shorter periods and a longer clka high time were not run with this deck.

## What was run and what the budgets give

The kick, power-up, carry and run decks were run at tt, ss and ff as listed above, the run deck at 1 us and 100 ns, and the carry deck with vbn1 held only on copies of it. One more run of a copy of the kick deck at tt held only vbn2 (51 s of CPU). It left vbn1 1.5 mV above rest 7 ns after clka falls, against 1.9 mV with both biases free, so most of that residue does not come through vbn2, and it was not traced further. No run used the schematic lines, mismatch samples or the converter benches.

- In-line kick: tau1 and tau2 change by at most 1.39 ps from S1 to S7 (tau2 at ff), inside the 2 ps of the budget.
- Carry after a run of eight frames, clka high 5 ns: within the 0.1 LSB of the budget at every corner, at most 0.079 LSB at 1 us and 0.050 LSB at 100 ns, both at ss (run deck, without bypass). A longer run at 100 ns adds about 0.015 LSB at transition 8.
- Carry after one frame, without bypass: at most 0.049 LSB with clka high 5 ns and 0.092 LSB with clka high 50 ns (ss), within the 0.1 LSB of the budget at every corner (carry deck at commit b1a7cdc with its bypass line). The held copies were not run again without bypass.
- Power-up: vbn1 settles within 12.9 us at every corner, inside the 15 us that rst_n is held.

The shares of the carry were taken with bypass, so the share of vbn1 there may be mostly the wander. Without bypass both carry decks leave vbn1 within 0.15 mV, and what remains of the carry is the line history ahead of S1 and the vbn2 difference. Where that history sits was not traced.
