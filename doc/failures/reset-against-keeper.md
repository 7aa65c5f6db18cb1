# The reset pull-up lost to the keeper

The first resize of tdc_latch_n took the input nfet XMN1 to W=1.26 L=0.3 and,
because the reset pfet XMP1 shares its gate column in the layout, XMP1 to
W=0.42 L=0.3. The keeper's pfet limiter XMPK1 went to L=8 and its nfet limiter
XMNK1 stayed at L=1. In the stage bench at tt on the extracted lines no stage
edge crossed half the supply in any frame, and every measure failed.

A short deck of the first frame (0.39 us to 0.45 us, saving the start and stop
edges, the first stages, the biases and the inner nodes of S1) showed the
cause: S1 never reset. With its input low, its qb sat at 0.62 V and its q at
1.79 V through the whole frame. The nfet leg of the keeper (XMNK2, gate on q,
in series with XMNK1) holds qb low while q is high, and the reset pfet XMP1 has
to pull qb up against it. At L=0.15 XMP1 won; at L=0.3 it did not, so the
stage stayed latched in its fired state and the line never moved.

Fix: the reset pfet is back at L=0.15. In the cell that was kept, XMN1 is
W=2.52 L=0.15, so the shared gate column is L=0.15. Two scratch copies of the
L=0.3 cell reset as well: one with XMNK1 at L=8, and one with XMP1 at W=0.84
L=0.3 and XMNK1 at L=1. XMNK1 moves no delay by more than 0.001 ps at one
sigma in the device table, because the nfet leg of the keeper only acts after
q has crossed half the supply.

The kept cell first had XMNK1 at L=1, and the same fight came back in another
form. Its q pfet is W=3.36, so the trip point of the q inverter sits high, and
a fired stage with its input low stays fired while the keeper holds qb only a
little below that trip point. At ss the operating point of the converter
(dynamic gmin stepping failed, true gmin stepping completed) put the lines in
that state: vbn1 at 1.47 V in place of 1.09 V and s1 at 0.92 V, and in the
model bench's stage deck at ss s1 never rose. XMNK1 at L=8 cuts the nfet leg
about sixfold; the operating point at ss then converges at once, with vbn1 at
1.089 V and s1 at 0 V (a 100 ns stage deck at ss, one run each way). A copy
with the q nfet XMN4 at W=1.26 in place of the longer limiter still failed.
Every frame of the stage bench now resets, and the keeper deck gives the pfet
leg 1.3% to 2.6% of the pull-down at tt, ss and ff (Keeper against the
pull-down, Resized cell).
