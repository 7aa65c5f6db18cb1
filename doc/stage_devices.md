# Device contributions to the stage-pair mismatch

The LSB of a stage pair is tau1 - tau2, the delay of a start stage less that of its stop stage. Both stages are the same cell, tdc_latch_n, so their mismatch adds in power. This note splits the sigma of one pair (S4 and P4) into the terms of its devices, as the design review of the landing at bcf2a2a (finding RV-1) and the stage-mismatch row of the architecture's budgets ask.

## Method

The command bench `devices` (eistak/devices_bench.py) runs tdc_top with the extracted line array at tt, 1.8 V, 27 C. The trim is held at code 8, the landing code at tt, by DC sources, so the bias starts settled from the operating point. clka rises at 0.2 ns and clkb 3 ns later, both with 50 ps edges through 500 ohm, so both edges pass every stage and no start stage is closed. The therm outputs drive the kit buffers of benches/therm_load.inc, which stand in for the D pins of the system's flip-flops.

- tau1 is the delay of S4 from s3 to s4 and tau2 that of P4 from p3 to p4, both taken at half the supply and interpolated linearly between time points.
- The devices of S4 and P4 are found in the flat extraction by their connections. Each device of the cell is mapped through the XS4 and XP4 lines of the schematic tdc_lines to the extracted nets (s3, pn4, xs4_qb and so on). The extracted W must add up to the cell's W at the same L, and the bench prints the map. The starving device MN3 (W=2 L=1) is drawn as four units of W=0.5 L=1, so each stage of the first cell has 15 extracted devices. Units of one device that the schematic lists apart (XMN3A to XMN3G in the resized cell) share their nets, and the bench matches them as one group.
- A copy of the extraction in the run folder gets a DC source in series with the gate of each of the 30 devices. The deck is loaded once into a libngspice session, and each source is set to +sigma and then -sigma, with one transient of 4.7 ns each (maximum step 10 ps). The project's files are not changed.
- +sigma raises the magnitude of the device's threshold, so the gate is lowered for an nfet and raised for a pfet. A positive shift means that the stage slows when the device is weakened.
- Each shift is (delay at +sigma - delay at -sigma) / 2, which keeps the sign and cancels the curvature. The pair term of a device is its shift of tau1 less its shift of tau2, and the pair sigma is the root-sum-square of the 30 pair terms.

## Threshold sigma

signoff loads the kit's combined model set (sky130A/libs.tech/combined/continuous). In models_fet.spice the subcircuits of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 draw the threshold as a delvto, and the bench reads the matching constants from models_global.spice. Both draws are scaled by mismatch_factor, which signoff's header sets to 1. With W and L in um:

- nfet_01v8: sigma = 3.356 mV um / sqrt(W L) x (0.008 x 8 / L + 0.992) x (0.035 x 7 / W + 0.965) x (0.001 x 56 / (W L) + 0.999)
- pfet_01v8: sigma = 5.856 mV um / sqrt(W L)

In this set the threshold is the only parameter that mismatch draws (the deltox term of both subcircuits is commented out), so the table covers every random term that a mismatch sample draws in the two stages, to first order. The per-bin set under sky130A/libs.tech/ngspice draws vth0 without the nfet geometry factor (9.45 mV for MN1) and draws toxe and voff as well. The benches do not load it.

| device type | W (um) | L (um) | sigma Vth (mV) | devices |
|---|---|---|---|---|
| nfet_01v8 | 0.84 | 0.15 | 24.33 | MN1, MN2 |
| nfet_01v8 | 0.42 | 0.15 | 55.45 | MN4, MN5, MNK2 |
| nfet_01v8 | 0.5 | 1 | 8.10 | MN3, each of four units |
| nfet_01v8 | 0.42 | 1 | 9.59 | MNK1 |
| pfet_01v8 | 0.84 | 0.15 | 16.50 | MP2, MP3 |
| pfet_01v8 | 0.42 | 0.15 | 23.33 | MP1, MPK2 |
| pfet_01v8 | 0.42 | 1 | 9.04 | MPK1 |

