* THERM LOAD
* Each therm output drives a kit buffer whose input stands in for the D pin of
* the sky130_fd_sc_hd__dfxtp_1 that the system puts there. The Liberty of the
* kit (tt, 25 C, 1.8 V) gives 1.727 fF for the A pin of buf_2 and 1.678 fF for
* the D pin of dfxtp_1. The buffers are supplied apart so that their current is
* not counted in the converter power. system_load.inc holds the flip-flops
* themselves.
vload vdd_load 0 {vdd}
xload0 therm0 0 0 vdd_load vdd_load load0 sky130_fd_sc_hd__buf_2
xload1 therm1 0 0 vdd_load vdd_load load1 sky130_fd_sc_hd__buf_2
xload2 therm2 0 0 vdd_load vdd_load load2 sky130_fd_sc_hd__buf_2
xload3 therm3 0 0 vdd_load vdd_load load3 sky130_fd_sc_hd__buf_2
xload4 therm4 0 0 vdd_load vdd_load load4 sky130_fd_sc_hd__buf_2
xload5 therm5 0 0 vdd_load vdd_load load5 sky130_fd_sc_hd__buf_2
xload6 therm6 0 0 vdd_load vdd_load load6 sky130_fd_sc_hd__buf_2
xload7 therm7 0 0 vdd_load vdd_load load7 sky130_fd_sc_hd__buf_2
