# Device bypass moved the calibration

Every configuration runs ngspice with `bypass=1`, which skips the evaluation
of a device whose terminal voltages have not moved. It was taken after the
placement of single conversions from the operating point moved no transition
by more than its 1 ps bracket (bench cost note, Simulator options judged on
the placement). Those conversions last 5 ns. The bias nodes are slower: vbn1
carries 2.2 pF behind about 470 kohm and vbn2 about 0.5 pF behind 380 kohm,
so a small error in the charge of a bypassed device stays on them for a
microsecond.

The carry run deck showed it first (Bias kick in one conversion, Carry after
a run of frames). With bypass the vbn1 difference between two converters
wandered by up to 1 mV from frame to frame and reached 2.8 mV after eight
frames at tt, against 0.14 mV without bypass, and the worst shift of a
transition fell from 0.366 LSB to 0.039 LSB. reltol=1e-5 without bypass gave
the same figures as reltol=1e-4 without bypass.

The FSM's search runs nine frames 250 ns apart and moves vbn2 at every trial
bit, so it sees the same error. Without bypass the search lands on other
codes (`signoff sim signoff/eistak.toml calibrate --corner tt,ss,ff` and the
convert bench at each corner, with the configuration's options changed to
bypass=0 in a scratch copy, extracted lines, 2026-12-25, at commit b1a7cdc):

| corner | calibrate bench, bypass | calibrate bench, no bypass | convert bench, bypass | convert bench, no bypass |
|---|---|---|---|---|
| tt | 5 | 4 | 5 | 4 |
| ss | 3 | 3 | 4 | 3 |
| ff | 6 | 4 | 6 | 4 |

At tt the convert bench without bypass gives an LSB of 25.37 ps, a DNL of
0.111 LSB and an INL of 0.096 LSB, against 27.92 ps, 0.102 LSB and 0.088 LSB
with bypass.

Fix: the convert bench turns bypass off for the search (`option bypass=0` in
its ngspice session) and on again for the placement of single conversions,
where it was judged. The calibrate, function, power, codes and main decks set
`.option bypass=0`, as do the carry and run decks of the bias notes. The
fixed-trim codes table then held the landing without bypass (4, 3 and 4; 4, 4 and 4 once the search waited for the bias, failure note: The search decided on an unsettled stop bias) and
the middles of its codes from the convert runs at those codes. The design
decks that hold a trim (kick, carry, run, pairs and capture) still hold 5, 4
and 6. The calibrate rows of the crossings were run again without bypass
and land on codes 2 to 12 as before (Crossings of the specified ranges); the
stage bench keeps bypass.
