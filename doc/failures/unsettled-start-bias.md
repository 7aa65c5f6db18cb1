# The search ran on a start bias still charging

With 1.7 pF of decoupling added to vbn1 (Bias kick in one conversion, Bias
network), the calibrate bench landed the FSM on trim code 14 at tt and ss and
15 at ff (`signoff sim signoff/eistak.toml calibrate --corner tt`, and ss and
ff, extracted lines), where the stage bench put 25 ps near code 3.

The converter benches ramp the supply over 100 ns and release rst_n 1 us
later. vbn1 is charged by the start line's 0.5 uA alone, so it needs about
4 us to reach 1.05 V across 2.2 pF and then settles with the diode's time
constant of about 1 us. The search of the first frames therefore ran on a
start bias far below its final value, with the start line slow, and every
trial bit of the stop current was kept.

The power-up deck (benches/powerup.sp) puts vbn1 within 0.5 mV of its final
value 11.3 us, 11.5 us and 12.5 us after the supply ramp at tt, ss and ff,
and vbn2 within 2.6 us.

Fix: rst_n is held low for 15 us after power-up, in the datasheet and in the
converter benches (RESET_RELEASE in eistak/stimulus.py). With it the same
bench landed on code 3 at tt, as the stage bench predicts, and took 163 s of
CPU against 145 s.
