// Calibration FSM and output encoder on one thermometer bus, as placed and routed.
module tdc_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clka,
    input  logic [7:0] therm,
    output logic [3:0] trim,
    output logic       done,
    output logic [3:0] code
);

    // The encoder output stays combinational. therm is held for a whole
    // converter frame, and the ones count is a few gates deep against a 20 ns
    // clk period, so a register would only add a cycle of latency.
    tdc_cal u_cal (
        .clk  (clk),
        .rst_n(rst_n),
        .clka (clka),
        .therm(therm),
        .trim (trim),
        .done (done)
    );

    tdc_encode u_encode (
        .therm(therm),
        .code (code)
    );

endmodule
