# Start and stop set gates fired from different inputs

In the first tdc_edge the start OAI gate had its clkb input tied high and fired
from its top (clka) input, while the stop gate fired from its bottom (clkb)
input with the top device on. With both edges together, stop left the block
12 ps after start (hand deck of tdc_edge and the lines at tt).

Fix: both gates fire from the bottom input with the top device already on. The
start gate takes clka_d on its bottom input and a copy of clka two inverters
earlier on its top input, and every tap of the clka chain has a matching dummy
load on the clkb chain.
