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
        CHECK,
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

    // each level settles, then every sample must find GATE in the window
    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic                   level;
    logic                   good;

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            state <= IDLE;
            count <= '0;
            level <= 1'b1;
            good  <= 1'b1;
        end else begin
            case (state)
                IDLE: state <= CHECK;

                CHECK: begin
                    if (count >= COUNT_WIDTH'(SETTLE_CYCLES) && !window_sync[1]) good <= 1'b0;
                    if (count == COUNT_WIDTH'(LAST)) begin
                        count <= '0;
                        level <= 1'b0;
                        if (!level) state <= FINISHED;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: state <= FINISHED;
            endcase
        end
    end

    assign tmode = run;
    assign tdata = level;
    assign done  = state == FINISHED;
    assign pass  = done && good;

endmodule
