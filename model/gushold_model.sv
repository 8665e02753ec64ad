// Real-number model of the gushold sample-and-hold, for simulation only.
// Track is WIN and not CLK, as in phase_gen. The input is taken at the sampling instant, the
// aperture delay after track ends, passed through the bootswitch's tracking error and the
// hold loop's static transfer, and held with its noise and the settled fraction that the
// output reaches at the reading instant. The held value then droops until the next track.
//
// The input is read once, at the sampling instant. A testbench with a fast input must put
// the input's value at that instant on vin before it (we update vin 1 ps early with the
// value at the instant), because vin carries no waveform between its updates. DC and slow
// inputs need nothing. sampled_at is in this module's time unit (1 ps), as $realtime gives it.

`timescale 1ps / 1fs

// A behavioural model: events with blocking writes and run-time delays are meant
/* verilator lint_off BLKSEQ */
/* verilator lint_off ZERODLY */

module gushold_model #(
    parameter real VREF = 0.8,          // VREFP - VREFN of the benches, V
    parameter real DROOP_STEP_NS = 1.0  // vout is renewed this often in hold
) (
    input  logic        clk,        // CLK, the rising edge ends track
    input  logic        win,        // WIN: track is win && !clk, as in phase_gen
    input  logic [1:0]  mode,       // 00 input, 01 +VREF, 10 -VREF, 11 shorted input
    input  real         vin,        // differential input in V
    output real         vout,       // differential output in V
    output int unsigned samples,    // sampling instants so far
    output realtime     sampled_at  // time of the last sampling instant
);

    // Circuit figures, each a plusarg of the same name from the block runs at the corner, so
    // one build serves every corner. A missing one stops the model.
    real aperture_ns;           // sampling instant after track ends (CLK rising)
    real track_gain;            // bootswitch tracking gain at the input frequency
    real track_cubic;           // bootswitch tracking error per V^3, differential
    real ota_inverse [1:5];     // OTA input per V^k of output (+ota_inverse_1 to 5), 1/A0 first
    real beta;                  // feedback factor Cs/(Cs + Cp) in hold
    real settled_fraction;      // held value 50 ns after CLK rising over its final value
    real droop_v_per_s;         // differential drift in hold from the summing-node leakage
    real noise_uv;              // held noise, rms, one Gaussian draw a sample
    int  seed;                  // seed of the noise draws
    bit  noise_off;             // +noise_off leaves the noise out
    longint unsigned noise_state;

    function automatic real required_real(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "gushold_model: plusarg +%s is missing", name);
        return value;
    endfunction

    initial begin
        aperture_ns = required_real("aperture_ns");
        track_gain = required_real("track_gain");
        track_cubic = required_real("track_cubic");
        ota_inverse[1] = required_real("ota_inverse_1");
        ota_inverse[2] = required_real("ota_inverse_2");
        ota_inverse[3] = required_real("ota_inverse_3");
        ota_inverse[4] = required_real("ota_inverse_4");
        ota_inverse[5] = required_real("ota_inverse_5");
        beta = required_real("beta");
        settled_fraction = required_real("settled_fraction");
        droop_v_per_s = required_real("droop_v_per_s");
        noise_uv = required_real("noise_uv");
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "gushold_model: plusarg +seed is missing");
        noise_off = $test$plusargs("noise_off");
        noise_state = 64'h9E3779B97F4A7C15 ^ longint'(seed);

        // The sampling instant is scheduled from the end of track, so it can't precede it
        if (aperture_ns < 0.0)
            $fatal(1, "gushold_model: aperture %f ns is before CLK rising", aperture_ns);
        if (beta <= 0.0 || beta > 1.0)
            $fatal(1, "gushold_model: feedback factor %f is outside 0 to 1", beta);
    end

    // Noise draws: a 64-bit xorshift generator and the Box-Muller transform

    function automatic real uniform_draw();
        noise_state = noise_state ^ (noise_state << 13);
        noise_state = noise_state ^ (noise_state >> 7);
        noise_state = noise_state ^ (noise_state << 17);
        return (real'(noise_state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian_draw();
        real u1 = uniform_draw();
        real u2 = uniform_draw();
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979323846 * u2);
    endfunction

    // Bootswitch tracking, differential, so only odd orders remain
    function automatic real tracked(input real v);
        return track_gain * v + track_cubic * v ** 3;
    endfunction

    // OTA input that holds the output at y
    function automatic real ota_input(input real y);
        real sum = 0.0;
        for (int k = 5; k >= 1; k--)
            sum = (sum + ota_inverse[k]) * y;
        return sum;
    endfunction

    // Charge on Cs at the sampling instant holds y + ota_input(y)/beta = v in hold.
    // ota_input/beta is below 1e-3 of y, so the fixed point converges at once.
    function automatic real hold_loop(input real v);
        real y = v;
        for (int k = 0; k < 8; k++)
            y = v - ota_input(y) / beta;
        return y;
    endfunction

    function automatic real mode_source(input logic [1:0] select, input real input_value);
        case (select)
            2'b00: return tracked(input_value);
            2'b01: return VREF;
            2'b10: return -VREF;
            default: return 0.0;
        endcase
    endfunction

    // Track and hold
    logic track;
    assign track = win && !clk;

    int unsigned hold_count;
    real held;

    initial begin
        hold_count = 0;
        vout = 0.0;
        samples = 0;
        sampled_at = 0.0;
    end

    always @(posedge track) begin
        hold_count++;
        vout = 0.0;
    end

    // One hold at a time: the loop below ends within a step of the next track, long before
    // that track ends, so static variables serve.
    int unsigned this_hold;
    realtime instant;
    real value;

    always @(negedge track) begin
        this_hold = hold_count;
        #(aperture_ns * 1ns);
        instant = $realtime;
        value = mode_source(mode, vin);
        held = settled_fraction * hold_loop(value);
        if (!noise_off)
            held += noise_uv * 1e-6 * gaussian_draw();
        samples++;
        sampled_at = instant;

        // Hold until the next track starts
        while (hold_count == this_hold && !track) begin
            vout = held + droop_v_per_s * ($realtime - instant) * 1e-12;
            #(DROOP_STEP_NS * 1ns);
        end
    end

endmodule

/* verilator lint_on ZERODLY */
/* verilator lint_on BLKSEQ */
