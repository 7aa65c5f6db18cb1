Design review
=============

The plan was read by reviewers who had no part in it, before any design work,
and fixed for each fault they could show. A second reading of the fixed plan
gave three more cases (R2-1 to R2-3). The table keeps each finding, the fix
that the design carries, and the bench, row or test that covers it. A finding
whose cover is not built yet is on the pending list, ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 8 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - Starving devices near weak inversion at uA currents made a stop stage
       about 20 times too slow, so every interval read 8.
     - Starving devices in strong inversion (nfet W=2 L=1), mirrored from
       diodes of twenty series units W=0.5 L=1, at the rail side of the stack.
     - ``stage`` bench (tau1, tau2 and LSB at every code), ``function`` and
       ``function_typical`` rows.
   * - DR-2
     - high
     - With an unstarved start line the LSB followed gate speed and the trim
       could not hold 25 ps at ss or ff.
     - One starved cell for both lines, the start line from a fixed 0.40 uA
       copy of iref and the stop line from the trim DAC (0.52 uA plus
       20 nA steps), so LSB = K (1/I1 - 1/I2).
     - ``stage`` bench LSB against code, ``dac`` bench, ``lsb`` row at every
       corner (pending).
   * - DR-3
     - medium
     - Odd and even stages starved different edges and alternated the DNL.
     - Removed with R2-1. Every stage starves the same nfet pull-down, so
       there is one parity.
     - ``stage`` bench, ``dnl`` row (pending).
   * - DR-4
     - high
     - A hold latch transparent for the whole clka high time drew crowbar
       current from a line node stopped between the rails.
     - tdc_hold samples on the capture strobe through gates only. A weak keeper
       in every line stage resolves a stopped node within a few ns, so no
       gate sees a mid-rail level for long.
     - ``power`` bench with clka high for 500 ns, ``power`` row (pending until
       the lines are drawn).
   * - DR-5
     - high
     - Intervals at or below zero and clkb pulses shorter than clka were
       undefined.
     - OAI set latches in tdc_edge, cleared while clka is low. A clkb already
       high when clka rises counts as zero, and a short pulse is held.
     - ``function`` bench at -10 ps and with a 2 ns clkb pulse.
   * - DR-6
     - medium
     - The FSM started from trim 0000 and an unsettled bias could keep a wrong
       MSB.
     - rst_n resets trim to 1000 asynchronously, the benches hold it low for
       1 us, and the DAC base is 76% of the code-8 current.
     - ``calibrate`` bench from power-up, ``calibration_time`` row, logic
       reset test.
   * - DR-7
     - medium
     - Transitions taken as the smallest interval giving k could not flip sign
       for a swapped record.
     - Transitions are placed by counting samples on each side, and the
       direction comes from the ends of the record.
     - ``tests/test_measure.py``: known step, swapped, truncated, garbled,
       spurious code, worst values in both orders.
   * - R2-1
     - high
     - At ss, -20 C, 1.7 V the pfet-starved even stages and the vbp legs of the
       DAC had no headroom, so even stages ran on switch resistance.
     - Taken as suggested. Both lines use one cell, tdc_latch_n, that gates
       and starves only the nfet pull-down of its internal node and ends in
       an inverter. tdc_latch_p, vbp1 and vbp2 are gone.
     - ``stage`` and ``dac`` benches at ss; headroom of the DAC at ss, -20 C,
       1.7 V was read off the operating point (margin at least 166 mV).
   * - R2-2
     - high
     - Capture on the fall of clka was defined two ways, and no bench had a
       frame without a clkb edge.
     - The strobe rises on P8 (through four inverters) or on clka falling,
       whichever is first, ungated. It is taken from the clka buffer four
       inverters ahead of the first line clear.
     - ``function`` bench: a frame without clkb and one with clkb 200 ps
       before clka falls, each after code 0, must read 8.
   * - R2-3
     - medium
     - Rising staircases alone hide a dependence on the previous conversion.
     - On the extracted lines a run of high codes kicked vbn1 down and slowed
       the start line in the frames after it (20 ps at transitions 6 to 8 at
       12 ns frames). The bias recovers in about 100 ns, so the datasheet
       gives 100 ns as the shortest conversion period and the test frames
       come every 100 ns (failure note: Bias kick carried from frame to frame).
     - ``function`` bench repeats the staircase downwards and counts a fault
       where a transition moves by more than one 10 ps step.

First landing
-------------

