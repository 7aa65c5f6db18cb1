# The option check no longer sees its transitions

The check bench runs a staircase of fine windows around transitions 1 to 8 at
trim code 6 and tt, once with the options under test and once with the
reference options, and an option set may be loosened only when every
transition moves by less than 0.2 ps. Run with device bypass under test, both
passes read the same code in all 168 frames, but every window read one code
throughout, so no transition lay inside any window and the run judged nothing.
The post script stopped with "transition 1 is outside its window".

Cause: the windows were placed on the converter of the first landing. Since
then the edge detector was matched, the trim DAC widened and the load pair
added, and each moved the transitions at code 6 by more than the 1 ps half
width of the windows. The bench also reached its 30 min limit under
`signoff sim`, because the reference pass alone takes about 21 min on a loaded
machine.

Fix: bypass was not adopted, since the run gave no verdict and the frames were
no cheaper in the long runs (bench cost note). Before the next option is
tried, the windows must be placed again from a staircase at trim code 6, and
the bench given a time limit that covers both passes.
