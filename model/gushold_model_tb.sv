// Coherent sine through the model with the hold bench's timing, held values to a file

`timescale 1ps / 1fs

/* verilator lint_off ZERODLY */

module gushold_model_tb;

    localparam real CLK_PERIOD_NS = 20.0;
    localparam real READING_NS = 50.0;
    localparam real PI = 3.14159265358979323846;

    logic clk = 0;
    logic win = 0;
    logic [1:0] mode = 2'b00;
    real vin = 0.0;
    real vout;
    int unsigned samples;
    realtime sampled_at;

    gushold_model dut (.*);

    // Stimulus settings
    int points;
    int bin;
    int warmup;
    int decimation;
    /* verilator lint_off UNUSEDSIGNAL */
    int mode_select;
    /* verilator lint_on UNUSEDSIGNAL */
    real amplitude;
    real aperture_ns;
    real droop_v_per_s;
    real frequency;
    string held_path;
    int held_file;
    int failures = 0;

    function automatic int required_int(input string name);
        int value;
        if (!$value$plusargs({name, "=%d"}, value))
            $fatal(1, "gushold_model_tb: plusarg +%s is missing", name);
        return value;
    endfunction

    function automatic real input_at(input realtime time_ps);
        return amplitude * $sin(2.0 * PI * frequency * time_ps * 1e-12);
    endfunction

    // CLK rises at 10 ns + k 20 ns, as in the benches
    initial begin
        #(CLK_PERIOD_NS / 2 * 1ns);
        forever begin
            clk = 1;
            #(CLK_PERIOD_NS / 2 * 1ns);
            clk = 0;
            #(CLK_PERIOD_NS / 2 * 1ns);
        end
    end

    initial begin
        realtime edge_time;
        realtime instant;
        real held;
        real later;
        real allowed;
        int unsigned count_before;

        points = required_int("points");
        bin = required_int("bin");
        warmup = required_int("warmup");
        decimation = required_int("decimation");
        if (!$value$plusargs("amplitude=%f", amplitude))
            $fatal(1, "gushold_model_tb: plusarg +amplitude is missing");
        if (!$value$plusargs("aperture_ns=%f", aperture_ns))
            $fatal(1, "gushold_model_tb: plusarg +aperture_ns is missing");
        if (!$value$plusargs("droop_v_per_s=%f", droop_v_per_s))
            $fatal(1, "gushold_model_tb: plusarg +droop_v_per_s is missing");
        if (!$value$plusargs("held=%s", held_path))
            $fatal(1, "gushold_model_tb: plusarg +held is missing");
        // MODE stays at +mode for the whole run, 00 (input) by default
        if (!$value$plusargs("mode=%d", mode_select))
            mode_select = 0;
        if (mode_select < 0 || mode_select > 3)
            $fatal(1, "gushold_model_tb: mode %0d is not a MODE", mode_select);
        mode = mode_select[1:0];
        if (decimation < 4)
            $fatal(1, "gushold_model_tb: decimation %0d leaves no reading at 55 ns", decimation);
        frequency = real'(bin) / real'(points) / (decimation * CLK_PERIOD_NS * 1e-9);
        held_file = $fopen(held_path, "w");
        if (held_file == 0)
            $fatal(1, "gushold_model_tb: can't write %s", held_path);
        $fdisplay(held_file, "# capture edge_ns sampled_at_ns input_v held_v");

        // WIN rises 0.3 ns after the CLK edge one period before each captured edge, so the
        // captured edges fall at 50 ns + j N 20 ns
        @(posedge clk);
        for (int capture = 0; capture < warmup + points; capture++) begin
            @(posedge clk);
            #300ps win = 1;
            @(negedge clk);

            // The input's value at the sampling instant goes on vin 1 ps ahead of it
            instant = $realtime + (CLK_PERIOD_NS / 2 + aperture_ns) * 1000.0;
            fork
                #((CLK_PERIOD_NS / 2 + aperture_ns) * 1ns - 1ps) vin = input_at(instant);
            join_none
            #(CLK_PERIOD_NS / 4 * 1ns);
            if (vout != 0.0) begin
                $display("capture %0d: vout %g V in track, 0 expected", capture, vout);
                failures++;
            end
            count_before = samples;

            // Captured edge
            @(posedge clk);
            edge_time = $realtime;
            #300ps win = 0;
            #(READING_NS * 1ns - 300ps);
            held = vout;
            if (samples != count_before + 1) begin
                $display("capture %0d: %0d sampling instants, 1 expected", capture, samples - count_before);
                failures++;
            end
            #(5ns);
            later = vout;
            // Droop alone, renewed every ns, may move it
            allowed = 1e-9 + 6e-9 * (droop_v_per_s < 0.0 ? -droop_v_per_s : droop_v_per_s);
            if ((later - held) ** 2 > allowed ** 2) begin
                $display("capture %0d: vout moved %g V between 50 and 55 ns", capture, later - held);
                failures++;
            end
            if (capture >= warmup)
                $fdisplay(held_file, "%0d %.6f %.6f %.15e %.15e", capture - warmup, edge_time / 1000.0,
                          sampled_at / 1000.0, input_at(sampled_at), held);
            repeat (decimation - 4) @(posedge clk);
        end
        $fclose(held_file);
        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
