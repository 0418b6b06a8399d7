`timescale 1ns / 1ps

module model_tb;

    logic en, run, clk, track;
    real vin, vref, out;

    baoslew_model dut (.en(en), .run(run), .clk(clk), .vin(vin), .vref(vref), .track(track), .out(out));

    string stimulus, waveform, samples;
    int waveform_file, samples_file;
    int frames;

    // waveform table in seconds, with logic levels at 1.8 V as the transistor benches write them;
    // each change repeats the previous row at its own time, so that steps stay steps
    real last_clk, last_track, last_out, last_clean, last_vin, last_vref;

    task automatic write_row();
        real now_clk, now_track;
        if (waveform_file == 0) return;
        now_clk = clk === 1'b1 ? 1.8 : 0.0;
        now_track = track === 1'b1 ? 1.8 : 0.0;
        $fdisplay(waveform_file, "%.6e %.1f %.1f %.9f %.9f %.9f %.9f", $realtime * 1e-9,
                  last_clk, last_track, last_out, last_clean, last_vin, last_vref);
        $fdisplay(waveform_file, "%.6e %.1f %.1f %.9f %.9f %.9f %.9f", $realtime * 1e-9,
                  now_clk, now_track, out, dut.clean, vin, vref);
        last_clk = now_clk;
        last_track = now_track;
        last_out = out;
        last_clean = dut.clean;
        last_vin = vin;
        last_vref = vref;
    endtask

    always @(out or dut.clean or track or clk or vin or vref) write_row();

    always @(negedge track) begin
        frames++;
        if (samples_file != 0)
            $fdisplay(samples_file, "%0d %.9f %.9f", frames, out, dut.clean);
    end

    // events of a stimulus file: time in ns, signal name, value
    task automatic replay(input string path);
        int file, count;
        real when, value;
        string name;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot read %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %s %f\n", when, name, value);
            if (count <= 0) continue;
            if (count != 3) $fatal(1, "%s: unreadable line", path);
            if (when < $realtime) $fatal(1, "%s: time %f runs backwards", path, when);
            #(when - $realtime);
            if (name == "en") en = value > 0.5;
            else if (name == "run") run = value > 0.5;
            else if (name == "clk") clk = value > 0.5;
            else if (name == "vin") vin = value;
            else if (name == "vref") vref = value;
            else if (name != "stop") $fatal(1, "%s: unknown signal %s", path, name);
        end
        $fclose(file);
    endtask

    // coherent sine: cycles in points frames of 1 us, vin updated every vin_step ns
    task automatic sine();
        int cycles, points, warmup;
        real amplitude, phase, vin_step, coarse_step, fine_window, centre, stop, frequency, into_frame;
        cycles = 7;
        points = 64;
        warmup = 4;
        amplitude = 0.3;
        centre = 0.9;
        phase = 30.0;
        vin_step = 0.5;
        coarse_step = 20.0;
        fine_window = 100.0;
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("points=%d", points));
        void'($value$plusargs("warmup=%d", warmup));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("phase=%f", phase));
        void'($value$plusargs("vin_step=%f", vin_step));
        void'($value$plusargs("coarse_step=%f", coarse_step));
        void'($value$plusargs("fine_window=%f", fine_window));
        frequency = 1e-3 * cycles / points;
        stop = 1000.0 * (warmup + points + 1);
        fork
            forever begin
                #500 clk = 1'b1;
                #400 clk = 1'b0;
                #100;
            end
            // the plates forget vin within a few of their time constants, so vin is updated finely only
            // in the last fine_window ns before each clock rise
            while ($realtime < stop) begin
                vin = centre + amplitude * $sin(2.0 * 3.14159265358979 * frequency * ($realtime - 500.0)
                                                + phase * 3.14159265358979 / 180.0);
                into_frame = $realtime - 1000.0 * $floor($realtime / 1000.0);
                if (into_frame >= 500.0 - fine_window - 1e-6 && into_frame < 500.0 - 1e-6) #(vin_step);
                else #(coarse_step);
            end
        join_any
        disable fork;
    endtask

    initial begin
        en = 1'b0;
        run = 1'b0;
        clk = 1'b0;
        vin = 0.9;
        vref = 0.9;
        frames = 0;
        last_clk = 0.0;
        last_track = 0.0;
        last_out = 0.0;
        last_clean = 0.0;
        last_vin = 0.9;
        last_vref = 0.9;
        waveform_file = 0;
        samples_file = 0;
        if ($value$plusargs("waveform=%s", waveform)) begin
            waveform_file = $fopen(waveform, "w");
            if (waveform_file == 0) $fatal(1, "cannot write %s", waveform);
            $fdisplay(waveform_file, "time clk track adc clean vin vref");
        end
        if ($value$plusargs("samples=%s", samples)) begin
            samples_file = $fopen(samples, "w");
            if (samples_file == 0) $fatal(1, "cannot write %s", samples);
            $fdisplay(samples_file, "frame sample clean");
        end

        if ($value$plusargs("stimulus=%s", stimulus)) begin
            replay(stimulus);
        end else begin
            en = 1'b1;
            run = 1'b1;
            sine();
        end

        if (waveform_file != 0) $fclose(waveform_file);
        if (samples_file != 0) $fclose(samples_file);
        $finish;
    end

endmodule
