`timescale 1ns / 1ps

module baoslew_ctrl_reset_tb;

    logic clk = 1'b0;
    // no initial value: its step from x to 0 is the negedge that fires the asynchronous reset,
    // which an initialised 0 would never give
    logic en;
    wire run;
    wire valid;

    baoslew_ctrl dut (.clk(clk), .en(en), .run(run), .valid(valid));

    // frame clock, high for the 400 ns amplify phase
    always begin
        #400 clk = 1'b0;
        #600 clk = 1'b1;
    end

    // an int each, because two one-bit flags would add up to 0
    int run_unknown = 0;
    int valid_unknown = 0;

    // outputs sampled at both clock edges, held in reset and after the release
    always @(clk) begin
        if ($isunknown(run))   run_unknown = 1;
        if ($isunknown(valid)) valid_unknown = 1;
    end

    initial begin
        en = 1'b0;
        repeat (4) @(posedge clk);
        #300 en = 1'b1;
        repeat (12) @(posedge clk);
        #1;
        $display("unknown_outputs = %0d", run_unknown + valid_unknown);
        $finish;
    end

endmodule
