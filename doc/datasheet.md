# Eistak datasheet

Eistak is an 8-stage Vernier delay-latch time-to-digital converter on SKY130,
made to sit beside each column of a SPAD time-of-flight sensor as its fine
interpolator. It converts the interval between a start edge (clka) and a stop
edge (clkb) into a thermometer code of 0 to 8 with a 25 ps LSB, so it covers
about 190 ps. A SAR search over a 4-bit current trim runs at reset release and
sets the LSB against a 150 ps calibration interval from the system. Code 8 is
overflow. The logic beside it turns the thermometer code into binary.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 V to 1.9 V |
| clka | input | start edge. A rising edge opens a conversion, and clka low resets both lines |
| clkb | input | stop edge, rising Δt after clka, of any width. A clkb already high when clka rises sets the stop two inverters ahead of the start and reads 0, and a clkb edge while clka is low is ignored |
| iref | input | 1 uA reference, sunk from the pin |
| trim[3:0] | input | trim code from tdc_cal. A higher code gives more stop-line current and a larger LSB |
| therm[7:0] | output | held thermometer code. therm[k-1] is high when the start edge passed stage k |
| clk | input (tdc_cal) | at most 50 MHz during calibration, and can be stopped once done is high. The FSM counts its settling wait in clk cycles |
| rst_n | input (tdc_cal) | asynchronous reset, released synchronously. trim is 1000 in reset |
| done | output (tdc_cal) | high once the search has finished and the trim is frozen |
| code[3:0] | output (tdc_encode) | binary code 0 to 8, the count of ones in therm |

The encoder counts the ones of therm. A stage cut part-way by the stop edge can
leave one bubble next to the edge (11101000), and the count then reads the code
of the clean word with the same number of ones, which is within one code of the
edge.

## Timing

| item | value | note |
|---|---|---|
| clka high | 5 ns to 500 ns | the test frames use 6 ns, and a conversion takes about 4 ns from clka rising to the capture strobe |
| conversion period | at least 100 ns (1 us at 1 MS/s) | a frame that read 8 moves the transitions of the next frame by at most 0.092 LSB against one that read 0, and a run of eight such frames by at most 0.050 LSB at 100 ns and 0.079 LSB at 1 us (carry and run decks at tt, ss and ff, without device bypass, extracted lines; note Bias kick in one conversion, Carry from frame to frame and Carry after a run of frames) |
| Δt range | 0 to about 190 ps (transition 8 at 190 ps, 196 ps and 182 ps at tt, ss and ff in the convert bench) | Δt below transition 1 reads 0, and so does a clkb that leads clka. Transition 1 lies below zero in mismatch sample 1 at tt (-13.8 ps), where Δt = 0 reads 1. Δt beyond transition 8 and a missing clkb read 8 |
| therm valid | from the capture strobe to the next one | the strobe is the stop edge leaving the load stage P9, or clka falling if no stop edge came |
| reset | rst_n low for at least 15 us after power-up, and at least 1.2 us before a later calibration | the start bias, with its 1.7 pF of decoupling, is within 0.5 mV of its final value 12.9 us after the supply ramp at ff (power-up deck, commit 6749a47, extracted lines). Reset sets the trim to 1000 from any code, and vbn2 is within 0.1 code of its value at 1000 at most 1.17 us later (ss, 85 C, 1.7 V; settle deck at the crossings, `signoff sim design/eistak_design.toml settle --corner ss --at temp=85 --at vdd=1.7`, cells of commit e02e65b, extracted lines, 2026-12-26) |
| calibration frames | 550 ns apart, clka high 50 ns, clkb 150 ps after clka | the system sends the seven frames of the search and one more. A frame already under way at release is skipped |
| calibration time | 7 frames, done 3.54 us after release with the first frame 0.1 us after it | the first whole frame decides the MSB, then each bit discards one frame and decides on the next |

The search keeps a trial bit when the 150 ps interval gives six or more ones,
so calibration puts the 5/6 transition at 150 ps. An offset o then moves the
calibrated LSB by -o/6. Each trial moves the stop-line bias, so the FSM
decides a bit only on a frame whose clka rises at least 900 ns after the trim
last moved (47 cycles of a 50 MHz clk) and discards earlier frames. Frames
faster than 550 ns apart cost more frames, not accuracy.

The trim sets the LSB for the supply and temperature at which the search ran.
At a fixed code the LSB moves with both (stage LSB at code 6 from 18.5 ps to
41.8 ps over the specified ranges, Crossings), so the system calibrates
again, with rst_n, after either one changes. rst_n is then held low for at
least 1.2 us (reset, above).

## Results

<!-- results: written by doc/results.py, do not edit -->

From the clean-clone run of `.ci/run` at commit 81d646f (2026-12-26, 91 min of make test on 8 cores with at most four simulations at once, SIGNOFF OPEN and SIGNOFF PASS).

