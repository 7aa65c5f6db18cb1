* SYSTEM LOAD
* Each therm output drives the D input of a kit flip-flop, supplied apart
* so that its leakage is not counted in the converter power.
vload vdd_load 0 {vdd}
xload0 0 therm0 0 0 vdd_load vdd_load load0 sky130_fd_sc_hd__dfxtp_1
xload1 0 therm1 0 0 vdd_load vdd_load load1 sky130_fd_sc_hd__dfxtp_1
xload2 0 therm2 0 0 vdd_load vdd_load load2 sky130_fd_sc_hd__dfxtp_1
xload3 0 therm3 0 0 vdd_load vdd_load load3 sky130_fd_sc_hd__dfxtp_1
xload4 0 therm4 0 0 vdd_load vdd_load load4 sky130_fd_sc_hd__dfxtp_1
xload5 0 therm5 0 0 vdd_load vdd_load load5 sky130_fd_sc_hd__dfxtp_1
xload6 0 therm6 0 0 vdd_load vdd_load load6 sky130_fd_sc_hd__dfxtp_1
xload7 0 therm7 0 0 vdd_load vdd_load load7 sky130_fd_sc_hd__dfxtp_1
