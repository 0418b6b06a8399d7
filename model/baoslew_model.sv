`timescale 1ns / 1ps

module baoslew_model #(
    // amplify phase: dead time, slew to the knee, then one pole
    parameter real SR_RISE = 105.87,        // V/us
    parameter real SR_FALL = 263.60,        // V/us
    parameter real DEAD_RISE = 8.223,       // ns
    parameter real DEAD_FALL = 5.925,       // ns
    parameter real KNEE_RISE = 0.21698,     // V
    parameter real KNEE_FALL = 0.01167,     // V
    parameter real TAU = 28.14,             // ns

    // static transfer about vref
    parameter real GAIN = 1.99586,
    parameter real OFFSET = 1.4039e-3,      // V
    parameter real CURVE2 = -2.26e-5,       // 1/V
    parameter real CURVE3 = -1.7356e-3,     // 1/V^2

    // bottom plates tracking vin, time constant about TRACK_CENTRE
    parameter real TRACK_TAU = 2.3854,      // ns
    parameter real TRACK_SLOPE = 0.7561,    // ns/V
    parameter real TRACK_CURVE = 0.70334,   // ns/V^2
    parameter real TRACK_CENTRE = 0.9,      // V

    // array, reset level and phase timing
    parameter real SHARE = 0.669,
    parameter real RESET_LEVEL = 0.6003,    // V
    parameter real TRACK_ON = 5.239,        // ns after the clock's rise
    parameter real TRACK_OFF = 0.480,       // ns after the clock's fall

    parameter real STARTUP = 977.3,         // ns from en's rise
    parameter real NOISE = 212e-6,          // V rms per sample
    parameter int SEED = 1,
    parameter real STEP = 1.0               // ns between output updates while track is high
) (
    input  logic en,     // stage enable: the bias runs while high
    input  logic run,    // clock generator enable; low holds the sample phase
    input  logic clk,    // frame clock, high for the 400 ns amplify request
    input  real  vin,    // source voltage ahead of the bench's 1 kohm
    input  real  vref,
    output logic track,  // ADC switch on: rises after the clock, falls a gate delay after its fall
    output real  out     // the ADC array's voltage, held between track pulses
);

    real sr_rise, sr_fall, dead_rise, dead_fall, knee_rise, knee_fall, tau;
    real gain, offset, curve2, curve3;
    real track_tau, track_slope, track_curve, track_centre;
    real share, reset_level, track_on, track_off, startup, noise, step;
    int seed;

    // noiseless copy of out, for benches that check samples to a fraction of the noise
    real clean;

    real enabled_at;

    // bottom plates, their last update and the vin held since then
    logic tracking;
    real plate, plate_time, vin_held;

    // the frame being amplified
    logic amplifying, biased, connected;
    real held_input, target, target_noisy;
    real start, start_clean, joined_at, stopped_at;

    wire request = clk & run;

    initial begin
        sr_rise = SR_RISE;
        sr_fall = SR_FALL;
        dead_rise = DEAD_RISE;
        dead_fall = DEAD_FALL;
        knee_rise = KNEE_RISE;
        knee_fall = KNEE_FALL;
        tau = TAU;
        gain = GAIN;
        offset = OFFSET;
        curve2 = CURVE2;
        curve3 = CURVE3;
        track_tau = TRACK_TAU;
        track_slope = TRACK_SLOPE;
        track_curve = TRACK_CURVE;
        track_centre = TRACK_CENTRE;
        share = SHARE;
        reset_level = RESET_LEVEL;
        track_on = TRACK_ON;
        track_off = TRACK_OFF;
        startup = STARTUP;
        noise = NOISE;
        seed = SEED;
        step = STEP;
        void'($value$plusargs("sr_rise=%f", sr_rise));
        void'($value$plusargs("sr_fall=%f", sr_fall));
        void'($value$plusargs("dead_rise=%f", dead_rise));
        void'($value$plusargs("dead_fall=%f", dead_fall));
        void'($value$plusargs("knee_rise=%f", knee_rise));
        void'($value$plusargs("knee_fall=%f", knee_fall));
        void'($value$plusargs("tau=%f", tau));
        void'($value$plusargs("gain=%f", gain));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("curve2=%f", curve2));
        void'($value$plusargs("curve3=%f", curve3));
        void'($value$plusargs("track_tau=%f", track_tau));
        void'($value$plusargs("track_slope=%f", track_slope));
        void'($value$plusargs("track_curve=%f", track_curve));
        void'($value$plusargs("track_centre=%f", track_centre));
        void'($value$plusargs("share=%f", share));
        void'($value$plusargs("reset_level=%f", reset_level));
        void'($value$plusargs("track_on=%f", track_on));
        void'($value$plusargs("track_off=%f", track_off));
        void'($value$plusargs("startup=%f", startup));
        void'($value$plusargs("noise=%f", noise));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("step=%f", step));

        track = 1'b0;
        out = 0.0;
        clean = 0.0;
        enabled_at = 0.0;
        tracking = 1'b1;
        plate = 0.0;
        plate_time = 0.0;
        vin_held = 0.0;
        amplifying = 1'b0;
        connected = 1'b0;
        biased = 1'b0;
    end

    // bias: off at once with en, up STARTUP after en rises
    always @(en) begin
        if (en === 1'b1) enabled_at = $realtime;
        else if (amplifying && stopped_at > $realtime) stopped_at = $realtime;
    end

    function automatic logic bias_ready(input real now);
        bias_ready = en === 1'b1 && now - enabled_at >= startup;
    endfunction

    // bottom plates: first order towards vin, with a time constant that depends on the level
    function automatic real plate_tau(input real level);
        real offcentre;
        offcentre = level - track_centre;
        plate_tau = track_tau + track_slope * offcentre + track_curve * offcentre * offcentre;
        if (plate_tau < 1e-3) plate_tau = 1e-3;
    endfunction

    task automatic advance_plates(input real now);
        if (tracking && now > plate_time)
            plate = vin_held + (plate - vin_held) * $exp(-(now - plate_time) / plate_tau(plate));
        plate_time = now;
    endtask

    // vin is held between its events, so the plates move towards the value before each change
    always @(vin) begin
        advance_plates($realtime);
        vin_held = vin;
    end

    function automatic real transfer(input real level, input real reference);
        real swing;
        swing = level - reference;
        transfer = reference + offset + gain * swing + curve2 * swing * swing + curve3 * swing * swing * swing;
    endfunction

    // the move from the shared level: dead time, slew to the knee, then one pole
    function automatic real settle(input real from, input real to, input real elapsed);
        real error, size, direction, rate, dead, knee, slewing, linear;
        error = from - to;
        size = (error < 0.0) ? -error : error;
        direction = (error < 0.0) ? -1.0 : 1.0;
        rate = ((error < 0.0) ? sr_rise : sr_fall) * 1e-3;
        dead = (error < 0.0) ? dead_rise : dead_fall;
        knee = (error < 0.0) ? knee_rise : knee_fall;
        slewing = (size > knee) ? (size - knee) / rate : 0.0;
        linear = (size > knee) ? knee : size;
        if (elapsed <= dead)
            settle = from;
        else if (elapsed <= dead + slewing)
            settle = from - direction * rate * (elapsed - dead);
        else
            settle = to + direction * linear * $exp(-(elapsed - dead - slewing) / tau);
    endfunction

    // without bias the output stays where the array left it; en falling freezes it
    task automatic update_output(input real now);
        real elapsed;
        if (!connected) return;
        elapsed = biased ? ((now < stopped_at) ? now : stopped_at) - joined_at : 0.0;
        out = settle(start, target_noisy, elapsed);
        clean = settle(start_clean, target, elapsed);
    endtask

    // sample phase ends: s5 opens and the plates hold their charge
    always @(posedge request) begin
        if (request === 1'b1 && !amplifying) begin
            advance_plates($realtime);
            tracking = 1'b0;
            amplifying = 1'b1;
            connected = 1'b0;
            biased = bias_ready($realtime);
            stopped_at = 1.0e30;
            held_input = plate;
            target = transfer(held_input, vref);
            target_noisy = target + noise * $dist_normal(seed, 0, 1000000) * 1e-6;
            #(track_on);
            if (request === 1'b1) begin
                // the array keeps the previous sample and shares it with the reset output
                start = out + share * (reset_level - out);
                start_clean = clean + share * (reset_level - clean);
                joined_at = $realtime;
                connected = 1'b1;
                track = 1'b1;
                update_output($realtime);
            end
        end
    end

    // amplify phase ends: the array holds, the plates return to vin from vref and the output
    always @(negedge request) begin
        if (amplifying) begin
            #(track_off);
            if (connected) update_output($realtime);
            track = 1'b0;
            connected = 1'b0;
            amplifying = 1'b0;
            plate = 0.5 * (vref + (biased ? target : reset_level));
            plate_time = $realtime;
            vin_held = vin;
            tracking = 1'b1;
        end
    end

    always @(posedge track) begin
        while (track === 1'b1) begin
            #(step);
            if (track === 1'b1) update_output($realtime);
        end
    end

endmodule
