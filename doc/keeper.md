# Keeper against the pull-down

The keeper of tdc_latch_n resolves a stage that the stop line has cut part-way. Its pfet leg (XMPK1, W=0.42 L=1, gate on vss, in series with XMPK2, gate on q) pushes current into qb while the starved stack (XMN1, XMN2, XMN3) discharges it, so the keeper fights every edge until q rises. The budget allows the keeper at most 5% of the pull-down current at the trip point of qb, at every corner (design review of the landing at bcf2a2a, finding RV-4).

## The deck

benches/keeper.sp is a DC deck. tdc_dac runs from a 1 uA iref at the landing trim code, which is 8 at tt and ss and 6 at ff (the deck picks it from the supply). The DAC's outputs are currents, and vbn1 and vbn2 are made by the bias diodes inside tdc_lines, so the deck instantiates the line array with start, stop and en_stop low and its stages idle in reset. A stage gate alone is no load for a current output. In a scratch run of the deck without the array, vbn1 and vbn2 went to the supply and the pull-down at tt read 121 uA.

Every measured stage has qb held at half the supply by a voltage source, q held low, and in and en high. A twin with en low passes the keeper current alone, and the pull-down is the difference of the two currents into qb. Two sets of stages are measured:

- schematic cells (cells/tdc_latch_n.spice), one on vbn1 and one on vbn2 (figures keeper_ua_start, pulldown_ua_start, ratio_pct_start, the same for stop, and worst_ratio_pct)
- S4 and P4 of the extracted array, held through the nets around them, with S6 as the open twin (figures ending in _drawn)

A DC sweep of qb from 0.3 to 0.7 of the supply, q still low, gives the largest ratio over that range (worst_ratio_pct). A further stage with q free gives the trip point of the output inverter (trip_v).

The results below come from

```
cd /work/main && signoff sim design/eistak_design.toml keeper --corner tt
```

and the same with `--corner ss` and `--corner ff`, one run at a time. tdc_dac and tdc_latch_n are their schematics and tdc_lines is the extraction of the drawn array. Each run took 7 s to 9 s of CPU (user and system, whole `signoff sim` command).

## Results

| corner | trim code | vbn1 (V) | vbn2 (V) | inverter trip (V) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 8 | 1.056 | 1.253 | 0.882 |
| ss, 1.7 V, -20 C | 8 | 1.089 | 1.272 | 0.827 |
| ff, 1.9 V, 85 C | 6 | 1.024 | 1.194 | 0.935 |

| corner | stage | keeper (uA) | start pull-down (uA) | start ratio | stop pull-down (uA) | stop ratio | worst ratio, qb 0.3 to 0.7 of vdd |
|---|---|---|---|---|---|---|---|
| tt | schematic cell | 10.07 | 48.80 | 20.6% | 81.64 | 12.3% | 22.6% |
| tt | drawn S4, P4 | 10.07 | 44.69 | 22.5% | 76.16 | 13.2% | 24.6% |
| ss | schematic cell | 6.68 | 52.27 | 12.8% | 78.66 | 8.5% | 13.9% |
| ss | drawn S4, P4 | 6.68 | 44.06 | 15.2% | 69.58 | 9.6% | 16.4% |
| ff | schematic cell | 13.97 | 45.07 | 31.0% | 73.11 | 19.1% | 35.0% |
| ff | drawn S4, P4 | 13.97 | 45.07 | 31.0% | 72.92 | 19.2% | 35.0% |

The keeper fails its budget at every corner, by a factor of three to six on the start line. The start line is the worse line because its pull-down is the smaller one and the keeper is the same. The worst point of the sweep is its low end (qb at 0.3 of the supply). There the drain of the starving device falls (n2 from 0.56 V to 0.39 V at tt, in the four-unit copy below), so the pull-down drops by 5%, while the keeper, with more voltage across it, passes 3% more.

## Schematic cell against drawn stage

At tt the schematic cell pulls 48.8 uA, 9% more than the 44.7 uA of finding RV-4, while the keeper current (10.07 uA) and vbn1 (1.056 V, as in finding RV-2) agree with the review. The difference lies in the starving device XMN3 and not in the bias. The layout draws XMN3 as four units of W=0.5 L=1, the unit of the bias diode, while the schematic has one device of W=2 L=1. LVS merges parallel devices, so the match passes, but the kit's nfet_01v8 model does not give one W=2 device the current of four W=0.5 units. At the same vbn it passes 9% more at tt, 19% more at ss and the same at ff.

The drawn S4 reproduces the review's figures at all three corners (44.7 uA, 44.1 uA and 45.1 uA). Two more runs confirm the cause. With `--schematic` at tt, the array's own stages give exactly the schematic figures (48.80 uA). A scratch copy of the cell with XMN3 as four W=0.5 L=1 units gives 44.69 uA at tt, 44.13 uA at ss and 45.10 uA at ff. The schematic cell therefore understates the ratio of the drawn array by up to 2.4 points (ss, start line), and the budget is judged on the drawn figures. Note that any bench that runs the schematic cell on a diode bias sees the same 9% to 19% of extra starving current.

