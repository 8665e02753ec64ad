// Sequencer of gushold. It opens the sampling window of sample_hold once every N clocks: WIN rises
// on the CLK rising edge one period before the captured edge and falls on that edge, so sample_hold
// tracks during the low half-period just before it. After reset we run 20 warm-up captures at N = 4
// with CAPTURE and READY held low, so the CMFB can settle, and then the programmed N. In test mode the
// windows sample +VREF, -VREF and the shorted input, N clocks apart, and then +VREF held for 16N clocks.

module sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST,
    input  logic [9:0] N,
    output logic       WIN,
    output logic [1:0] MODE,
    output logic       CAPTURE,
    output logic       READY,
    output logic       N_CLAMPED
);

    localparam int WarmCaptures = 20;
    localparam logic [9:0] NMin = 10'd4;
    localparam logic [9:0] NMax = 10'd512;

    // reset: asserted at once, released on a CLK rising edge
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // window timing
    logic [13:0] count;         // clocks left until the next window opens
    logic [9:0]  n_used;        // clamped N, read when the window opened
    logic        long_hold;     // this capture is held for 16N clocks
    logic [4:0]  warm_count;    // warm-up captures done
    logic [1:0]  test_step;
    logic [1:0]  age;           // clocks since the last capture, saturating at 3
    logic        counted;       // the last capture was marked by CAPTURE
    logic        ready_set;
    logic        track_started;

    logic        open_window;
    logic        warm_done;
    logic [9:0]  n_clamped;
    logic        n_outside;
    logic [13:0] interval;
    logic [1:0]  test_mode;

    assign open_window = !WIN && count == 14'd0;
    assign warm_done   = warm_count == 5'(WarmCaptures);
    assign n_outside   = N < NMin || N > NMax;
    assign n_clamped   = N < NMin ? NMin : N > NMax ? NMax : N;
    assign interval    = long_hold ? {n_used, 4'b0000} : {4'b0000, n_used};

    always_comb
        case (test_step)
            2'd0:    test_mode = 2'b01;
            2'd1:    test_mode = 2'b10;
            2'd2:    test_mode = 2'b11;
            default: test_mode = 2'b01;
        endcase

    // N and TEST are read only on the edge that opens a window. They set that capture's MODE and
    // the spacing to the next capture, so a change in the middle of a window or a hold never cuts
    // one short or changes MODE outside WIN's rising edge.
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            WIN        <= 1'b0;
            MODE       <= 2'b00;
            CAPTURE    <= 1'b0;
            N_CLAMPED  <= 1'b0;
            count      <= '0;
            n_used     <= '0;
            long_hold  <= 1'b0;
            warm_count <= '0;
            test_step  <= '0;
            age        <= '0;
            counted    <= 1'b0;
            ready_set  <= 1'b0;
        end else begin
            if (open_window) begin
                WIN       <= 1'b1;
                CAPTURE   <= warm_done;
                N_CLAMPED <= n_outside;
                n_used    <= warm_done ? n_clamped : NMin;
                if (warm_done && TEST) begin
                    MODE      <= test_mode;
                    long_hold <= test_step == 2'd3;
                    test_step <= test_step + 2'd1;
                end else begin
                    MODE      <= 2'b00;
                    long_hold <= 1'b0;
                    test_step <= 2'd0;
                end
            end else if (WIN) begin
                // captured edge
                WIN     <= 1'b0;
                CAPTURE <= 1'b0;
                count   <= interval - 14'd2;
                counted <= CAPTURE;
                if (!warm_done)
                    warm_count <= warm_count + 5'd1;
            end else begin
                count <= count - 14'd1;
            end

            if (WIN)
                age <= 2'd0;
            else if (age != 2'd3)
                age <= age + 2'd1;

            // held value settled three clocks (60 ns) after the captured edge
            if (WIN)
                ready_set <= 1'b0;
            else if (age == 2'd2)
                ready_set <= counted;
        end

    // READY must fall on the CLK falling edge that starts the next track, half a period after the
    // edge that raised WIN, which no rising-edge register can do. track_started samples WIN on the
    // falling edge, and READY is the AND of two registers that never change on the same edge.
    always_ff @(negedge CLK or negedge reset_n)
        if (!reset_n) track_started <= 1'b0;
        else          track_started <= WIN;

    assign READY = ready_set && !track_started;

endmodule