## Results

The reference conversion gives tau1 = 239.68 ps and tau2 = 214.79 ps, a pair LSB of 24.89 ps. For MN3 the row gives the four units' shifts in power, with the sign of their sum. The four units of S4 agree within 0.001 ps and those of P4 within 0.013 ps.

| stage | device | W (um) | L (um) | sigma Vth (mV) | tau1 (ps) | tau2 (ps) | tau1 - tau2 (ps) |
|---|---|---|---|---|---|---|---|
| S4 | MN1 | 0.84 | 0.15 | 24.33 | +3.621 | -0.000 | +3.621 |
| S4 | MN2 | 0.84 | 0.15 | 24.33 | +0.414 | -0.001 | +0.415 |
| S4 | MN3 (4 units) | 0.5 | 1 | 8.10 | +0.983 | -0.001 | +0.983 |
| S4 | MP1 | 0.42 | 0.15 | 23.33 | -0.128 | +0.000 | -0.128 |
| S4 | MP2 | 0.84 | 0.15 | 16.50 | +3.560 | -0.000 | +3.560 |
| S4 | MN4 | 0.42 | 0.15 | 55.45 | -0.008 | -0.002 | -0.006 |
| S4 | MP3 | 0.84 | 0.15 | 16.50 | -0.028 | +0.001 | -0.029 |
| S4 | MN5 | 0.42 | 0.15 | 55.45 | -0.308 | -0.000 | -0.308 |
| S4 | MPK1 | 0.42 | 1 | 9.04 | -0.152 | -0.000 | -0.152 |
| S4 | MPK2 | 0.42 | 0.15 | 23.33 | -1.123 | -0.005 | -1.118 |
| S4 | MNK1 | 0.42 | 1 | 9.59 | -0.000 | -0.007 | +0.007 |
| S4 | MNK2 | 0.42 | 0.15 | 55.45 | -0.027 | +0.006 | -0.033 |
| P4 | MN1 | 0.84 | 0.15 | 24.33 | +0.012 | +3.570 | -3.558 |
| P4 | MN2 | 0.84 | 0.15 | 24.33 | +0.011 | +0.425 | -0.413 |
| P4 | MN3 (4 units) | 0.5 | 1 | 8.10 | -0.000 | +0.312 | -0.312 |
| P4 | MP1 | 0.42 | 0.15 | 23.33 | -0.008 | -0.091 | +0.083 |
| P4 | MP2 | 0.84 | 0.15 | 16.50 | +0.001 | +2.908 | -2.908 |
| P4 | MN4 | 0.42 | 0.15 | 55.45 | +0.001 | +0.052 | -0.051 |
| P4 | MP3 | 0.84 | 0.15 | 16.50 | -0.002 | -0.025 | +0.023 |
| P4 | MN5 | 0.42 | 0.15 | 55.45 | -0.000 | -0.264 | +0.264 |
| P4 | MPK1 | 0.42 | 1 | 9.04 | +0.011 | -0.082 | +0.093 |
| P4 | MPK2 | 0.42 | 0.15 | 23.33 | +0.026 | -0.761 | +0.787 |
| P4 | MNK1 | 0.42 | 1 | 9.59 | -0.012 | -0.003 | -0.008 |
| P4 | MNK2 | 0.42 | 0.15 | 55.45 | -0.004 | -0.051 | +0.046 |
| all | root-sum-square | | | | 5.32 | 4.71 | 7.10 |

MN1 and MP2 of both stages carry 93% of the pair variance. The keeper switch MPK2 is next (1.12 ps on S4, 0.79 ps on P4), then the starving units (0.98 ps on S4, 0.31 ps on P4), MN2 (0.41 ps) and MN5 (0.31 ps and 0.26 ps). A device of one stage moves the other stage by at most 0.03 ps. The pair sigma of 7.10 ps is about twice the 3.5 ps of the stage-mismatch budget.

The largest term was run again at a 5 ps maximum step and moved by 0.006 ps (S4 MN1, 3.628 ps against 3.621 ps), so the step does not limit the table.

