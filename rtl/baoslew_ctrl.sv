module baoslew_ctrl #(
    // frames of held sample phase after the synchroniser. With the synchroniser's two, the first
    // amplify phase starts at least 6 us after en, 4.5 times the slowest start-up seen (x within
    // 0.1 mV of its rest 1.33 us after en at ss_hot, make sweep-bias-startup)
    parameter int SETTLE_FRAMES = 4
) (
    input  logic clk,
    input  logic en,
    output logic run,
    output logic valid
);

    localparam int COUNT_BITS = $clog2(SETTLE_FRAMES + 1);

    logic [1:0] enable_sync;
    logic [COUNT_BITS-1:0] frames;
    logic settled;

    // en low clears every register at once; only its release is synchronised
    always_ff @(posedge clk or negedge en) begin
        if (!en) enable_sync <= 2'b00;
        else     enable_sync <= {enable_sync[0], 1'b1};
    end

    // settling count
    always_ff @(posedge clk or negedge en) begin
        if (!en)                                      frames <= '0;
        else if (enable_sync[1] && !settled)          frames <= frames + 1'b1;
    end

    assign settled = (frames == COUNT_BITS'(SETTLE_FRAMES));

    // run changes only while clk is low, so the clock generator never sees a cut phase
    always_ff @(negedge clk or negedge en) begin
        if (!en) run <= 1'b0;
        else     run <= settled;
    end

    // valid from the first full amplify phase on
    always_ff @(posedge clk or negedge en) begin
        if (!en) valid <= 1'b0;
        else     valid <= run;
    end

endmodule
