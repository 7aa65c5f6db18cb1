# Eistak

Eistak is a self-calibrating 8-stage Vernier delay-latch time-to-digital
converter on SKY130, the fine interpolator beside each column of a SPAD
time-of-flight sensor. A start line and a faster stop line of starved delay
latches race each other, so the stop edge gains one LSB (tau1 - tau2) at every
stage and the number of start stages passed is the code (0 to 8, 8 being
overflow). A 4-bit trim DAC sets the stop-line current, and a SAR calibration
FSM trims it at reset release so that a 150 ps interval sits on the 5/6
transition (25 ps LSB).

```
 clka ─┬─► tdc_edge ── start ─► 2 inv ─► S0 ─► S1 ─► ... ─► S8 ─► S9   start line, vbn1 (fixed 0.36 uA)
 clkb ─┼─►          ── stop ──────────► P0 ─► P1 ─► ... ─► P8 ─► P9   stop line, vbn2 (trimmed)
       │            ── en_stop ─► P0                                  Pk closes Sk through its qn
       │                          S1..S8 ─► tdc_hold x8 ─► therm[7:0] ──┐
       └─ strobe (P9, or clka falling, first wins) ─►                   │
 iref ─► tdc_dac ── vbn1, vbn2 (diodes in the array)                    │
            ▲ trim[3:0]                                                 │
 clk, rst_n ─► tdc_cal (SystemVerilog, ngspice d_cosim) ◄── clka, therm ┘ ─► done
```

## Results

The converter figures below come from the schematic (transistor netlists with
junction areas and estimated wire loads), as they were before the lines were
drawn. Every converter bench now simulates the extraction of the drawn lines in
their place, and the converter figures have not been rerun since. The function, convert,
calibrate, power and dac figures are from one `signoff run` of this
configuration on a clean clone, and the stage figures from `signoff sim
signoff/eistak.toml stage --corner tt`, which `signoff run` does not run
because no row uses it. The trim code is the one that the FSM found in the same
run. Over the 20 mismatch samples at tt the calibrated LSB spread from 22.2 ps to
30.0 ps, because the offset moves between samples. The tt calibration settling and
power figures are from `signoff sim` of the calibrate and power benches after
the calibration was shortened to 10 frames, and the ss and ff columns have not
been rerun since.

| figure | tt (1.8 V, 27 C) | ss (1.7 V, -20 C) | ff (1.9 V, 85 C) | limit | bench |
|---|---|---|---|---|---|
| code faults (staircase up and down, -10 ps, 2 ns clkb pulse, no clkb, late clkb) | 0 | 0 | 0 | 0 | function |
| trim code after calibration | 6 | 8 | 1 | | function, calibrate |
| LSB, fit of transitions 1 to 7 on the 5 ps staircase | 25.0 ps | 26.1 ps | 24.1 ps | 20 to 30 ps (on the 2 ps staircase) | function |
| reset release to done and settled bias | 2.37 us | 2.20 us | 2.14 us | 5 us | calibrate |
| DAC full scale (i2 at code 15) | 0.820 uA | 0.820 uA | 0.821 uA | 4 uA | dac |
| stage delays tau1, tau2 at code 8 | 179 ps, 155 ps | | | | stage |
| stage LSB at code 0, 8, 15 | 15.6, 24.3, 28.9 ps | | | | stage |
| trim step (stage LSB) | 0.57 to 1.37 ps | | | | stage |
| LSB after calibration, 2 ps staircase | 25.07 ps | 26.07 ps | 24.64 ps | 20 to 30 ps | convert |
| worst DNL, codes 1 to 7 | 0.20 LSB | 0.31 LSB | 0.27 LSB | 0.6 LSB (0.3 stretch) | convert |
| worst endpoint INL, nominal sample | 0.19 LSB | 0.29 LSB | 0.24 LSB | | convert |
| worst endpoint INL over 20 mismatch samples | 1.00 LSB (not met, pending) | | | 0.8 LSB | convert |
| offset after calibration | -3.6 ps | -6.4 ps | -3.9 ps | not binding | convert |
| power at 1 MS/s, clka high 500 ns | 5.98 uW | | | 20 uW (10 uW stretch) | power |



### Drawn line array

