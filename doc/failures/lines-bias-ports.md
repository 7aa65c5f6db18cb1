# Bias ports of tdc_lines were not connected

tdc_lines was first written with ports i1 and i2 while its diodes and starving
gates used the nets vbn1 and vbn2, so nothing reached the bias. The dac bench
found it, because its measures start negative and a current of zero counts as
failed.

Fix: the ports are vbn1 and vbn2, and tdc_top names the nets the same way.
