`timescale 1ns / 1ps

module baoslew_ctrl_tb;

    // slowest start-up of the transistors at any corner (ss_hot, make sweep-bias-startup)
    localparam real STARTUP = 1330.0;
    // noise estimate of the stage at ss_hot (CI sign-off of 02c1e9c); samples are checked on the
    // noiseless copy
    localparam real NOISE = 214.7e-6;
    localparam int SEED = 11;

    // the rest of the model comes from the fit of the stage, as plusargs; its defaults are an
    // older fit, so a run without them stops
    string fitted[] = '{"sr_rise", "sr_fall", "dead_rise", "dead_fall", "knee_rise", "knee_fall", "tau",
                        "gain", "offset", "curve2", "curve3", "track_tau", "track_slope", "track_curve",
                        "track_centre", "share", "reset_level", "track_on", "track_off"};

    initial begin
        foreach (fitted[k])
            if (!$test$plusargs({fitted[k], "="})) $fatal(1, "no +%s= from the fit of the stage", fitted[k]);
    end

    localparam real HIGH = 400.0;
    localparam real LOW = 600.0;
    localparam real PERIOD = HIGH + LOW;
    localparam real TOLERANCE = 0.5e-3;
    localparam real CLEAR_DELAY = 1.0;

    // two synchroniser edges and four counted frames, then run on the falling edge and valid on the next rise
    localparam int RUN_EDGE = 6;
    localparam int VALID_EDGE = 7;

    // samples due with valid high in the schedule below, and its full counts
    localparam int PLANNED_SAMPLES = 62;
    localparam int PLANNED_RISES = 15;

    logic clk;
    // no initial value, so its step from x to 0 fires the asynchronous clear
    logic en;
    wire run;
    wire valid;
    logic track;
    real vin;
    real vref;
    real out;

    baoslew_ctrl ctrl (.clk(clk), .en(en), .run(run), .valid(valid));

    baoslew_model #(.STARTUP(STARTUP), .NOISE(NOISE), .SEED(SEED)) stage (
        .en(en), .run(run), .clk(clk), .vin(vin), .vref(vref), .track(track), .out(out)
    );

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %.1f ns: %s", $realtime, message);
    endtask

    // frame clock, which the schedule can stop high or low
    logic hold_high = 1'b0;
    logic hold_low = 1'b0;

    initial begin
        clk = 1'b0;
        forever begin
            #(LOW);
            wait (!hold_low);
            clk = 1'b1;
            #(HIGH);
            wait (!hold_high);
            clk = 1'b0;
        end
    end

    // inputs: large steps between frames, changed early in each sample phase
    int vin_seed = 5;
    int frame_count = 0;

    initial begin
        vin = 0.9;
        vref = 0.9;
    end

    always @(negedge clk) begin
        #50;
        frame_count++;
        if (frame_count % 2) vin = 0.6 + 0.15 * $dist_uniform(vin_seed, 0, 1000) / 1000.0;
        else                 vin = 1.05 + 0.15 * $dist_uniform(vin_seed, 0, 1000) / 1000.0;
    end

    // expected behaviour, counted in rising edges of clk since en's last rise
    real released_at = 0.0;
    int edges = 0;
    logic due = 1'b0;
    int expected_samples = 0;
    int expected_rises = 0;
    real frame_vin;
    real frame_vref;

    always @(posedge en) begin
        released_at = $realtime;
        edges = 0;
    end

    always @(negedge en) due = 1'b0;

    always @(posedge clk) begin
        frame_vin = vin;
        frame_vref = vref;
        if (en === 1'b1) begin
            edges++;
            due = edges >= VALID_EDGE;
            if (edges == VALID_EDGE) expected_rises++;
        end
    end

    always @(negedge clk) begin
        if (due) expected_samples++;
        due = 1'b0;
        if (en === 1'b1 && edges >= VALID_EDGE && valid !== 1'b1)
            fail($sformatf("valid low at the end of frame %0d after en rose", edges));
    end

    // samples
    function automatic real target(input real level, input real reference);
        real swing;
        swing = level - reference;
        return reference + stage.offset + stage.gain * swing + stage.curve2 * swing * swing
               + stage.curve3 * swing * swing * swing;
    endfunction

    int samples = 0;

    always @(negedge track) begin
        real error;
        if (valid === 1'b1) begin
            samples++;
            error = stage.clean - target(frame_vin, frame_vref);
            if (error > TOLERANCE || error < -TOLERANCE)
                fail($sformatf("sample with valid high is %.3f mV from its settled value", error * 1e3));
        end else if (valid !== 1'b0) begin
            fail("valid unknown at a sample");
        end
    end

    // valid and run against en
    always @(negedge en) begin
        #(CLEAR_DELAY);
        if (en === 1'b0 && valid !== 1'b0) fail("valid still high 1 ns after en fell");
        if (en === 1'b0 && run !== 1'b0) fail("run still high 1 ns after en fell");
    end

    int rises = 0;

    always @(posedge valid) begin
        rises++;
        if (en !== 1'b1) begin
            fail("valid rose with en low");
        end else begin
            if ($realtime - released_at < STARTUP + LOW)
                fail($sformatf("valid rose %.1f ns after en, before the bias and a whole sample phase",
                               $realtime - released_at));
            if (edges != VALID_EDGE)
                fail($sformatf("valid rose at rising edge %0d after en, not %0d", edges, VALID_EDGE));
        end
    end

    // run changes only while clk is low, except when en clears it
    always @(run) begin
        if ($realtime > 0.0 && clk !== 1'b0 && !(run === 1'b0 && en === 1'b0))
            fail("run changed while clk was high");
        if (run === 1'b1 && en !== 1'b1) fail("run rose with en low");
        else if (run === 1'b1 && edges != RUN_EDGE)
            fail($sformatf("run rose after rising edge %0d after en, not %0d", edges, RUN_EDGE));
    end

    always @(posedge track) begin
        if (en !== 1'b1) fail("amplify phase with en low");
    end

    always @(run or valid) begin
        if ($realtime > 0.0 && ($isunknown(run) || $isunknown(valid))) fail("run or valid unknown");
    end

    // schedule
    task automatic release_after_rise(input real delay);
        @(posedge clk);
        #(delay) en = 1'b1;
    endtask

    task automatic release_after_fall(input real delay);
        @(negedge clk);
        #(delay) en = 1'b1;
    endtask

    task automatic drop(input int frames);
        @(negedge clk);
        #100 en = 1'b0;
        repeat (frames) @(posedge clk);
    endtask

    task automatic pulse_after_rise(input real delay, input real width);
        @(posedge clk);
        #(delay) en = 1'b0;
        #(width) en = 1'b1;
    endtask

    task automatic pulse_after_fall(input real delay, input real width);
        @(negedge clk);
        #(delay) en = 1'b0;
        #(width) en = 1'b1;
    endtask

    task automatic frames(input int count);
        repeat (count) @(posedge clk);
    endtask

    // clock held from its next edge for gap ns
    task automatic stop_high(input real gap);
        @(posedge clk);
        hold_high = 1'b1;
        #(gap) hold_high = 1'b0;
    endtask

    task automatic stop_low(input real gap);
        @(negedge clk);
        hold_low = 1'b1;
        #(gap) hold_low = 1'b0;
    endtask

    initial begin
        en = 1'b0;
        frames(3);

        // releases at several offsets from the clock
        release_after_rise(PERIOD - 3.0);
        frames(10);
        drop(2);
        release_after_rise(2.0);
        frames(10);
        drop(3);
        release_after_rise(200.0);
        frames(10);
        drop(2);
        release_after_fall(3.0);
        frames(10);
        drop(2);
        release_after_fall(50.0);
        frames(10);

        // short drops of en between two clock edges
        pulse_after_fall(100.0, 400.0);
        frames(9);
        pulse_after_rise(100.0, 200.0);
        frames(9);
        pulse_after_fall(LOW - 8.0, 5.0);
        frames(9);
        pulse_after_rise(2.0, 20.0);
        frames(9);
        pulse_after_fall(5.0, LOW - 10.0);
        frames(9);
        pulse_after_rise(10.0, HIGH - 20.0);
        frames(9);
        pulse_after_rise(HIGH - 3.0, 1.0);
        frames(9);

        // a drop during the count starts it again
        pulse_after_fall(100.0, 100.0);
        frames(4);
        pulse_after_fall(200.0, 200.0);
        frames(9);

        // clock gaps with valid high
        stop_high(3.0 * PERIOD);
        frames(3);
        stop_low(4.0 * PERIOD);
        frames(3);

        // clock gaps during the count, and a release while the clock is stopped
        drop(2);
        release_after_fall(300.0);
        frames(3);
        stop_high(2.5 * PERIOD);
        frames(1);
        stop_low(3.0 * PERIOD);
        frames(8);
        drop(2);
        @(negedge clk);
        hold_low = 1'b1;
        #(2.0 * PERIOD) en = 1'b1;
        #(2.0 * PERIOD) hold_low = 1'b0;
        frames(10);

        @(negedge clk);
        #10;

        // the bench fails when too little happened
        if (rises == 0) fail("valid never rose");
        if (rises != expected_rises) fail($sformatf("valid rose %0d times, expected %0d", rises, expected_rises));
        if (expected_rises != PLANNED_RISES)
            fail($sformatf("the schedule gave %0d full counts, planned %0d", expected_rises, PLANNED_RISES));
        if (samples != expected_samples)
            fail($sformatf("%0d samples with valid high, expected %0d", samples, expected_samples));
        if (expected_samples != PLANNED_SAMPLES)
            fail($sformatf("the schedule gave %0d frames with valid due, planned %0d", expected_samples,
                           PLANNED_SAMPLES));

        $display("samples with valid high: %0d", samples);
        $display("failures = %0d", failures);
        $finish;
    end

    // a schedule that hangs is an error, not a pass
    initial begin
        #1_000_000;
        $fatal(1, "schedule did not finish");
    end

endmodule