The lines alone, from the capacitance-only extraction of the drawn array, fed
with the nominal currents of trim code 8 (0.36 uA and 0.68 uA) by the lines
bench of `signoff/eistak_lines.toml`. The figures at tt and ss come from
`signoff sim signoff/eistak_lines.toml lines --corner tt,ss`, those at ff from
the same command with `--corner ff`. One run takes 8 to 9 CPU minutes. A whole
`signoff run signoff/eistak_lines.toml -j 2` gives SIGNOFF PASS in 35 minutes
(55 CPU minutes), with the same figures, and the planted layout fault (stop
stage P4 at the far end of a spare row) is caught at every corner with a worst
DNL of 5.1 to 6.3 LSB.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| worst DNL, codes 1 to 7, 3 ps staircase | 0.07 LSB | 0.20 LSB | 0.06 LSB | 0.6 LSB |
| LSB, fit of transitions 1 to 7 | 42.0 ps | 40.0 ps | 48.0 ps | |
| offset | -20.9 ps | -37.6 ps | -1.6 ps | |
| DRC (Magic full rules and the kit's KLayout deck) | 0 errors | | | 0 |
| LVS (netgen) | 370 devices and 16 ports match | | | |
| area, wiring capacitance | 3820 um2, 547 fF | | | |

The drawn array is slower than the schematic. With start and stop 3 ns apart,
so that both edges run free, the schematic without wire loads gives tau1 = 159
ps and tau2 = 137 ps at tt, and the extraction about 265 ps and 228 ps. qb
carries 1.2 fF of wiring in the extraction, and on the schematic each fF on qb
adds about 12 ps to the LSB. At the code-8 currents the LSB is 42 ps against
the stage bench's 24.3 ps, so the trim is expected to land near code 0 in the
converter. The stop line also takes about 7 ns to reset at ss, more than the
6 ns that the converter benches leave between frames.

## Bench cost

CPU time of one run at tt on one core, with reltol=1e-4 trtol=1, from
`signoff sim signoff/eistak.toml BENCH --corner tt` on a shared machine. The
runs, the options that were tried and rejected, and what is still open are in
the bench cost note (doc/).

| bench | CPU time | frames | therm load |
|---|---|---|---|
| function | 1076 s (1646 s before the shorter calibration) | 10 calibration, 111 test | kit buffers |
| calibrate | 172 s | 10 calibration | kit flip-flops (the only bench with them, at every corner) |
| power | 262 s | 10 calibration, 10 of 1 us | kit buffers |
| convert | not timed since the change | 10 calibration, 136 test | kit buffers |
| check | not run in its present form | 168 at a fixed trim code | kit buffers |

The function, convert and power benches load therm with sky130_fd_sc_hd__buf_2,
whose input capacitance in the kit's Liberty is within 3% of the D pin of
sky130_fd_sc_hd__dfxtp_1. The targets (every converter run within 6 min, the
whole CI within 45 min) are not met yet.

Rows that are not met yet, and parts that are not built yet (the Python model,
the encoder, the OpenROAD flow and the datasheet), are listed in
`signoff/pending` with their reasons.


## Commands

| command | what it does |
|---|---|
| `make layout` | draws the line array into build/gds/tdc_lines.gds |
| `make sim` | the main job: builds the FSM and the stimuli, then runs the function bench at tt and prints its codes, faults and trim |
| `make test` | the tests: the Python unit tests, then `signoff run` whole on each configuration in `signoff/` |

`make test` is what CI runs (`.ci/run`, which also installs the packages that
the build uses and prints `signoff/pending`).

The project needs `signoff`, the sign-off command of this machine, with
ngspice 45, Verilator, Icarus Verilog and the SKY130 kit under `PDK_ROOT`. The
last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is on the pending list
`signoff/pending`, which holds each row that is not met yet and each part
that is not built yet, with its reason.

## Layout of the sources

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: tdc_latch_n, tdc_lines, tdc_edge, tdc_hold, tdc_dac, tdc_top |
| `layout/` | tdc_lines.py, the klayout.db script that draws the line array |
| `rtl/` | tdc_cal.sv (the SAR FSM) and its d_cosim wrapper |
| `benches/` | ngspice decks of the sign-off benches, the FSM bridges, the therm loads, the logic testbenches, the option check deck |
| `eistak/` | Python: measurement of LSB, DNL, INL and offset, stimulus generator, frame reader |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests, their cases, and planted faults |
| `doc/` | design review, design notes and the picture of the layout (with its script) |