The converter as it first landed was read as netlists, benches and waveforms
by a reviewer who had no part in it, and the stage bench was run at the
crossings of the ranges. The table keeps each finding with what the design now
carries and the bench, row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 8 8 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - FL-1
     - high
     - The stage bench took tau2 over P1 to P8, and P8 also drove the strobe
       input, so K and the trim steps read about 10% low.
     - tau1 and tau2 are taken over stages 1 to 7, which are loaded alike,
       with trig-targ measures, and stage 8 is printed apart.
     - ``stage`` bench at tt: code-6 LSB against the ``convert`` bench;
       ``model`` bench, which fits its stage delays over stages 1 to 7 and
       compares its LSB with the transistors' (``model_agreement`` row).
   * - FL-2
     - medium
     - The strobe load on P8 and a strobe 38 ps to 46 ps after S8 made code 7
       about 21 ps wide.
     - A load pair S9/P9 after stage 8, loaded as every stage is. P9 starts
       the strobe, so P8 carries exactly a stage's load.
     - ``capture`` bench at tt, ss and ff: widths of codes 5 to 7 and the
       strobe delay after S8 in the first frame that reads 8; ``dnl`` row.
   * - FL-3
     - medium
     - The stop-stage bias fault was said to lose a code, which its run
       contradicted.
     - The patch now says that code 5 narrows because of the soft close.
       The case stays in as a listed miss (failure note: A stop stage on the wrong bias does not lose its code).
     - ``capture`` bench: soft-close curve (stage delay against closing
       margin) at tt, ss and ff; fault entry of ``function_typical``;
       ``model`` bench, which measures the curve in its own deck and carries
       it in the race of each conversion.
   * - FL-4
     - high
     - CI took 95 of its 120 minutes, and a function run 16 min alone.
     - Eight calibration frames of 550 ns, test frames right after the
       search, a kit buffer of the flip-flop's input capacitance on therm in
       the function, convert and power benches (the calibrate bench keeps the
       flip-flops). Tolerances unchanged, because both looser sets moved codes.
     - Bench cost note; CPU time of each bench in the README. The 6 min
       target is not met by the function and convert benches (pending,
       bench_cost).
   * - FL-5
     - high
     - The trim railed at crossings inside the specified ranges.
     - The stop-line DAC spans 0.56 uA to 1.39 uA in 55.6 nA steps, for the
       extracted lines (0.40 uA to 1.00 uA in 40 nA steps on the schematic
       lines). The
       starved part of a stage stays below half at the slow and hot
       crossings (failure note: A strongly starved cell gains corner spread and loses matching, pending).
     - ``make crossings``, recorded in Crossings of the specified ranges; ``lsb`` row at
       every corner.
   * - FL-6
     - high
     - Worst endpoint INL over the 20 samples was 1.00 LSB.
     - The stage resized from its device table (RV-1), the bias kick held
       (RV-2), and the stop gate enabled from ca6, so that code 1 is no
       longer wide and a transition 1 below zero is read. Before: 0.94 LSB
       at commit 769f0c8 on the schematic lines, 1.23 LSB at commit 103aba1
       on the extracted lines (failure note: Mismatch samples on the
       extracted lines). The pair-LSB sigma is still 3.6 ps to 4.9 ps
       against 3.5 ps (pending, pair_sigma).
     - ``inl`` row over 20 samples: 0.75 LSB worst (sample 5), met in the
       clean-clone run at commit 3e601f1, with the stop gate enabled from
       ca6 (failure note: Code 1 was wide where clkb closely follows clka)
       and the search without device bypass; ``pairs`` bench over 20
       samples.
   * - FL-7
     - medium
     - The calibrated LSB spread from 22.2 ps to 30.0 ps over the samples
       because the offset moved.
     - The start and stop paths of tdc_edge are widened on the side that
       drives the timed edge. Skew sigma 1.57 ps over 20 samples at tt, and
       systematic skew under 2 ps at every corner (edge bench, schematic
       lines). With the extracted lines the output pfets are sized against the
       converter's offset (-9 ps, -15 ps and -5 ps at tt, ss and ff). The
       converter's offset sigma is still above 6 ps (6.6 ps at commit 769f0c8
       on the schematic lines, 9.7 ps at commit 103aba1 on the extracted
       lines), and the calibrated LSB spans 19.6 ps to 27.9 ps (pending),
       because the stage pairs add to it.
     - ``edge`` bench over 20 samples; LSB and offset of every convert
       sample in the README.

