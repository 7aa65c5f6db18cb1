# The search decided on an unsettled stop bias

At ss the FSM landed on trim code 3, while calibration frames at a fixed trim
put the 5/6 transition between codes 4 and 5. The landing bench (`signoff sim
signoff/eistak.toml landing --corner ss`, extracted lines, 2026-12-26 at
commit 315bb32) held each code from its operating point for three 150 ps
calibration frames and read 7 ones at code 3, 6 at code 4 and 5 at code 5, so
the search's own rule gives code 4. At code 3 the 150 ps interval lay between
transitions 7 and 8.

Each trial bit moves the trim and with it vbn2, which settles with a time
constant of 200 ns to 310 ns over the crossings, with a slower tail after
some moves (settle deck, Calibration in the design notes). The FSM discarded
one 250 ns frame after each move and decided on the next, whose clka rose
about 310 ns after the move. After the four-code move to code 4 vbn2 was
still about two thirds of a code away, the stop line ran fast, the frame read
five ones and bit 2 was dropped. The design notes said that the discarded
frame let the bias settle, and it did not.

The calibrate and convert benches landed on code 3 as well, and passed,
because they judge only the lsb row, which code 3 still met at ss
(22.66 ps). No bench compared the landing with settled frames.

Fix: tdc_cal counts 47 clk cycles from every trim move, and a frame whose
clka rise is registered before the count has run out is read but decides
nothing, so each bit is decided at least 900 ns after its move at 50 MHz.
The calibration frames are now 550 ns apart with clka high for 50 ns, so one
frame is discarded after each move and the next decides 950 ns to 990 ns
after it. The top bit is still decided on the first whole frame, because
reset holds the trim at 1000. The landing row holds the search to settled
frames at tt, ss and ff.

With the wait the calibrate and landing benches land on the same code at
every crossing of the specified ranges, on the settled frames, where the
search of commit 3e601f1 had landed one code away at seven of the fourteen
places (`make crossings` at commit e02e65b). Over the 20 mismatch samples
the landing moved by one code in eight (samples 5, 7, 8 and 14 up from 3 to
4, samples 10, 12, 13 and 15 down from 6 to 5), against the convert runs of
the clean-clone run at commit 3e601f1.
