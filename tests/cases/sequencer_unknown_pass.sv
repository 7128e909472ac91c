// stand-in for rtl/sequencer.sv whose PASS is never driven, for the reset testbench's known answer
module sequencer (
    input  logic clk,
    input  logic test,
    input  logic in_window,
    output logic tmode,
    output logic tdata,
    output logic pass,
    output logic done
);

    logic [6:0] count;

    always_ff @(posedge clk or negedge test) begin
        if (!test)             count <= '0;
        else if (count != 75)  count <= count + 1'b1;
    end

    assign tmode = test;
    assign tdata = count < 38;
    assign done  = count == 75;
    assign pass  = 1'bz;

endmodule
