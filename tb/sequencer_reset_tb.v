// Reset test of the sequencer's gate-level netlist on the kit's stdcell models
`timescale 1ns / 10ps

module sequencer_reset_tb;

    localparam Period = 20;
    localparam CheckedCycles = 3000;
    localparam MinWindows = 50;

    reg        clk = 1'b0;
    reg        rst_n = 1'b1;
    reg        test = 1'b0;
    reg  [9:0] n = 10'd5;

    wire       win;
    wire [1:0] mode;
    wire       capture;
    wire       ready;
    wire       n_clamped;

    sequencer dut (
        .CLK(clk), .RST_N(rst_n), .TEST(test), .N(n),
        .WIN(win), .MODE(mode), .CAPTURE(capture), .READY(ready), .N_CLAMPED(n_clamped)
    );

    always #(Period / 2) clk = !clk;

    integer checking = 0;
    integer samples = 0;
    integer unknowns = 0;
    integer windows = 0;
    integer bit_index;
    reg [5:0] outputs;

    // every output bit one nanosecond after each CLK edge
    always @(clk) if (checking) begin
        #1;
        outputs = {win, mode, capture, ready, n_clamped};
        for (bit_index = 0; bit_index < 6; bit_index = bit_index + 1) begin
            samples = samples + 1;
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknowns = unknowns + 1;
                if (unknowns <= 20)
                    $display("unknown output bit %0d of WIN, MODE[1:0], CAPTURE, READY, N_CLAMPED (%b) at %0.2f ns",
                             5 - bit_index, outputs, $realtime);
            end
        end
    end

    always @(posedge win) if (checking) windows = windows + 1;

    initial begin
        // registers start unknown and the clock runs before reset
        repeat (3) @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        checking = 1;

        // warm-up, the programmed N and the test sequence, with a second reset on the way
        repeat (CheckedCycles / 3) @(negedge clk);
        test = 1'b1;
        n = 10'd1000;
        repeat (CheckedCycles / 3) @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        n = 10'd2;
        repeat (CheckedCycles / 3) @(negedge clk);
        #(Period / 4);

        $display("checked %0d output bits over %0d cycles, %0d windows", samples, CheckedCycles, windows);
        $display("reset_unknowns = %0d", unknowns);
        if (windows < MinWindows)
            $display("FAIL: only %0d windows opened, so the netlist did not run", windows);
        $finish;
    end

endmodule
