// Binary search for the offset trim code on the ones density of dout, with the modulator's inputs shorted.
module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       dout,
    output logic [4:0] trim,
    output logic       busy,
    output logic       done
);

    // A code step moves the first integrator's input by at most 8 mV (0.8 % FS), and the loop settles from
    // it in tens of clocks. 256 clocks leave room for the trim array's mirrors and cost 1.5 % of the search.
    localparam int SETTLE_CLOCKS = 256;
    localparam int COUNT_CLOCKS  = 16384;
    localparam int HALF          = COUNT_CLOCKS / 2;

    localparam logic [4:0] MID_CODE = 5'd16;
    localparam logic [4:0] TOP_CODE = 5'd31;

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT} state_t;

    state_t      state;
    logic [2:0]  step;            // 5 to 1 try bits 4 to 0, 0 is the last count
    logic [4:0]  code;            // bits kept so far
    logic [13:0] timer;
    logic [14:0] ones;
    logic [14:0] dropped_ones;    // count at the last dropped try, which is code + 1
    logic        dout_sampled;
    logic        start_sampled;

    logic [14:0] ones_total;
    logic        below_half;
    logic [4:0]  next_code;
    logic        start_rise;

    function automatic logic [13:0] distance(input logic [14:0] count);
        return (count >= 15'(HALF)) ? 14'(count - 15'(HALF)) : 14'(15'(HALF) - count);
    endfunction

    // COUNT DECISION
    assign ones_total = ones + 15'(dout_sampled);
    assign below_half = ones_total < 15'(HALF);
    assign next_code  = below_half ? trim : code;
    assign start_rise = start && !start_sampled;

    // INPUT REGISTERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout_sampled  <= 1'b0;
            start_sampled <= 1'b0;
        end else begin
            dout_sampled  <= dout;
            start_sampled <= start;
        end
    end

    // SEARCH
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            step         <= 3'd0;
            code         <= 5'd0;
            timer        <= 14'd0;
            ones         <= 15'd0;
            dropped_ones <= 15'd0;
            trim         <= MID_CODE;
            busy         <= 1'b0;
            done         <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_rise) begin
                        state        <= SETTLE;
                        step         <= 3'd5;
                        code         <= 5'd0;
                        timer        <= 14'(SETTLE_CLOCKS - 1);
                        dropped_ones <= 15'd0;
                        trim         <= MID_CODE;
                        busy         <= 1'b1;
                        done         <= 1'b0;
                    end
                end

                SETTLE: begin
                    if (timer == 14'd0) begin
                        state <= COUNT;
                        timer <= 14'(COUNT_CLOCKS - 1);
                        ones  <= 15'd0;
                    end else begin
                        timer <= timer - 14'd1;
                    end
                end

                COUNT: begin
                    ones <= ones_total;
                    if (timer != 14'd0) begin
                        timer <= timer - 14'd1;
                    end else if (step != 3'd0) begin
                        // The density rises with the code, so a try is kept while it stays below one half.
                        if (below_half) begin
                            code <= trim;
                        end else begin
                            dropped_ones <= ones_total;
                        end
                        trim  <= (step == 3'd1) ? next_code : next_code | (5'd1 << (step - 3'd2));
                        step  <= step - 3'd1;
                        state <= SETTLE;
                        timer <= 14'(SETTLE_CLOCKS - 1);
                    end else begin
                        // Round to the nearer of code and code + 1. A tie keeps code, the lower one.
                        if (code != TOP_CODE && distance(dropped_ones) < distance(ones_total)) begin
                            trim <= code + 5'd1;
                        end
                        state <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
