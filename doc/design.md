# Design notes

## Delay latch

Both lines use one cell, tdc_latch_n. Its internal node qb is reset high by a
pfet while the input is low. When the input rises, qb is pulled down through
the input device, the enable device and a starving nfet (W=2 L=1) at the rail.
Two inverters follow: q feeds the next stage and the hold latch, and qn closes
the partner stage of the other line. A weak keeper on qb resolves a stage that
the stop edge cut short, so that no node stays between the rails for the rest
of the frame.

The stage delay is close to t0 + K/I, where I is the diode current of the bias
that starves it. Because the start line and the stop line share the cell, t0
cancels and LSB = K (1/I1 - 1/I2). We measured K near 17 ps uA from the stage
bench at tt (tau1 = 179 ps at I1 = 0.36 uA, tau2 = 155 ps at code 8).

Stop stage k closes start stage k through its qn, two inverters after its own
qb switched. Two inverters ahead of the start line stand in for that path, and
the first of them is drawn at L=0.2 to put the offset near zero. A lead pair
S0 and P0, closed like every other pair but never read, gives stage 1 the same
neighbours as the rest.

## Bias and trim

tdc_dac mirrors the 1 uA reference through cascoded pfet units of W=1 L=8
(40 nA each). The start line gets 9 units (0.36 uA). The stop line gets a base
of 13 units (0.52 uA) and a 4-bit binary trim of 160, 80, 40 and 20 nA, so a
higher code gives a larger LSB. A cleared bit is steered to ground, so every
source stays settled. The currents feed diodes of twenty series nfet units
(W=0.5 L=1) that sit in the array beside the stages, and each starving device
is four such units wide.

## Edge detector and capture

clka and clkb pass through identical eight-inverter chains into two OAI21 set
latches, cleared while clka is low. The stop latch is set by clkb while clka is
high and holds until clka falls, so a short clkb pulse converts and a clkb that
is already high counts as zero. Both latches fire from their bottom input.

The capture strobe rises when the stop edge leaves P8 (through four inverters)
or when clka falls, whichever is first. The clka tap of the strobe is four
inverters ahead of the first line clear. tdc_hold is a C2MOS master-slave latch
that samples on the strobe and holds therm until the next one.

## Calibration

tdc_cal holds trim at 1000 in reset and starts at the first whole frame after
release. Each bit takes two frames of 250 ns, the first discarded while the
bias settles, and a count of six or more ones keeps the trial bit. done rises
about 2.2 us after release and the trim is frozen until the next reset.

## Line array layout

The array is drawn by layout/tdc_lines.py (`make layout` writes
build/gds/tdc_lines.gds). Each pair of tdc_latch_n cells is one tile, and the
tiles run from left to right as idle pair, lead pair, stage pairs 1 to 8, load
pair and idle pair. The stop stages form the lower row and the start stages the
upper row, and every cell is placed in the same orientation. The enable channel
between the rows holds the hold-latch stand-ins of the stop line (XPHN, XPHP),
and the strip above the start row repeats it with the hold pins s1 to s8. The
two inverters of the start delay match sit at the left end of the start row.

![tdc_lines as drawn](lines_layout.png)

Inside a cell the n devices sit in the lower half and the p devices in the
upper half, with the gate contacts between them. From the left the columns are
two units of the bias diode, the starving device drawn as four units of the
same W and L, the enable and input devices, the keeper pair, the two output
inverters and the keeper ties. The diode units and the starving units share one
poly bar, which is the bias net. qb stays in li1 over the span from the input
device to the q inverter, because every fF on qb adds about 12 ps to the LSB
(a schematic with 3.2 fF more on qb gave 63 ps instead of 22 ps).

Every enable wire has the same shape. It leaves qn of Pk on met2, crosses the
channel with one jog and ends on the enable gate of Sk. qn of Sk drives XSEk
over a copy of that wire into a row above the array, and q of Pk reaches its
load in the channel over a copy of the wire from q of Sk to its hold pin. The
line wires between stages are met2, the bias buses vbn1 and vbn2 are met3, and
the diode chains run on met3 from each pair to the next. The enable contacts of
the stop stages are tied down to a vdd line under the array, because the line
wire crosses the cell above them.

The sizes are a table at the top of the script, keyed by the device names of
the netlists. The row heights, the channel and the tile pitch are computed from
it, and a starving device or diode of more units widens the tile.