The landing at commit bcf2a2a, with the extracted line array, the model, the
encoder and the flow, was read again as netlists, benches and waveforms, with
a device-by-device perturbation of one stage pair, a free conversion with the
diode bias against a held bias and a DC deck of the keeper. Its findings on
how the design is judged (RV-5 to RV-7) are covered here, and the starved-part
budget is withdrawn (RV-8). The findings on the stage, the keeper, the bias
kick and the offset (RV-1 to RV-4) were first reproduced by the decks of
``make design`` at commit 73a936c (a pair sigma of 7.10 ps with 93% from MN1
and MP2, a keeper at 15% to 31% of the pull-down, vbn1 kicked by 48 mV to
53 mV), and the stage was then resized at commit ff0f350. RV-1 and RV-4 are
covered. The bias network was then changed (RV-2), which holds the in-line
kick and the carry from frame to frame; RV-3 stays open (rows below).

.. list-table::
   :header-rows: 1
   :widths: 8 8 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV-5
     - medium
     - The model row was judged on a transistor staircase of 7 ps to 8.5 ps
       steps, the model read its DAC currents from constants, so a DAC slip
       moved model and transistors alike, and the jitter estimate left out the
       input nfet and the pfet that pulls q up, and added the shared bias
       noise in power.
     - The model bench places the transistors' transitions 1 to 7 to 0.5 ps,
       takes I1 and I2 at every trim code from its own DAC deck at the same
       corner, counts every device of a stage in the jitter and adds the bias
       noise coherently over the stages an edge passes.
     - ``model`` bench at tt, ss and ff (``model_agreement`` and ``jitter``
       rows) in the clean-clone run at commit afbc9c2 (3.8%, 1.1% and 5.9%;
       jitter 0.13 LSB at ss); the planted fault hold7_wire_tenfold fails the
       project's row ``model_typical`` at tt in that run (22.2% against 10%),
       and failed the model row at every corner in the run at commit 1e90c64
       (23.2%, 52.1% and 15.0%).
   * - RV-6
     - high
     - A 5 ps staircase placed each transition within 2.5 ps, so a code width
       was known to 0.2 LSB and the ``dnl`` row at ss (0.566 LSB) could not be
       shown to be met.
     - The convert and lines benches place every transition 1 to 8 to 0.5 ps
       (0.02 LSB) by prediction and bisection, each conversion a run of its own
       from the operating point at the landing trim, with 34 to 51
       conversions against the 49 frames of the staircase.
     - ``convert`` bench at tt, ss, ff and over 20 samples, ``lines`` bench at
       tt, ss and ff; ``tests/test_placement.py``; the same two samples placed
       both ways at tt (bench cost note, Convert bench: placement); clean-clone runs at commits
       1e90c64 and afbc9c2 (dnl 0.27, 0.46 and 0.20 LSB at tt, ss and ff in both).
   * - RV-7
     - high
     - CI took 89 min on 8 cores, about 11.7 CPU-hours, and a clean-clone
       ``make sim`` 33.5 min, and two circuit faults reran the function bench.
     - Fewer and cheaper runs: the placement, device bypass in the placement
       of single conversions (not in the search or over many frames, where
       it moved the landing code; failure note: Device bypass moved the
       calibration), a 10 ns maximum step in the benches that calibrate, a shorter function staircase, the
       circuit faults on the short ``codes`` bench, ``make sim`` on the
       short ``main`` bench, a placement split on a 1 ps grid, and at most
       four simulations at once.
     - CPU time of every bench and the CPU sum of the clean-clone run in the
       README; the clean-clone run at commit afbc9c2 took 11478 s of CPU
       (3.19 CPU-hours) and 53 min with at most four simulations at once,
       against 4.24 CPU-hours at commit 1e90c64 and the 4 CPU-hours of the
       plan, and ``make sim`` 216 s on a clean clone of commit afbc9c2 (276 s at commit ff0f350, the resized stage, beside a CI). The
       clean-clone run at commit 3e601f1, with the search without bypass,
       took 14322 s (3.98 CPU-hours) and 65 min, with other simulations
       beside it, and the run at commit 81d646f 20804 s (5.78 CPU-hours) and
       91 min on a slower host. Pending, bench_cost.
   * - RV-8
     - medium
     - A starved share of half the stage delay doubled the stage sigma, while
       the widened trim already landed on codes 4 to 12 at every crossing.
     - The starved-part budget is withdrawn. The trim-range budget (codes 2 to
       13 at every crossing and in every sample) carries its purpose.
     - ``make crossings`` (Crossings of the specified ranges) on the kept
       cell with the decoupled start bias and nine base units on the stop
       line: the search lands on codes 2 to 12 at the twelve crossings.
   * - RV-9
     - high
     - Each bit was decided 310 ns after its trim move, on an unsettled vbn2,
       so ss landed one code low.
     - Bits decided at least 900 ns after the move, on 550 ns frames.
     - ``landing`` row at tt, ss and ff.
   * - RV-1
     - high
     - One sigma on the input nfet MN1 and on the q pfet MP2 moved a stage by
       about 3.6 ps each, 93% of a 7.2 ps pair sigma, because both slice slow
       edges.
     - MN1 at W=2.52 L=0.15 and MP2 at W=3.36 L=0.15 (three and four times
       the area at the same length, since the kit's threshold sigma barely
       favours a longer device), with seven starving units in place of four
       so that the LSB stays near 25 ps at code 8.
     - ``devices`` bench of ``make design`` at tt on the extracted lines: pair
       sigma 3.22 ps (MP2 1.70 ps and 1.23 ps, MN2 of P4 1.15 ps) against
       7.10 ps before (Device contributions to the stage-pair mismatch, After
       the resize). The ``inl`` row over the samples went from 1.22 LSB to
       0.92 LSB (median 0.36) in the clean-clone run at commit 193daad, and to
       0.66 LSB over 19 samples (median 0.25) with the decoupled start bias at
       commit f1d0165, where sample 1 gave no figure. With the stop gate
       enabled from ca6 and the search without device bypass it is 0.75 LSB
       over all 20 (median 0.30) at commit 3e601f1, and with each bit decided
       on a settled stop bias 0.61 LSB (median 0.28) at commit 81d646f. The
       row is met.
   * - RV-2
     - high
     - The bias kicked 49 mV within one conversion, so tau1 fell 6.6 ps along
       the line.
     - The bias buses run in met3 over the vss rails, away from the line
       wires and start_d, which cut the charge a conversion leaves on vbn1
       from 18.8 fC to 4.4 fC, and vbn1 carries 1.7 pF of MOS decoupling in
       tdc_dac. rst_n is held 15 us after power-up, so that the decoupled
       bias settles before the search.
     - ``kick`` deck of ``make design`` at tt, ss and ff at the landing
       trim: tau1 changes by -1.03, -0.77 and -1.16 ps and tau2 by -1.24,
       -1.26 and -1.39 ps from the first stage to the last, against 2 ps
       (Bias kick in one conversion, Bias network); ``powerup`` deck: vbn1
       settled 11.3 us to 12.9 us after the supply ramp. Without device
       bypass the ``carry`` deck moves a transition by at most 0.092 LSB
       after one frame and the ``carry_run`` deck by at most 0.079 LSB after
       a run of eight, at 100 ns and 1 us, against 0.1 LSB (Carry from frame
       to frame, Carry after a run of frames). The 0.12 to 0.27 LSB found
       before came mostly from device bypass (failure note: Device bypass
       moved the calibration).
   * - RV-3
     - medium
     - An offset sigma of 9.7 ps, mostly from the pairs, and one sample that
       rails the trim.
     - The start delay match is re-centred on the resized stage (XMNC1 W=1.26
       L=0.2, XMPC2 W=1.32), which also lowers its own threshold sigma from
       39 mV to 12 mV; tdc_edge is unchanged.
     - ``convert`` bench over the samples in the clean-clone run at commit
       81d646f (decoupled start bias, stop gate enabled from ca6, search
       without device bypass on a settled stop bias): offset sigma 8.6 ps over
       20 samples (5.7 ps without sample 1 at -43.9 ps) and trim codes 3 to 6
       in all 20 (the same at commit 3e601f1, 6.3 ps
       over 19 samples at commit f1d0165, 9.6 ps over 20 at commit 193daad). The offset sigma is about
       1.65 times the pair sigma (Design notes, Offset and transition 1).
       Pending, offset_sigma.
   * - RV-4
     - medium
     - The keeper passed 15% to 31% of the pull-down at the trip point.
     - Both keeper limiters at W=0.42 L=8; the nfet one also keeps the reset
       state the only operating point at ss (failure note: The reset pull-up
       lost to the keeper).
     - ``keeper`` deck of ``make design`` at tt, ss and ff on the resized
       cell: 1.25% to 2.37% on the start line, 2.56% at the worst point of
       the sweep (Keeper against the pull-down, Resized cell).
