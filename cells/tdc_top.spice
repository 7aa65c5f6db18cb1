.subckt tdc_top clka clkb iref trim0 trim1 trim2 trim3 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 vdd vss
xedge clka clkb p9 start stop en_stop strobe vdd vss tdc_edge
xlines start stop en_stop vbn1 vbn2 s1 s2 s3 s4 s5 s6 s7 s8 p9 vdd vss tdc_lines
xhold1 s1 strobe therm0 vdd vss tdc_hold
xhold2 s2 strobe therm1 vdd vss tdc_hold
xhold3 s3 strobe therm2 vdd vss tdc_hold
xhold4 s4 strobe therm3 vdd vss tdc_hold
xhold5 s5 strobe therm4 vdd vss tdc_hold
xhold6 s6 strobe therm5 vdd vss tdc_hold
xhold7 s7 strobe therm6 vdd vss tdc_hold
xhold8 s8 strobe therm7 vdd vss tdc_hold
xdac iref trim0 trim1 trim2 trim3 vbn1 vbn2 vdd vss tdc_dac

* WIRE LOAD ESTIMATE
* The strobe runs the length of the array. Dropped once the top is drawn.
CW_strobe strobe vss 15f
CW_start start vss 2f
CW_stop stop vss 2f
CW_en_stop en_stop vss 2f
CW_p9 p9 vss 2f
CW_vbn1 vbn1 vss 5f
CW_vbn2 vbn2 vss 5f
.ends tdc_top
