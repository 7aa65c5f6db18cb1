# A stop stage on the wrong bias does not lose its code

The planted fault that starves stop stage P5 from vbn1 was expected to remove
code 5, since P5 then runs at the start line's speed and the stop edge gains
nothing on stage 5. The function bench at tt still read every code 0 to 8.

Cause: a start stage that its partner closes soon after its input arrives is
not cut cleanly. Its enable device turns off while qb is still falling, and the
stage finishes its edge late (S4 took 301 ps at 1 ps margin, 187 ps at 10 ps
and 179 ps free at the first landing). That soft close stretches the interval
over which stage 5 is still reached, so code 5 stays about 15 ps wide and the
DNL of -0.4 LSB stays inside the 0.6 LSB limit.

Fix: none in the circuit, which behaves as it must. The patch now says what
it does, the case stays in as a listed miss, and the capture bench measures
the soft-close curve (delay against closing margin) for the model. Later
faults are checked on a short bench to cross a row limit before they are
added.

## On the drawn array

Since the converter benches simulate the extracted array, the patch moves P5
to vbn1 in the layout script as well as in the schematic: the stop row's vbn2
bus is broken around P5's bias contact and hops over it on met4, and a met4
jumper takes the contact up to vbn1. The poly bar that carries P5's bias also
gates the two bias-diode units beside it, so they move to vbn1 too, and the
faulty array still matches its patched schematic in LVS (`signoff extract` on
a patched copy). The function bench at tt on that copy (`signoff sim
signoff/eistak.toml function --corner tt`, extracted lines, 2026-12-24, trim
9) read every code 0 to 8 on the 10 ps staircase, codes 4 and 5 each 20 ps
wide, so the fault is still not caught and stays a listed miss.

## On the codes bench

The fault now runs the codes bench, which holds the trim at the landing code
of the healthy converter and sends one frame in the middle of every code. On a
patched copy at tt (`signoff sim signoff/eistak.toml codes --corner tt`,
extracted lines) the code-7 frame at 175 ps read 8, the code-4 frame at
100 ps read 3 and the code-3 frame at 75 ps read 2, six code faults in all.
The FSM lands one code higher with the fault (trim 9) and so hides the moved
transitions in the function bench, but at trim 8 transitions 3 and 4 lie
above the frames of their codes and transition 8 below 175 ps. The fault is
caught, and it is no longer a listed miss.
