// Thermometer to binary encoder of the held converter code, counting ones so that a bubble moves the code by at most one.
module tdc_encode (
    input  logic [7:0] therm,
    output logic [3:0] code
);

    // ONES COUNT
    // A stage cut part-way can leave one bubble next to the edge (11101000).
    // The count gives the code of the clean word with the same number of ones,
    // which is within one code of the edge on either side of the bubble.
    always_comb begin
        code = 4'd0;
        for (int i = 0; i < 8; i++) code = code + {3'd0, therm[i]};
    end

endmodule
