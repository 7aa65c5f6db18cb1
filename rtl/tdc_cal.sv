// Successive-approximation search of the trim code that sets the converter LSB.
module tdc_cal #(
    parameter int unsigned SETTLE_CYCLES = 47  // clk cycles a trim move bars frames from deciding
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clka,
    input  logic [7:0] therm,
    output logic [3:0] trim,
    output logic       done
);

    localparam int unsigned SETTLE_WIDTH = $clog2(SETTLE_CYCLES + 1);
    localparam int unsigned KEEP_ONES = 6;

    // RESET SYNCHRONISER
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // CLKA SYNCHRONISER AND EDGES
    // The pipe is held high in reset, so a frame already under way at release
    // shows no rising edge and is skipped. It is released by rst_n itself to
    // see a rise on the first clk edge. A recovery violation there is harmless
    // because every stage past the first sees its own reset value at its input.
    logic [1:0] clka_sync;
    logic       clka_last;
    logic       clka_rise;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clka_sync <= 2'b11;
            clka_last <= 1'b1;
        end else begin
            clka_sync <= {clka_sync[0], clka};
            clka_last <= clka_sync[1];
        end
    end

    assign clka_rise = clka_sync[1] & ~clka_last;

    // BIAS SETTLING
    // Every trim move steps the stop-line bias, which settles with a time
    // constant of up to 310 ns. A frame whose clka rise is registered before
    // SETTLE_CYCLES have passed since the move is read but decides nothing, so
    // each bit is decided at least 900 ns after the move at 50 MHz. rst_n is
    // held long enough for the bias to settle at 1000, so the first frame
    // after release may decide.
    logic [SETTLE_WIDTH-1:0] settle_left;
    logic                    decide;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)              settle_left <= '0;
        else if (decide)           settle_left <= SETTLE_WIDTH'(SETTLE_CYCLES);
        else if (settle_left != 0) settle_left <= settle_left - 1'b1;
    end

    // FRAME SAMPLING
    // A frame opens on a rising edge and is sampled two clk cycles after the
    // first edge that sees the synchronised clka low. A rising edge before
    // then drops the open frame because therm may already hold a new code.
    logic       frame_open;
    logic       frame_settled;
    logic [1:0] low_cycles;
    logic       sample;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            frame_open    <= 1'b0;
            frame_settled <= 1'b0;
            low_cycles    <= 2'd0;
        end else if (clka_rise) begin
            frame_open    <= 1'b1;
            frame_settled <= settle_left == 0;
            low_cycles    <= 2'd0;
        end else if (frame_open && !clka_sync[1]) begin
            if (sample) frame_open <= 1'b0;
            else        low_cycles <= low_cycles + 2'd1;
        end
    end

    assign sample = frame_open && !clka_sync[1] && low_cycles == 2'd2;

    // ONES COUNT
    // therm is read without a synchroniser. The converter holds it from one
    // capture strobe to the next, and the sample falls well inside the clka
    // low phase, so it is stable at the sampling edge.
    logic [3:0] ones;

    always_comb begin
        ones = 4'd0;
        for (int i = 0; i < 8; i++) ones = ones + {3'd0, therm[i]};
    end

    // SAR SEARCH
    logic [1:0] trial_bit;

    assign decide = sample && frame_settled && !done;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trim      <= 4'b1000;
            trial_bit <= 2'd3;
            done      <= 1'b0;
        end else if (decide) begin
            if (ones < 4'(KEEP_ONES)) trim[trial_bit] <= 1'b0;
            if (trial_bit == 2'd0) begin
                done <= 1'b1;
            end else begin
                trim[trial_bit - 2'd1] <= 1'b1;
                trial_bit              <= trial_bit - 2'd1;
            end
        end
    end

endmodule
