# A strongly starved cell gains corner spread and loses matching

The plan asks for the starved part to be at least half of each stage delay, so
that the LSB follows the bias currents over process, supply and temperature. The
delay cell as it stands is starved for 0.2 to 0.5 of its delay over the
crossings, and its LSB at a fixed trim code spreads two to three times.

We swept the cell outside the converter (benches/sweep/cell_sweep.py: chains of
seven stages with the array's loads, diode chains fed from bench currents, the
twelve crossings of process with 1.7 V, 1.9 V, -20 C and 85 C, and six mismatch
chains at tt). Each row is one `trim` run and one `mismatch` run of that script.

| sizes changed from the cell | start current | starved part over the crossings | spread of I2/I1 - 1 | stage delay at tt | stage sigma at tt |
|---|---|---|---|---|---|
| none | 0.36 uA | 0.20 to 0.47 | 2.99 | 176 ps | 7.0 ps |
| keeper limiters L=8 | 0.36 uA | 0.29 to 0.77 | 4.11 | 229 ps | 9.0 ps |
| starving device as four units of the diode unit | 0.36 uA | 0.20 to 0.48 | 3.05 | 181 ps | 6.7 ps |
| two diode-like units W=1 L=1, diode of twenty W=1 L=1, keeper L=8 | 0.40 uA | 0.63 to 0.95 | 1.48 | 406 ps | 14.4 ps |
| one unit W=1 L=1, diode of forty W=1 L=1, keeper L=8 | 0.50 uA | 0.59 to 0.87 | 1.32 | 420 ps | 13.7 ps |

What we learned:

- The keeper was not weak. Its always-on limiters (W=0.42 L=1) pass a current
  of the same order as the starving device at the start of every edge, and
  that current moves with the corner. With L=8 limiters the stage becomes
  starved, and with starving units identical to the diode units the mirror
  ratio holds within 2% over the crossings (a DC check of the mirror alone).
- Once the stage is strongly starved, the LSB spread over the crossings drops
  to 1.3 to 1.5, which the trim could cover. The stage then runs at about
  400 ps, and its sigma doubles to about 14 ps, because the starving device of
  1 to 2 um2 carries most of the delay. Matching it to the 2.5 ps budget needs
  about sixteen times that area, which adds drain capacitance to the internal
  node and brings back the charge sharing that made the cell fast and
  corner-dependent.
- A stage between the two (starving device of L=2) is not starved at all: qb
  shares most of its charge with the larger drain at the internal node and
  reaches the trip point of the output inverter before the starved current
  matters.

Fix taken: none of these cells. The converter keeps its cell, and the trim DAC
was widened so that the search lands inside the code range over the crossings
(doc/crossings.md). The starved part and the stage mismatch stay open in the
pending list. A cell that meets both needs a different stack, for example a
starving device at the top of the stack with enough decoupling on its bias to
hold the kick, or a precharged internal node, each with its own review.