| row | tt | ss | ff | limit | unit | netlist |
|---|---|---|---|---|---|---|
| function_typical | 0 |  |  | at most 0 | codes | extracted tdc_lines, other cells schematic |
| function | 0 | 0 | 0 | at most 0 | codes | extracted tdc_lines, other cells schematic |
| lsb | 25.22 | 26.68 | 23.44 | at least 20, at most 30 | ps | extracted tdc_lines, other cells schematic |
| dnl | 0.1508 | 0.1701 | 0.1217 | at most 0.6 | LSB | extracted tdc_lines, other cells schematic |
| inl | 0.6091 (worst of 20 samples) |  |  | at most 0.8 | LSB | extracted tdc_lines, other cells schematic |
| calibration_time | 3.949 | 4.052 | 3.949 | at most 5 | us | extracted tdc_lines, other cells schematic |
| power | 8.651 |  |  | at most 20 | uW | extracted tdc_lines, other cells schematic |
| dac_full_scale | 1.333 | 1.332 | 1.333 | at most 4 | uA | extracted tdc_lines, other cells schematic |
| jitter |  | 0.06971 |  | at most 0.3 | LSB rms | model (estimate) on block runs (extracted tdc_lines, other cells schematic) |
| model_agreement | 2.972 | 1.31 | 3.201 | at most 10 | % | model against transistors (extracted tdc_lines, other cells schematic) |
| logic_bench | 0 |  |  | at most 0 |  | RTL (Icarus) |
| logic_reset | 0 |  |  | at most 0 |  | RTL (Icarus) |
| flow_setup | 5.964 |  |  | at least 0 | ns | routed design |
| flow_hold | 0.1331 |  |  | at least 0 | ns | routed design |
| flow_violations | 0 |  |  | at most 0 |  | routed design |
| power_stretch | 8.651 |  |  | at most 10 (stretch) | uW | extracted tdc_lines, other cells schematic |
| dnl_stretch | 0.1508 | 0.1701 | 0.1217 | at most 0.3 (stretch) | LSB | extracted tdc_lines, other cells schematic |
| codes | 0 |  |  |  | codes | extracted tdc_lines, other cells schematic |
| landing | 0 | 0 | 0 |  |  | extracted tdc_lines, other cells schematic |
| model_typical | 2.972 |  |  |  | % | extracted tdc_lines, other cells schematic |

| sample | LSB (ps) | offset (ps) | trim | INL (LSB) | DNL (LSB) |
|---|---|---|---|---|---|
| 1 | 30.60 | -43.9 | 4 | 0.47 | 0.25 |
| 2 | 23.67 | -10.4 | 4 | 0.43 | 0.35 |
| 3 | 24.18 | -11.9 | 3 | 0.30 | 0.20 |
| 4 | 26.09 | -23.1 | 3 | 0.12 | 0.16 |
| 5 | 26.51 | -11.0 | 4 | 0.61 | 0.30 |
| 6 | 23.61 | -3.7 | 4 | 0.30 | 0.37 |
| 7 | 26.35 | -11.9 | 4 | 0.27 | 0.33 |
| 8 | 26.79 | -15.0 | 4 | 0.32 | 0.33 |
| 9 | 25.97 | -19.2 | 3 | 0.17 | 0.16 |
| 10 | 25.70 | -21.3 | 5 | 0.21 | 0.25 |
| 11 | 25.32 | -19.9 | 4 | 0.17 | 0.22 |
| 12 | 25.85 | -11.0 | 5 | 0.31 | 0.37 |
| 13 | 25.23 | -13.5 | 5 | 0.25 | 0.26 |
| 14 | 26.57 | -18.5 | 4 | 0.22 | 0.13 |
| 15 | 25.43 | -13.9 | 5 | 0.15 | 0.15 |
| 16 | 25.80 | -7.5 | 6 | 0.38 | 0.31 |
| 17 | 22.12 | -6.1 | 3 | 0.37 | 0.42 |
| 18 | 27.72 | -23.0 | 5 | 0.19 | 0.16 |
| 19 | 25.04 | -19.7 | 3 | 0.16 | 0.14 |
| 20 | 26.64 | -13.8 | 5 | 0.30 | 0.26 |

Over 20 samples: INL worst 0.61 LSB and median 0.28 LSB, offset sigma 8.6 ps, LSB 22.12 ps to 30.60 ps.

<!-- end of results -->

The drawn line array alone, extracted:

<!-- lines: written by doc/results.py, do not edit -->

From the clean-clone run of `.ci/run` at commit 81d646f (2026-12-26, 91 min of make test on 8 cores with at most four simulations at once, SIGNOFF OPEN and SIGNOFF PASS).

| row | tt | ss | ff | limit | unit | netlist |
|---|---|---|---|---|---|---|
| lines_dnl | 0.05824 | 0.1063 | 0.0671 | at most 0.6 | LSB | extracted |


<!-- end of lines -->

## Crossings

