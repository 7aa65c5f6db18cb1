# Keeper gates loaded the stage output

The first keeper of tdc_latch_n was a weak inverter of W=0.42 L=2 devices with
their gates on q. Each long gate added about 7 fF to q, so the output inverter
took 100 ps to 170 ps to rise and the stage delay (180 ps to 280 ps) hardly
followed the starving current.

Fix: each keeper leg is now a short W=0.42 L=0.15 device with its gate on q,
in series with an always-on W=0.42 L=1 device that sets the weak current. The
stage delay then followed the bias current (found with a hand deck of five
stages at tt, ideal bias currents from 0.3 uA to 1.5 uA).
