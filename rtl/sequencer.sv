module sequencer #(
    parameter int SETTLE_CYCLES = 32,
    parameter int SAMPLE_CYCLES = 4
) (
    input  logic clk,
    input  logic test,
    input  logic in_window,
    output logic tmode,
    output logic tdata,
    output logic pass,
    output logic done
);

    localparam int COUNT_WIDTH = $clog2(SETTLE_CYCLES + SAMPLE_CYCLES + 1);
    localparam int LAST = SETTLE_CYCLES + SAMPLE_CYCLES - 1;

    typedef enum logic [1:0] {
        IDLE,
        CHECK_ONE,
        CHECK_ZERO,
        FINISHED
    } state_t;

    // reset release, asserted asynchronously by TEST low
    logic [1:0] reset_sync;
    logic       run;

    always_ff @(posedge clk or negedge test) begin
        if (!test) reset_sync <= 2'b00;
        else       reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run = reset_sync[1];

    // in_window comes from an analog comparator with no relation to clk
    logic [1:0] window_sync;

    always_ff @(posedge clk or negedge run) begin
        if (!run) window_sync <= 2'b00;
        else      window_sync <= {window_sync[0], in_window};
    end

    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic                   good_one;
    logic                   good_zero;
    logic                   sampling;

    assign sampling = count >= COUNT_WIDTH'(SETTLE_CYCLES);

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            state     <= IDLE;
            count     <= '0;
            good_one  <= 1'b1;
            good_zero <= 1'b1;
        end else begin
            case (state)
                IDLE: begin
                    state <= CHECK_ONE;
                    count <= '0;
                end

                CHECK_ONE: begin
                    if (sampling && !window_sync[1]) good_one <= 1'b0;
                    if (count == COUNT_WIDTH'(LAST)) begin
                        state <= CHECK_ZERO;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                CHECK_ZERO: begin
                    if (sampling && !window_sync[1]) good_zero <= 1'b0;
                    if (count == COUNT_WIDTH'(LAST)) begin
                        state <= FINISHED;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: state <= FINISHED;
            endcase
        end
    end

    // outputs
    assign tmode = run;
    assign tdata = state == CHECK_ONE || state == IDLE;
    assign done  = state == FINISHED;
    assign pass  = done && good_one && good_zero;

endmodule