## Limiter length

These are scratch runs on a copy of tdc_latch_n outside the project, not on the product cell, which is unchanged. The copy has XMN3 as four W=0.5 L=1 units, so that its pull-down is that of the drawn stage, and the extracted wire load of qb (1.18 fF) in place of the 0.5 fF estimate. Both limiters, XMPK1 and XMNK1, take the same length at W=0.42, and 8+8 is two L=8 devices in series. The bias is that of the deck, and every ratio is that of the start line at qb = vdd/2.

The resolve estimate is C (vdd/2) / I_keeper. C is the capacitance of qb from an AC analysis of the copy with q held low: 6.4 fF at tt and 6.1 fF at ss. The transient columns release a closed stage (en low, in high) from qb at 0.6 of the supply and report the time to 0.9 of it, which XMPK1 sets, and from 0.4 of the supply the time to 0.1 of it, which XMNK1 sets.

| limiter L (um) | pfet keeper, tt (uA) | nfet keeper, tt (uA) | ratio tt | ratio ss | ratio ff | worst of ff sweep | estimate tt (ns) | estimate ss (ns) | transient up, ss (ns) | transient down, ss (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 (now) | 10.07 | 39.5 | 22.5% | 15.1% | 31.0% | 34.9% | 0.6 | 0.8 | 0.5 | 0.2 |
| 2 | 5.46 | 22.3 | 12.2% | 8.6% | 16.1% | 17.7% | 1.0 | 1.4 | 1.1 | 0.4 |
| 4 | 2.79 | 12.0 | 6.2% | 4.4% | 8.2% | 8.9% | 2.1 | 2.7 | 2.6 | 0.9 |
| 6 | 1.85 | 8.3 | 4.1% | 2.9% | 5.5% | 5.9% | 3.1 | 4.0 | 4.7 | 1.5 |
| 8 | 1.38 | 6.4 | 3.1% | 2.2% | 4.1% | 4.4% | 4.2 | 5.4 | 7.3 | 2.3 |
| 8+8 | 0.69 | 3.3 | 1.5% | 1.1% | 2.1% | 2.2% | 8.4 | 10.8 | 23.0 | 6.8 |

What the scan shows:

- L=8 is the shortest limiter of the scan that holds the keeper under 5% at tt, ss and ff. One more run at ff gave 4.7% for L=7 (5.1% at the worst point of the sweep).
- The margin at L=8 is thin. At the crossing ff, 1.9 V, -20 C (not one of the three corners) L=8 gives 4.4%. Two L=8 devices in series halve the ratio, at a resolve time of about 23 ns at ss.
- The nfet leg passes four to five times the pfet current at the same length, so the 5% budget is set by XMPK1 alone. XMNK1 sets the downward resolve time and the fight with the reset pfet XMP1 during reset, which these runs do not measure.
- The cost of L=8 is a resolve time of about 7 ns at ss in place of 0.5 ns, during which a stopped stage also draws crowbar current in its output inverter, and each limiter gate grows from 0.42 um2 to 3.4 um2, in each of the 24 cells of the array. The stage delay, the LSB and the pair sigma with the weaker keeper were not measured here.

The resize must take XMPK1 to at least L=8 (W=0.42), which holds the keeper at 2.2% to 4.1% of the drawn pull-down at the three corners and resolves a stopped stage in about 7 ns at ss.

## Resized cell

The cell that was kept has XMPK1 and XMNK1 at W=0.42 L=8, the input nfet at W=2.52 L=0.15, the q pfet at W=3.36 L=0.15 and the starving device as seven W=0.5 L=1 units, in the schematic as in the layout (Device contributions to the stage-pair mismatch, After the resize). The same deck, `signoff sim design/eistak_design.toml keeper --corner tt` and the same at ss and ff, one run at a time on the product cell and the drawn array of this resize, gives:

| corner | trim code | keeper (uA) | start pull-down (uA) | start ratio | stop pull-down (uA) | stop ratio | worst ratio, qb 0.3 to 0.7 of vdd | inverter trip (V) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 8 | 1.38 | 77.85 | 1.77% | 129.25 | 1.07% | 1.89% | 0.958 |
| ss, 1.7 V, -20 C | 8 | 0.96 | 76.42 | 1.25% | 116.60 | 0.82% | 1.34% | 0.850 |
| ff, 1.9 V, 85 C | 6 | 1.86 | 78.59 | 2.37% | 125.78 | 1.48% | 2.56% | 1.102 |

The schematic cell and the drawn S4 and P4 now give the same figures at every corner, because the schematic lists the seven starving units apart. The keeper passes at most 2.6% of the pull-down, inside the 5% of the plan at tt, ss and ff. The seven units nearly double the pull-down, so the ratio is about half that of the L=8 scan above. The trim codes are those that the deck picks from the supply (8, 8 and 6); the start line, which gives the larger ratio, does not depend on the trim.
