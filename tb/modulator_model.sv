// Behavioural second-order 1-bit modulator with shorted inputs, an input offset and the offset trim.
`timescale 1ns / 1ps
module modulator_model #(
    parameter real FULL_SCALE_MV = 1000.0,
    parameter real TRIM_STEP_MV  = 0.5,
    parameter real TRIM_CLOCKS   = 16.0,   // time constant of the trim's effect
    parameter real DOUT_DELAY_NS = 20.0
) (
    input  logic       clk,
    input  logic [4:0] trim,
    output logic       dout
);

    real offset_mv = 0.0;     // set by the testbench
    real residual  = 0.0;     // offset left after trim, in FS
    real first     = 0.0;
    real second    = 0.0;
    real feedback;
    real target;

    initial dout = 1'b0;

    // BOSER-WOOLEY LOOP, BOTH GAINS ONE HALF
    always @(posedge clk) begin
        target   = (offset_mv + ($itor(trim) - 16.0) * TRIM_STEP_MV) / FULL_SCALE_MV;
        residual = residual + (target - residual) / TRIM_CLOCKS;
        feedback = (second >= 0.0) ? 1.0 : -1.0;
        first    = first + 0.5 * (residual - feedback);
        second   = second + 0.5 * (first - feedback);
        dout <= #(DOUT_DELAY_NS) (feedback > 0.0);
    end

endmodule
