`timescale 1ns / 1ps

module baoslew_ctrl_reset_tb;

    // time for en's fall at zero to reach the outputs: ten unit delays of the gate netlist
    localparam real RESET_SETTLE = 10.0;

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

    task automatic check_outputs();
        if ($isunknown(run))   run_unknown = 1;
        if ($isunknown(valid)) valid_unknown = 1;
    endtask

    // every change of an output from the end of the reset on, between clock edges too
    always @(run or valid) begin
        if ($realtime >= RESET_SETTLE) check_outputs();
    end

    // an output still unknown when the reset has had its time never changes, so it is read once
    initial begin
        #(RESET_SETTLE);
        check_outputs();
    end

    initial begin
        en = 1'b0;
        repeat (4) @(posedge clk);
        #300 en = 1'b1;
        repeat (12) @(posedge clk);
        #1;
        check_outputs();
        $display("unknown_outputs = %0d", run_unknown + valid_unknown);
        $finish;
    end

endmodule
