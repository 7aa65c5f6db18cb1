* CALIBRATION FSM BRIDGES
* The d_cosim vectors run from the top bit down, so din is listed as
* therm7 .. therm0, clka, rst_n, clk and dout as done, trim3 .. trim0. The
* clock comes as the digital node cal_clk from the stimulus include.
.model tdc_cal_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd}
+ rise_delay=10p fall_delay=10p)
.model tdc_cal_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p)
.model tdc_cal_fsm d_cosim(simulation="$ROOT/build/cosim/tdc_cal_cosim.so"
+ delay=10p)

acal_in [rst_n clka therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7]
+ [cal_rst_n cal_clka cal_therm0 cal_therm1 cal_therm2 cal_therm3
+ cal_therm4 cal_therm5 cal_therm6 cal_therm7] tdc_cal_in

acal_fsm [cal_therm7 cal_therm6 cal_therm5 cal_therm4 cal_therm3 cal_therm2
+ cal_therm1 cal_therm0 cal_clka cal_rst_n cal_clk]
+ [cal_done cal_trim3 cal_trim2 cal_trim1 cal_trim0] tdc_cal_fsm

acal_out [cal_trim0 cal_trim1 cal_trim2 cal_trim3 cal_done]
+ [trim0 trim1 trim2 trim3 done] tdc_cal_out
