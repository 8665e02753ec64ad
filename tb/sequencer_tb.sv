// Self-checking testbench of the sequencer driving the real-number model of gushold, for the RTL
// in Verilator and for the gate netlist in Icarus
`timescale 1ns / 1ps

module sequencer_tb;

    localparam realtime Period = 20ns;
    localparam realtime ApertureLimit = 0.5ns;
    localparam realtime Slack = 1ps;
    localparam real SettleLimit = 0.5e-3;
    localparam real Rounding = 1e-9;
    localparam realtime ModelTimeUnit = 1ps;
    localparam real Vref = 0.8;
    localparam int WarmCaptures = 20;
    localparam int FirstCaptureEdges = 8;
    localparam int Seed = 7;
    localparam int PrintLimit = 200;
    localparam int EdgeLimit = 200000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test = 1'b0;
    logic [9:0] n = 10'd6;
    real        vin = 0.0;

    logic        win;
    logic [1:0]  mode;
    logic        capture;
    logic        ready;
    logic        n_clamped;
    real         vout;
    int unsigned samples;
    realtime     sampled_at;

    sequencer dut (
        .CLK(clk), .RST_N(rst_n), .TEST(test), .N(n),
        .WIN(win), .MODE(mode), .CAPTURE(capture), .READY(ready), .N_CLAMPED(n_clamped)
    );

    gushold_model model (
        .clk(clk), .win(win), .mode(mode), .vin(vin),
        .vout(vout), .samples(samples), .sampled_at(sampled_at)
    );

    always #(Period / 2) clk = !clk;

    // failures
    int failures = 0;

    function automatic void fail(string message);
        failures++;
        if (failures <= PrintLimit)
            $display("FAIL at %0.3f ns: %s", $realtime, message);
    endfunction

    function automatic bit same_time(realtime a, realtime b);
        return a - b <= Slack && b - a <= Slack;
    endfunction

    function automatic bit outside(logic [9:0] value);
        return value < 10'd4 || value > 10'd512;
    endfunction

    function automatic int clamp(logic [9:0] value);
        return value < 10'd4 ? 4 : value > 10'd512 ? 512 : int'(value);
    endfunction

    // clock edges and what the sequencer saw on them
    int         edge_index = 0;
    realtime    rise_time = -1.0;
    realtime    fall_time = -1.0;
    logic       test_at[4];
    logic [9:0] n_at[4];
    logic       capture_at[4];
    logic       win_at_rise;
    logic [1:0] mode_at_rise;
    logic       clamped_at_rise;

    // reference of the capture sequence
    realtime reset_time = -1.0;
    int      release_edge = -1;
    int      captures_since_reset = 0;
    int      expected_edge = -1;
    int      last_sample_edge = -1;
    int      test_step = 0;
    bit      last_counted = 0;
    realtime last_capture_time = -1.0;
    real     held_value = 0.0;
    int      ready_rises = 0;
    bit      first_capture_late = 0;
    bit      new_input = 0;

    // coverage of the run
    int counted_captures = 0;
    int warm_captures = 0;
    int ready_pulses = 0;
    int hold_checks = 0;
    int test_sequences = 0;
    int reset_samples = 0;
    int clamped_captures = 0;

    always @(posedge clk) begin
        int index;
        logic [1:0] slot;

        edge_index++;
        index = edge_index;
        slot = index[1:0];
        rise_time = $realtime;
        test_at[slot] = test;
        n_at[slot] = n;
        capture_at[slot] = capture;
        win_at_rise = win;
        mode_at_rise = mode;
        clamped_at_rise = n_clamped;

        // after the aperture and the sequencer's own update
        #(2 * ApertureLimit);
        if (rst_n && capture_at[slot] && last_sample_edge != index)
            fail($sformatf("CAPTURE was high at a CLK edge with no sampling instant (edge %0d)", index));
        if (rst_n && expected_edge == index && last_sample_edge != index) begin
            fail($sformatf("no capture at edge %0d", index));
            expected_edge = -1;
        end
        if (rst_n && release_edge >= 0 && captures_since_reset == 0 && !first_capture_late
                && index - release_edge > FirstCaptureEdges) begin
            fail($sformatf("no capture within %0d edges of reset release", FirstCaptureEdges));
            first_capture_late = 1;
        end
        if (rst_n && mode !== mode_at_rise && !(win_at_rise === 1'b0 && win === 1'b1))
            fail($sformatf("MODE moved from %b to %b on an edge where WIN did not rise", mode_at_rise, mode));
        if (rst_n && n_clamped !== clamped_at_rise && !(win_at_rise === 1'b0 && win === 1'b1))
            fail("N_CLAMPED changed on an edge where WIN did not rise");
    end

    always @(negedge clk) begin
        fall_time = $realtime;

        // a new input each hold, so every capture holds its own value
        if (new_input) begin
            vin = Vref * (2.0 * real'($urandom_range(1000)) / 1000.0 - 1.0);
            new_input = 0;
        end
    end

    // reset
    always @(negedge rst_n) begin
        reset_time = $realtime;
        release_edge = -1;
        captures_since_reset = 0;
        expected_edge = -1;
        test_step = 0;
        last_counted = 0;
        ready_rises = 0;
        first_capture_late = 0;
    end

    always @(posedge rst_n) release_edge = edge_index;

    // outputs change only on the edges they belong to, once a time step
    realtime win_rise_time = -1.0;
    realtime changed_at[5] = '{-1.0, -1.0, -1.0, -1.0, -1.0};

    function automatic void changed(int output_index, string name);
        if (changed_at[output_index] == $realtime)
            fail($sformatf("%s changed twice in one time step", name));
        changed_at[output_index] = $realtime;
    endfunction

    always @(win) begin
        changed(0, "WIN");
        if (rst_n && !same_time($realtime, rise_time))
            fail("WIN changed away from a CLK rising edge");
        if (win === 1'b1)
            win_rise_time = $realtime;
        else if (rst_n && win === 1'b0 && !same_time($realtime - win_rise_time, Period))
            fail($sformatf("WIN was high for %0.3f ns, not one period", $realtime - win_rise_time));
    end

    always @(mode) begin
        changed(1, "MODE");
        if (rst_n && !same_time($realtime, rise_time))
            fail("MODE changed away from a CLK rising edge");
    end

    always @(capture) begin
        changed(2, "CAPTURE");
        if (rst_n && !same_time($realtime, rise_time))
            fail("CAPTURE changed away from a CLK rising edge");
    end

    always @(n_clamped) begin
        changed(3, "N_CLAMPED");
        if (rst_n && !same_time($realtime, rise_time))
            fail("N_CLAMPED changed away from a CLK rising edge");
    end

    // READY: up three clocks after a counted capture, down where the next track starts
    always @(ready) begin
        changed(4, "READY");
        if (ready === 1'b1) begin
            if (!rst_n)
                fail("READY rose during reset");
            else if (!last_counted)
                fail("READY rose after a warm-up capture or before any capture");
            else if (!same_time($realtime - last_capture_time, 3 * Period))
                fail($sformatf("READY rose %0.3f ns after the captured edge, not 60 ns",
                               $realtime - last_capture_time));
            else if (ready_rises != 0)
                fail("READY rose twice after one capture");
            ready_rises++;
            ready_pulses++;
            check_held("at READY rising");
        end else if (ready === 1'b0) begin
            if (rst_n && !(same_time($realtime, fall_time) && win === 1'b1 && clk === 1'b0))
                fail("READY fell away from the CLK falling edge that starts track");
        end else begin
            fail("READY is unknown");
        end
    end

    function automatic void check_held(string where);
        if (vout > held_value + SettleLimit + Rounding || vout < held_value - SettleLimit - Rounding)
            fail($sformatf("held output %0.6f V %s, expected %0.6f V within %0.1f mV",
                           vout, where, held_value, SettleLimit * 1e3));
    endfunction

    // Held output read every nanosecond while READY is high. The reads sit a quarter of a
    // nanosecond off the clock edges, so none races the track start that lowers READY.
    initial begin
        #0.25ns;
        forever begin
            if (ready === 1'b1 && rst_n) begin
                check_held("while READY is high");
                hold_checks++;
            end
            #1ns;
        end
    end

    // every sampling instant of the model against the reference sequence
    int unsigned seen_samples = 0;

    // The model gives its times as numbers in its own time unit
    realtime sample_time;

    always @(samples) if (samples != seen_samples) begin
        int index;
        int opened;
        logic [1:0] slot;
        bit warm;
        bit test_read;
        int n_read;
        logic [1:0] mode_expected;
        int spacing;

        seen_samples = samples;
        index = edge_index;
        sample_time = sampled_at * ModelTimeUnit;
        if (!same_time(sample_time, $realtime))
            fail($sformatf("model reports its sampling instant at %0.3f ns", sample_time));

        if (!rst_n || (reset_time >= 0 && sample_time - reset_time >= 0
                       && sample_time - reset_time <= ApertureLimit + Slack)) begin
            // WIN cleared by reset in the middle of a track
            reset_samples++;
        end else begin
            if (sample_time - rise_time > ApertureLimit + Slack || sample_time < rise_time)
                fail($sformatf("sampling instant %0.3f ns after CLK rising, outside the %0.1f ns aperture",
                               sample_time - rise_time, ApertureLimit));
            if (release_edge < 0)
                fail("sampling instant before reset was released");

            if (last_counted && ready_rises == 0)
                fail($sformatf("no READY after the capture at %0.3f ns", last_capture_time));

            if (captures_since_reset > 0 && expected_edge >= 0 && index != expected_edge)
                fail($sformatf("capture at edge %0d, expected at edge %0d", index, expected_edge));

            // N and TEST as read on the edge that opened this window
            opened = index - 1;
            slot = opened[1:0];
            warm = captures_since_reset < WarmCaptures;
            test_read = test_at[slot];
            n_read = clamp(n_at[slot]);

            if (warm) begin
                mode_expected = 2'b00;
                spacing = 4;
                test_step = 0;
            end else if (test_read) begin
                case (test_step)
                    0:       mode_expected = 2'b01;
                    1:       mode_expected = 2'b10;
                    2:       mode_expected = 2'b11;
                    default: mode_expected = 2'b01;
                endcase
                spacing = test_step == 3 ? 16 * n_read : n_read;
                if (test_step == 3)
                    test_sequences++;
                test_step = (test_step + 1) % 4;
            end else begin
                mode_expected = 2'b00;
                spacing = n_read;
                test_step = 0;
            end

            if (mode !== mode_expected)
                fail($sformatf("MODE %b at the sampling instant, expected %b", mode, mode_expected));
            if (capture_at[index[1:0]] !== !warm)
                fail($sformatf("CAPTURE %b at the captured edge of capture %0d after reset",
                               capture_at[index[1:0]], captures_since_reset + 1));
            if (n_clamped !== outside(n_at[slot]))
                fail($sformatf("N_CLAMPED %b with N at %0d", n_clamped, n_at[slot]));

            case (mode_expected)
                2'b00:   held_value = vin;
                2'b01:   held_value = Vref;
                2'b10:   held_value = -Vref;
                default: held_value = 0.0;
            endcase

            if (warm)
                warm_captures++;
            else
                counted_captures++;
            if (outside(n_at[slot]))
                clamped_captures++;

            last_counted = !warm;
            last_capture_time = rise_time;
            last_sample_edge = index;
            ready_rises = 0;
            expected_edge = index + spacing;
            captures_since_reset++;
            new_input = 1;
        end
    end

    // A sequencer that stops capturing or never raises READY would leave the stimulus waiting for
    // ever, so the run ends as a failure after a fixed number of clock edges.
    always @(posedge clk)
        if (edge_index > EdgeLimit) begin
            fail($sformatf("stimulus still waiting after %0d clock edges", EdgeLimit));
            $display("bench_failures = %0d", failures);
            $finish;
        end

    // stimulus
    task automatic wait_captures(int count);
        int target = captures_since_reset + count;
        while (captures_since_reset < target)
            @(negedge clk);
    endtask

    task automatic reset_for(int clocks);
        rst_n = 1'b0;
        repeat (clocks) @(negedge clk);
        rst_n = 1'b1;
    endtask

    // change N or TEST on the falling edge inside a window, between its opening and its captured edge
    task automatic inside_window(bit set_test, bit test_value, bit set_n, logic [9:0] n_value);
        @(posedge win);
        @(negedge clk);
        if (set_test) test = test_value;
        if (set_n) n = n_value;
    endtask

    task automatic run_with(logic [9:0] n_value);
        @(negedge clk);
        n = n_value;
        wait_captures(3);
        inside_window(1, 1, 0, '0);
        wait_captures(6);
        inside_window(1, 0, 0, '0);
        wait_captures(2);
    endtask

    logic [9:0] corner_n[7] = '{10'd0, 10'd3, 10'd4, 10'd5, 10'd511, 10'd512, 10'd1023};
    logic [9:0] random_n;
    int         seed_state = Seed;

    initial begin
        void'($urandom(seed_state));

        // reset with the clock running, warm-up and a first N
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        wait_captures(WarmCaptures + 4);

        foreach (corner_n[i])
            run_with(corner_n[i]);

        // N moved inside a window, then random N and TEST
        inside_window(0, 0, 1, 10'd9);
        wait_captures(3);
        inside_window(1, 1, 1, 10'd4);
        wait_captures(9);
        for (int i = 0; i < 12; i++) begin
            random_n = i % 4 == 3 ? 10'($urandom_range(1023)) : 10'($urandom_range(60, 4));
            inside_window(1, 1'($urandom_range(1)), 1, random_n);
            wait_captures($urandom_range(6, 2));
        end

        // reset inside a track, inside a hold with READY high, and during the test sequence
        @(negedge clk);
        test = 1'b0;
        n = 10'd4;
        wait_captures(3);
        @(posedge win);
        @(negedge clk);
        #3ns;
        reset_for(3);
        wait_captures(WarmCaptures + 4);

        @(posedge ready);
        #3ns;
        reset_for(2);
        wait_captures(WarmCaptures + 3);

        @(negedge clk);
        n = 10'd5;
        test = 1'b1;
        wait_captures(6);
        @(posedge ready);
        #3ns;
        reset_for(4);
        wait_captures(WarmCaptures + 6);
        @(negedge clk);
        test = 1'b0;
        wait_captures(4);

        // enough of each kind was checked
        if (counted_captures < 100) fail($sformatf("only %0d counted captures checked", counted_captures));
        if (warm_captures < 4 * WarmCaptures) fail($sformatf("only %0d warm-up captures checked", warm_captures));
        if (ready_pulses < counted_captures - 10) fail($sformatf("only %0d READY pulses", ready_pulses));
        if (hold_checks < 1000) fail($sformatf("only %0d held-output checks", hold_checks));
        if (test_sequences < 8) fail($sformatf("only %0d test sequences", test_sequences));
        if (reset_samples != 1) fail($sformatf("%0d samples from reset inside a track, expected 1", reset_samples));
        if (clamped_captures < 10) fail($sformatf("only %0d captures with N clamped", clamped_captures));

        $display("checked %0d counted and %0d warm-up captures, %0d READY pulses, %0d held-output reads, %0d test sequences",
                 counted_captures, warm_captures, ready_pulses, hold_checks, test_sequences);
        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
