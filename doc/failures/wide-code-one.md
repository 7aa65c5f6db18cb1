# Code 1 was wide where clkb closely follows clka

Code 1 was the widest code at every corner: 32.6 ps at tt, 35.9 ps at ss and
29.9 ps at ff, against 25 ps to 30.5 ps for codes 2 to 7 (convert bench,
clean-clone run at commit f1d0165, extracted lines). It held the DNL at ss
to 0.337 LSB, over the 0.3 LSB stretch row. Transition 1 lay 4.8 ps (tt),
9.8 ps (ss) and 2.0 ps (ff) below the line from transition 2 to transition 8, while
the pair bench gives pair 1 the same LSB as pairs 2 to 8 within 0.1 ps at all
three corners (`signoff sim signoff/eistak.toml pairs --corner tt,ss,ff`,
2026-12-25). The cause was therefore ahead of the lines.

Cause: the stop set gate in tdc_edge took its top input, the one that enables
it while clka is high, from ca8, the tap whose rise fires the start gate. At
transition 1 clkb follows clka by only 3 ps to 24 ps, so cb8 fired the stop
gate while its top device was still turning on. The stop left late, the
interval that the lines saw was longer than the one at the pins, and
transition 1 came early. The slower the edges, the larger the error, so it was
worst at ss.

Fix: the stop gate is enabled and cleared from ca6, two inverters earlier, as
the start gate already was. Its top device is then fully on for any clkb that
follows clka, and a clkb that leads clka sets the stop when ca6 rises, two
inverters ahead of the start, which reads 0. Before, the stop came from ca8
like the start and read as an interval near zero. The margin that the two
inverters give was not measured on its own; mismatch sample 1 read 0 down to
-40 ps with its transition 1 at -13.8 ps. cb6 carries a second dummy set-gate load in place of the
one on cb8, so the chains stay loaded alike.

| figure (convert bench, nominal, extracted lines, 2026-12-25, search with device bypass) | tt | ss | ff |
|---|---|---|---|
| trim, before and after | 5, 5 | 4, 4 | 6, 6 |
| transition 1 | 13.86 -> 15.02 ps | 3.07 -> 6.68 ps | 24.13 -> 24.02 ps |
| code 1 width | 32.6 -> 30.8 ps | 35.9 -> 31.2 ps | 29.9 -> 30.0 ps |
| LSB | 27.75 -> 27.92 ps | 26.86 -> 26.68 ps | 27.91 -> 28.10 ps |
| DNL | 0.176 -> 0.102 LSB | 0.337 -> 0.170 LSB | 0.072 -> 0.069 LSB |
| INL | 0.144 -> 0.088 LSB | 0.306 -> 0.157 LSB | 0.061 -> 0.059 LSB |

Transitions 2 to 8 moved by 2 ps or less. Transition 1 still lies about
3 ps below the line through the others at tt, which the gate does not explain.

Over the 20 mismatch samples at tt the worst INL fell from 0.66 LSB over 19
samples to 0.61 LSB over all 20 (sample 5), because sample 1, whose
transition 1 lies at -8.1 ps, now reads 0 below it and can be placed (convert
bench, extracted lines, clean-clone run at commit b1a7cdc, search with device
bypass).
