# Stop stages closed their start stages too early and too softly

The first lines closed start stage k with the internal node qb of stop stage k.
qb first drops about 0.6 V by charge sharing with the stack and only then
ramps at the starved rate, and the enable device turns off near qb = 1.0 V. The
start stage was therefore cut early in the stop stage's delay, which put the
offset near +29 ps (staircase of 10 ps steps at tt with ideal bias currents).
After calibration that leaves the LSB near 20 ps, at the edge of the row.

Moving the starving device next to qb removed the charge sharing but made every
edge kick the shared vbn through the full qb swing, so later stages ran up to
three times slower. That change was undone.

Fix: every stage has a second inverter (qn) after its output, and stop stage k
closes start stage k with a sharp qn edge. Two inverters ahead of the start line
stand in for that closing path, and the first of them is drawn at L=0.2 to set
the offset near zero.