`make crossings` runs the stage, calibrate and landing benches outside CI at
each process corner at every combination of 1.7 V, 1.9 V, -20 C and 85 C, and
with the resistors and capacitors of the kit against the transistors
(extracted lines, the other cells from their schematics, one run each,
2026-12-26 at commit e02e65b; Crossings of the specified ranges). At all
fourteen places the FSM lands on trim codes 2 to 11, inside the 2 to 13 of
the plan, and settles 3.95 us to 4.22 us after reset release, the bias
recovering from the last trim move and from the kick of the spare frame. At
every place the landing bench lands on the same code, where the settled
frames read six or seven ones, and the code above reads five.

| place | trim code | settle (us) | stage LSB at code 6 (ps) |
|---|---|---|---|
| ff, -20 C, either supply, and tt, 1.9 V, -20 C (lowest code) | 2 | 4.08 to 4.12 | 37.7 to 41.8 |
| ff, 1.9 V, 85 C (ff corner) | 4 | 3.95 | 27.5 |
| ss, 1.7 V, -20 C (ss corner) | 4 | 4.05 | 31.2 |
| tt, 1.7 V, 85 C | 10 | 3.95 | 19.4 |
| ss, 85 C, 1.7 V and 1.9 V (highest code) | 11 | 4.17, 4.20 | 18.5, 20.1 |

At the twelve supply and temperature crossings the stage LSB of this run
differs from that of the run at commit 3e601f1 on the same cells by up to
0.66 ps either way (18.8 ps to 42.5 ps at code 6 there), while the two
passives rows are the same; the cause was not traced.

The converter holds no resistor or capacitor device of the kit (the start
bias decoupling is an nfet), so the passives change nothing.

## Mismatch

The inl row runs the convert bench over 20 fixed-seed mismatch samples at tt,
and the table under Results gives each sample's LSB, offset, trim code and
INL. The worst INL is 0.61 LSB (sample 5) and the median 0.28 LSB. The
offset has a sigma of 8.6 ps (5.7 ps without sample 1), about 1.65 times the
sigma of one pair's LSB, which the pair bench (`signoff sim
signoff/eistak.toml pairs --corner tt --samples 20`, extracted lines, commit
57ace86, design notes) puts at 3.6 ps to 4.9 ps against the 3.5 ps of the
mismatch budget. The skew of the edge detector has a sigma of 1.57 ps over 20
samples (edge bench on an earlier edge detector, design notes).

## Model and jitter

The model (eistak/model.py) races the start and stop edges stage by stage with
stage delays fitted at the same corner by its own bench, the soft-close curve,
the FSM's search and a seeded mismatch draw. Its LSB is compared with the
transistors' at the model's landing code at every corner (model_agreement).
The transistors' LSB comes from transitions 1 to 7 placed within 0.5 ps at
that code. The jitter is an estimate: .noise of one start and one stop stage
(the current that discharges qb, the q inverter and the input slicing),
integrated over the window of an edge and divided by the edge's slew, summed
in power over the 18 stages that the two edges pass, with the noise of the
shared bias of each line added coherently over its stages. ngspice has no periodic noise
analysis and its devices are silent in a transient, so no transient run shows
jitter. The figures of both rows are in the table under Results, and the
design notes give the model's parameters.

## Curves

The curves are drawn by doc/plots.py from the records of the runs that each
caption names (`python3 doc/plots.py --run build/signoff/eistak --stage
build/signoff/eistak.sim.stage`).

The curves below are those of the kept design, with the stop gate enabled
from ca6 and the search without device bypass on a settled stop bias, and the
layout picture shows the resized array.

![Transfer curve and linearity at tt](transfer_tt.png)

Transfer curve of the convert bench at tt after calibration by the FSM, each
transition placed within 0.5 ps, and its DNL (codes 1 to 7) and endpoint INL
(transitions 1 to 8). Extracted lines with the other cells from their
schematics, the clean-clone run of `.ci/run` at commit 81d646f.

![LSB against trim code](lsb_trim.png)

Stage LSB (tau1 - tau2 over stages 1 to 7) against trim code at the three
corners, from the stage bench. Extracted lines, `signoff sim signoff/eistak.toml stage --corner tt,ss,ff` on the cells of commit 81d646f (2026-12-26, stage bench with device bypass).

![Calibration](calibration.png)

Trim code and stop-line bias vbn2 through the search, from 0.5 us before
reset release, calibrate bench at the three corners with kit flip-flops on
therm. The grey lines mark the clka rise of each calibration frame, and each
conversion kicks vbn2. Extracted lines, the clean-clone run of `.ci/run` at
commit 81d646f.

![INL over the mismatch samples](inl_samples.png)

Worst endpoint INL of each of the 20 mismatch samples at tt, convert bench.
The dashed line is the 0.8 LSB limit. Extracted lines with the other cells
from their schematics, every transition placed within 0.5 ps, the clean-clone
run of `.ci/run` at commit 81d646f.

## Layout

The two delay lines are one drawn array (layout/tdc_lines.py): each start stage
beside its stop stage, every cell in one orientation, a dummy pair at each end
and the bias diodes interleaved with the starving devices. It is checked clean
in Magic and the kit's KLayout deck and matched by netgen in the lines
configuration, whose figures are in the README.

![tdc_lines as drawn](lines_layout.png)
