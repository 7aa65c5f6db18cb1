# The stage bench started from a false operating point

At ff, 1.9 V, -20 C the stage bench printed an LSB of -125.5 ps at trim code 0,
with steps of -456.8 ps and +448.0 ps between codes 1 to 3, while every other
crossing gave a few ps at code 0 and steps under 8 ps (Crossings of the
specified ranges, run of 2026-12-25). The FSM lands on code 2 at that place,
so the code-0 figure was never in the converter's path, but the row was wrong.

Cause: the stage bench holds the supply at DC and starts from the operating
point. At that place plain Newton fails on the first solve, dynamic gmin
stepping fails too, and true gmin stepping ends on a point that cannot exist:
every logic node of tdc_edge and the lines near mid-rail (xtop.xedge.ca1 at
0.73 V with clka at 0 V), iref at 1.90 V so that the reference mirror is off,
vbn1 and vbn2 at 1.64 V and 1.71 V against about 1.0 V, and 161 mA drawn
from vdd. In the transient the gates reach the rails within 5 ns, but the
biases recover over about 4 us. At the code-0 frame (0.4 us) vbn1 was still
1.26 V, which made the start line fast (tau1 109 ps), and vbn2 had fallen to
0.90 V, which made the stop line slow (tau2 235 ps). Codes 1 to 6 were still
off by up to 6 ps. With the benches' own options, ss at 1.9 V, -20 C and ff
at 1.7 V, -20 C also fall back to gmin stepping but reach the right point,
and the other places, tt at 1.8 V, 27 C among them, solve directly. A tt
operating point with reltol=1e-8 falls into the false point.

Fix: benches/stage.sp sets `.nodeset v(xtop.vbn1)=1 v(xtop.vbn2)=1`, and with
it all fourteen crossing places solve without gmin stepping, with both biases
at 1.0 V to 1.13 V. The deck also measures the swing of both biases before the
first clka edge, when nothing switches, and counts a swing above 1 mV as a
failed run. A good start swings about 0.2 mV, and the false one 377 mV.
At ff, 1.9 V, -20 C the bench now gives 7.85 ps at code 0 rising steadily to
58.06 ps at code 15 (steps 0.95 ps to 7.60 ps), and 25 ps near code 2.3, in
line with the FSM's code 2. At tt the figures moved by at most 0.3 ps in tau1
and 0.03 ps in tau2, which is the bench's own scatter from code to code
(`signoff sim crossings/eistak_crossings.toml stage`, extracted lines, at ff
with `--at vdd=1.9 --at temp=-20` and at tt, one run each).

The converter benches (function, convert, power, codes, main and the design
decks) also start from a DC solve at full supply. None of them runs at
ff, 1.9 V, -20 C, and they were not given the nodeset. The calibrate bench
ramps the supply from 0 V and does not pass through this solve.