## Comparison with the design review

The review's perturbation run gave MN1 3.65 ps on S4 and 3.63 ps on P4, MP2 3.61 ps and 2.95 ps, about 1 ps for the keeper, 0.98 ps and 0.32 ps for the starving units and 7.2 ps a pair in power. This run's shifts lie within 0.06 ps of the review's for MN1, MP2 and the starving units. The keeper switch gives pair terms of 1.12 ps (S4) and 0.79 ps (P4), and the pair comes to 7.10 ps against 7.2 ps. The landing's stage-pair mismatch stands as the review found it.

## Run

```
signoff sim design/eistak_design.toml devices --corner tt
```

The line array is the drawn tdc_lines, extracted by signoff (capacitance only) from build/gds. tdc_edge, tdc_hold and tdc_dac are their schematics. The run made 63 transients (the reference, 30 devices at two signs and the step check) in 520 s of CPU on one thread. The shifts of every extracted device are left in devices.csv in the run folder, build/signoff/eistak_design.sim.devices/spec/devices/tt.

## After the resize

The cell that was kept has the input nfet MN1 at W=2.52 L=0.15, the q pfet MP2 at W=3.36 L=0.15, the starving device as seven W=0.5 L=1 units (the unit of the bias diode) in place of four, and both keeper limiters MPK1 and MNK1 at W=0.42 L=8. Each wide device is as long as before and three to four times the area, because the kit's pfet draws its threshold from the area alone and its nfet adds a length term that favours L=0.15 little: at the same area, L=0.3 would halve the drive for 8% less sigma. The seven units pay back the larger qb, so that the LSB stays near 25 ps at trim code 8 (note Keeper against the pull-down, Resized cell; failure note The reset pull-up lost to the keeper).

The same run as above, on the drawn and extracted resized array at tt, gives tau1 = 174.84 ps and tau2 = 148.72 ps, a pair LSB of 26.12 ps. The nfet limiter MNK1 was L=1 in this run (it was lengthened afterwards, for the operating point at ss). Its threshold moves no delay by more than 0.001 ps, but its length does: the model bench's stage deck at tt read tau1 = 174.5 ps with L=1 and 177.8 ps with L=8 at code 8, so the terms below may be a few percent off those of the kept cell. The table was not run again on it. The trim is code 8, the landing code of the first cell, so that the two tables compare; the resized stage lands on code 5 at tt.

| stage | device | W (um) | L (um) | sigma Vth (mV) | tau1 (ps) | tau2 (ps) | tau1 - tau2 (ps) |
|---|---|---|---|---|---|---|---|
| S4 | MN1 | 2.52 | 0.15 | 9.44 | +0.784 | -0.000 | +0.785 |
| S4 | MN2 | 0.84 | 0.15 | 24.33 | +1.028 | -0.000 | +1.029 |
| S4 | MN3 (7 units) | 0.5 | 1 | 8.10 | +0.782 | -0.000 | +0.782 |
| S4 | MP1 | 0.42 | 0.15 | 23.33 | -0.037 | +0.000 | -0.037 |
| S4 | MP2 | 3.36 | 0.15 | 8.25 | +1.705 | +0.001 | +1.704 |
| S4 | MN4 | 0.42 | 0.15 | 55.45 | -0.135 | -0.000 | -0.135 |
| S4 | MP3 | 0.84 | 0.15 | 16.50 | -0.014 | -0.000 | -0.013 |
| S4 | MN5 | 0.42 | 0.15 | 55.45 | -0.113 | +0.000 | -0.113 |
| S4 | MPK1 | 0.42 | 8 | 3.19 | -0.004 | +0.000 | -0.004 |
| S4 | MPK2 | 0.42 | 0.15 | 23.33 | -1.128 | +0.000 | -1.128 |
| S4 | MNK1 | 0.42 | 1 | 9.59 | -0.000 | -0.000 | -0.000 |
| S4 | MNK2 | 0.42 | 0.15 | 55.45 | -0.003 | -0.000 | -0.003 |
| P4 | MN1 | 2.52 | 0.15 | 9.44 | +0.000 | +0.759 | -0.759 |
| P4 | MN2 | 0.84 | 0.15 | 24.33 | -0.000 | +1.153 | -1.153 |
| P4 | MN3 (7 units) | 0.5 | 1 | 8.10 | -0.000 | +0.207 | -0.208 |
| P4 | MP1 | 0.42 | 0.15 | 23.33 | +0.005 | -0.024 | +0.029 |
| P4 | MP2 | 3.36 | 0.15 | 8.25 | -0.003 | +1.228 | -1.230 |
| P4 | MN4 | 0.42 | 0.15 | 55.45 | -0.000 | -0.031 | +0.030 |
| P4 | MP3 | 0.84 | 0.15 | 16.50 | -0.006 | -0.011 | +0.005 |
| P4 | MN5 | 0.42 | 0.15 | 55.45 | +0.000 | -0.080 | +0.080 |
| P4 | MPK1 | 0.42 | 8 | 3.19 | -0.000 | -0.002 | +0.002 |
| P4 | MPK2 | 0.42 | 0.15 | 23.33 | -0.006 | -0.666 | +0.659 |
| P4 | MNK1 | 0.42 | 1 | 9.59 | -0.000 | -0.000 | +0.000 |
| P4 | MNK2 | 0.42 | 0.15 | 55.45 | -0.023 | -0.014 | -0.009 |
| all | root-sum-square | | | | 2.55 | 1.98 | 3.22 |

