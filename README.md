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

The converter figures come from the schematic (transistor netlists with
junction areas and estimated wire loads), from the clean-clone run of `.ci/run`
named above the table. The drawn line array is signed off on its own
(below), and the converter benches do not yet simulate its extraction, so the
lsb and power rows are judged on the schematic lines (see `signoff/pending`).

Clean-clone run of `.ci/run` at commit e018e94. A cell marked not finished had no result when the session stopped.

| figure | tt (1.8 V, 27 C) | ss (1.7 V, -20 C) | ff (1.9 V, 85 C) | limit | bench |
|---|---|---|---|---|---|
| code faults (staircase up and down, -10 ps, 2 ns clkb pulse, no clkb, late clkb) | 0 | 0 | 0 | 0 | function |
| trim code after calibration | 5 | 5 | 3 |  | function |
| LSB, fit of transitions 1 to 7 on the 5 ps staircase | 23.9 ps | 21.6 ps | 23.4 ps |  | function |
| reset release to done and settled bias | not finished | not finished | not finished | 5 us | calibrate |
| LSB after calibration, 3 ps staircase of that run | 23.79 ps | 21.32 ps | 23.89 ps | 20 to 30 ps | convert |
| worst DNL, codes 1 to 7 | 0.14 LSB | 0.27 LSB | 0.13 LSB | 0.6 LSB (0.3 stretch) | convert |
| worst endpoint INL, nominal sample | 0.11 LSB | 0.21 LSB | 0.12 LSB |  | convert |
| offset after calibration | 4.8 ps | 12.1 ps | 0.1 ps | not binding | convert |
| trim code in the convert run | 5 | 5 | 3 |  | convert |
| DAC full scale (i2 at code 15) | not finished | not finished | not finished | 4 uA | dac |
| power at 1 MS/s, clka high 500 ns | not finished | not finished | not finished | 20 uW (10 uW stretch) | power |

Convert samples at tt (run of commit e018e94); a sample with no figures had not finished when this table was written.

| sample | LSB | offset | trim | INL |
|---|---|---|---|---|
| 1 | 21.96 ps | 6.5 ps | 4 | 0.28 LSB |
| 2 | 21.32 ps | 9.1 ps | 5 | 0.35 LSB |
| 3 | 22.93 ps | 7.4 ps | 4 | 0.25 LSB |
| 4 | 24.21 ps | 5.2 ps | 6 | 0.37 LSB |
| 5 | 22.82 ps | 8.2 ps | 7 | 0.61 LSB |
| 6 | 24.86 ps | 3.1 ps | 5 | 0.22 LSB |
| 7 | 22.18 ps | 15.1 ps | 6 | 0.88 LSB |
| 8 | not finished | | | |
| 9 | not finished | | | |
| 10 | not finished | | | |
| 11 | not finished | | | |
| 12 | not finished | | | |
| 13 | not finished | | | |
| 14 | not finished | | | |
| 15 | not finished | | | |
| 16 | not finished | | | |
| 17 | not finished | | | |
| 18 | not finished | | | |
| 19 | not finished | | | |
| 20 | not finished | | | |

The stage bench (`signoff sim signoff/eistak.toml stage --corner tt`, which no
row uses) gives tau1 = 180.1 ps and tau2 = 151.0 ps at code 8 over stages 1 to
7, stage 8 within 0.1 ps of them, and a stage LSB of 6.3, 25.8, 29.0 and 36.1 ps
at codes 0, 6, 8 and 15, with steps of 0.76 ps to 4.8 ps (the large ones near
code 0).

The search lands inside codes 3 to 13 at every crossing of process with 1.7 V,
1.9 V, -20 C and 85 C, read off the stage bench at each crossing
(doc/crossings.md). The starved part of a stage is 0.2 to 0.5 of its delay
there, not the half that the plan asks for, and the pair-LSB sigma is 4.6 ps to
5.8 ps over 20 mismatch samples against a 2.5 ps budget
(doc/failures/starved-cell-tradeoff.md).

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

CPU time of one run on one core, with reltol=1e-4 trtol=1. The first column is
from the clean-clone run of `.ci/run` named below, read off the process table
every 15 s while eight or more runs shared the eight cores, so an idle core is
somewhat faster. The second is from `signoff sim signoff/eistak.toml BENCH
--corner tt` with at most one other simulation beside it. The runs, the options
that were tried and rejected, and what is still open are in the bench cost note
(doc/).

| configuration | bench | CPU time of a finished run | runs still running when the session stopped (CPU so far) |
|---|---|---|---|
| eistak | convert | 17.3 to 25.9 min (10 runs) | 7, 0.2 to 15.5 min |
| eistak | function | 27.4 to 29.6 min (3 runs) | none |
| eistak_lines | lines | 12.1 to 14.2 min (3 runs) | none |
| faults | lines | 12.5 to 14.3 min (3 runs) | none |

The function, convert and power benches load therm with sky130_fd_sc_hd__buf_2,
whose input capacitance in the kit's Liberty is within 3% of the D pin of
sky130_fd_sc_hd__dfxtp_1. The calibrate bench keeps the real flip-flops at
every corner. A conversion frame costs 8 to 11 s at these tolerances, so the
function bench (111 test frames) and the convert bench (61) stay above the
6 min of the plan, and both are on the pending list.

The model bench (`signoff sim signoff/eistak.toml model --corner tt`) takes
5 to 6 CPU minutes a run at each corner, most of it in its 24 converter
frames. Its
figures are in the Model section of the design notes.

Rows that are not met yet, and parts that are not built yet (the encoder, the
OpenROAD flow and the datasheet), are listed in
`signoff/pending` with their reasons.

## Commands

| command | what it does |
|---|---|
| `make layout` | draws the line array into build/gds/tdc_lines.gds |
| `make sim` | the main job: builds the FSM and the stimuli, then runs the function bench at tt and prints its codes, faults and trim |
| `make test` | the tests: the Python unit tests, then `signoff run` whole on each configuration in `signoff/`, side by side |
| `make crossings` | outside CI: the stage and calibrate benches at every crossing of process with 1.7 V, 1.9 V, -20 C and 85 C, and with the passives against the transistors; writes doc/crossings.md |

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
| `layout/` | tdc_lines.py, the klayout.db script that draws the line array, and the LVS netlist writer |
| `rtl/` | tdc_cal.sv (the SAR FSM) and its d_cosim wrapper |
| `benches/` | ngspice decks of the sign-off benches, the FSM bridges, the therm loads, the logic testbenches, the option check deck, the stage, capture, pair and edge benches, and the block sweep of the delay cell (sweep/) |
| `crossings/` | the configuration, script and table writer of `make crossings` |
| `eistak/` | Python: measurement of LSB, DNL, INL and offset, stimulus generator, frame reader, capture and soft-close reader, the converter model and its model bench |
| `signoff/` | the two configurations (converter and drawn lines), the locked limits and the pending list |
| `tests/` | unit tests, their cases, and planted faults |
| `doc/` | design review, design notes and the picture of the layout (with its script) |
