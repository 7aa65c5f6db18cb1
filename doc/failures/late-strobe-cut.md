# The strobe from P8 sampled the last start stage too early

With the strobe taken straight from P8, transition 8 lay 20 ps late, because the
hold latch of stage 8 sampled s8 before its output edge had finished.

Fix: four more inverters between P8 and the strobe gate. The strobe from clka
falling is not delayed, and it still comes four inverters ahead of the first
line clear.
