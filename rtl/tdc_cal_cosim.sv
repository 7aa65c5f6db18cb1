// Calibration FSM with its ports packed into one input and one output vector for d_cosim.
module tdc_cal_cosim (
    input  logic [10:0] din,
    output logic [4:0]  dout
);

    tdc_cal calibration (
        .clk   (din[0]),
        .rst_n (din[1]),
        .clka  (din[2]),
        .therm (din[10:3]),
        .trim  (dout[3:0]),
        .done  (dout[4])
    );

endmodule