The pair sigma falls from 7.10 ps to 3.22 ps, inside the 3.5 ps of the stage-mismatch budget. The three largest terms before were MN1 of S4 (3.62 ps), MN1 of P4 (3.56 ps) and MP2 of S4 (3.56 ps); after, they are MP2 of S4 (1.70 ps), MP2 of P4 (1.23 ps) and the enable device MN2 of P4 (1.15 ps), with MPK2 of S4 (1.13 ps) and MN2 of S4 (1.03 ps) next. MN1 fell to 0.78 ps and 0.76 ps. MN2 (W=0.84 L=0.15) grew from 0.41 ps to about 1.1 ps, because the larger pull-down current passes through it; it is the next device to widen.

The run made 75 transients in 1159 s of CPU with up to eight other simulations on the machine (`signoff sim design/eistak_design.toml devices --corner tt` on a scratch copy of the resized cell). The table counts the devices of S4 and P4 as they run free; it does not count the close of a start stage by its stop partner (the qn inverter MP3, MN5 of the stop stage and the enable device of the start stage at the moment of the close), which sets where each transition lies.

## Mismatch samples of the pairs

The pair bench (benches/pairs.sp) runs one free conversion of the whole converter at the landing trim with every device drawn from the kit's mismatch statistics, so each pair's tau1 - tau2 is its own LSB. Over 20 samples at tt on the extracted lines of the kept cell, with the decoupled start bias and trim 5 (`signoff sim signoff/eistak.toml pairs --corner tt --samples 20`, 2026-12-25, at commit 57ace86):

| pair | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| mean LSB (ps) | 25.2 | 28.1 | 27.2 | 28.0 | 27.6 | 27.9 | 28.3 | 27.5 |
| sigma over the samples (ps) | 3.61 | 4.94 | 4.25 | 4.56 | 3.94 | 4.58 | 4.20 | 3.87 |

Pooled over pairs 2 to 7, which are loaded alike, the sigma is 4.4 ps, and the spread of the eight pair LSBs within one sample is 2.3 ps to 6.2 ps (median 3.8 ps). That is above both the 3.22 ps of the device table and the 3.5 ps of the stage-mismatch budget (pending, pair_sigma). Twenty samples know a sigma to about 16%, so the gap of 0.9 ps to the table is larger than the sampling error. The table moves each device's threshold by its own sigma and nothing else, so the kit's other mismatch parameters, and the interaction of two devices moved at once, are not in it. The first stage cell gave 4.6 ps to 5.8 ps in the same bench on the schematic lines.
