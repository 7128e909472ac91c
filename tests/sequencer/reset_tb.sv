`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int PERIOD = 100;
    localparam int RUN_LIMIT = 200;
    localparam int SETTLE_UNKNOWN = 16;

    logic clk;
    logic test;
    logic in_window;
    wire  tmode;
    wire  tdata;
    wire  pass;
    wire  done;

    sequencer dut (
        .clk      (clk),
        .test     (test),
        .in_window(in_window),
        .tmode    (tmode),
        .tdata    (tdata),
        .pass     (pass),
        .done     (done)
    );

    // checks start once TEST has been driven low
    logic       armed = 1'b0;
    logic [3:0] seen_unknown = 4'b0;
    int         checks = 0;
    int         sequences = 0;
    logic       clock_on = 1'b0;

    function automatic logic unknown(input logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    function automatic string output_name(input int index);
        case (index)
            0: return "TMODE";
            1: return "TDATA";
            2: return "PASS";
            default: return "DONE";
        endcase
    endfunction

    task automatic check(input string where);
        logic [3:0] outputs;
        outputs = {done, pass, tdata, tmode};
        checks++;
        for (int index = 0; index < 4; index++) begin
            if (unknown(outputs[index]) && !seen_unknown[index]) begin
                seen_unknown[index] = 1'b1;
                $display("unknown: %s is %b at %0t ns (%s)", output_name(index), outputs[index], $time, where);
            end
        end
    endtask

    always @(tmode or tdata or pass or done) if (armed) #0 check("output change");
    always @(clk) if (armed) #1 check("tester clock");

    initial begin
        clk = 1'bz;
        forever begin
            #(PERIOD / 2);
            clk = clock_on ? (clk === 1'b1 ? 1'b0 : 1'b1) : 1'bz;
        end
    end

    // the comparator is undefined outside test mode and while each level settles
    int level_cycles = 0;
    logic last_tdata = 1'bx;

    always @(posedge clk or negedge tmode) begin
        if (tmode !== 1'b1) begin
            in_window <= 1'bx;
            level_cycles = 0;
        end else begin
            if (tdata !== last_tdata) level_cycles = 0;
            else level_cycles++;
            in_window <= level_cycles < SETTLE_UNKNOWN ? 1'bx : 1'b1;
        end
        last_tdata = tdata;
    end

    // Icarus 12 has no return from a task, so the loop ends on a flag
    task automatic run_sequence(input int cycles);
        logic finished;
        finished = 1'b0;
        for (int cycle = 0; cycle < cycles && !finished; cycle++) begin
            @(posedge clk);
            finished = done === 1'b1;
        end
        if (finished) begin
            sequences++;
            repeat (5) @(posedge clk);
        end
    endtask

    initial begin
        test = 1'bz;
        in_window = 1'bz;

        // tester pins float, then TEST is driven low with the clock still off
        #130 test = 1'b0;
        #1 armed = 1'b1;
        check("TEST driven low");
        #200 clock_on = 1'b1;
        repeat (10) @(posedge clk);

        // whole sequence
        #20 test = 1'b1;
        run_sequence(RUN_LIMIT);

        // TEST dropped in the middle, with the clock stopped while it is low
        #20 test = 1'b0;
        #20 test = 1'b1;
        repeat (40) @(posedge clk);
        #20 test = 1'b0;
        #1 check("TEST dropped");
        clock_on = 1'b0;
        #500 clock_on = 1'b1;
        repeat (3) @(posedge clk);
        #20 test = 1'b1;
        run_sequence(RUN_LIMIT);

        // back to reset with the clock and IN_WINDOW floating
        #20 test = 1'b0;
        clock_on = 1'b0;
        #1000;
        check("end");

        if (sequences == 2) $display("reset test complete");
        else $display("error: %0d of 2 sequences reached DONE", sequences);
        $display("checks made: %0d", checks);
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
