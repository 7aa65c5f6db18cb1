# Bias kick carried from frame to frame

## Seen

The first function run with the extracted lines in the converter
(`signoff sim signoff/eistak.toml function --corner tt,ss`, test frames every
12 ns) read every code in order, but the falling staircase put transitions 6 to
8 about 20 ps later than the rising one at tt, and transitions 3 to 8 10 ps to
20 ps later at ss. The history count of the function row was 3 at tt and 2 at
ss. The schematic lines had passed the same check within 5 ps.

## Cause

Each stage that fires kicks its line's bias through the starving device, and
the bias diode (twenty series units of W=0.5 L=1) recovers slowly. The start
line fires as many stages as the code, so a run of high codes pulls vbn1 down
and slows the start line in the frames that follow. The stop line fires every
stage in every frame, so vbn2 sits lower the faster the frames come.

A short deck of eight frames at one interval followed by one frame with both
edges free (converter at trim 5, tt, extracted lines, FSM left out; run by
hand and not kept as a bench) gave:

| frame period | vbn1 after code 8 and after code 0 | start line, stages 1 to 7, after code 8 and after code 0 | vbn2 |
|---|---|---|---|
| 12 ns | 1045.3, 1053.0 mV | 1693, 1679 ps | 1179.5 mV |
| 30 ns | 1049.7, 1054.2 mV | 1685, 1677 ps | 1186.0 mV |
| 60 ns | 1052.8, 1055.1 mV | 1679, 1674 ps | 1190.0 mV |
| 100 ns | 1054.4, 1055.7 mV | 1677, 1674 ps | 1191.9 mV |

The calibration frames come every 250 ns, so at 12 ns the test frames also
ran on a lower vbn2 than the search had calibrated.

## Fix

The test frames of the converter benches come every 100 ns instead of 12 ns,
and the lines bench's every 100 ns instead of 14 ns. The lines bench has since
moved to conversions that each start from the operating point (bench cost
note, Lines bench). The converter runs at
1 MS/s in the system, where the bias has recovered long before the next
conversion. The longer gap costs little CPU, because the simulator takes
1 ns steps while nothing switches. The datasheet gives 100 ns as the shortest
conversion period.

The circuit still carries the kick. A bias of lower impedance (a shorter
diode stack, or a buffer) would let the converter run faster than 10 MS/s,
and is not drawn.
