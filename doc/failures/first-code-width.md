# Code 1 was twice as wide as the others

With the sharp close, transitions 2 to 7 were 20 ps apart but code 1 was 45 ps
wide (5 ps staircase at tt). Every stage past the first is driven by a stage
that the stop edge may have cut short, whose output edge is late. Stage 1 was
driven from plain inverters, so its race was decided earlier than the others.
A front pair that was never closed did not help, for the same reason.

Fix: a front pair S0 and P0 drives stage 1, and S0 is closed by P0 exactly like
any other pair. S0 is not read. The staircase then gave widths of 20 ps to
25 ps for every code.
