// ----------------------------------------------------------------------------
// snapshot_tb.sv  Count windows at random phase against the truth
// ----------------------------------------------------------------------------

`timescale 1ps / 1fs

module snapshot_tb;

    localparam real PERIOD = 8000.0;
    localparam int  WINDOW = 128;

    logic        ref_clock = 1'b0;
    logic        reset_n;
    logic        arm = 1'b0;
    logic        oscillator = 1'b0;
    logic        feedback;
    logic [3:0]  state;
    logic [12:0] position;
    logic [8:0]  feedback_count;

    frequency_counter counter (
        .ref_clock      (ref_clock),
        .reset_n        (reset_n),
        .feedback       (feedback),
        .state          (state),
        .arm            (arm),
        .position       (position),
        .feedback_count (feedback_count)
    );

    divider_model divider (
        .clock    (oscillator),
        .modulus  (5'd16),
        .feedback (feedback),
        .state    (state)
    );

    always #(PERIOD / 2.0) ref_clock = ~ref_clock;

    // ------------------------------------------------------------------------
    // Oscillator
    // ------------------------------------------------------------------------

    // A hold of a random fraction of a period between windows moves the
    // oscillator's phase against the reference.
    real frequency = 2.96e9;
    real hold      = 0.0;

    initial begin
        #(333.0);
        forever begin
            #(0.5e12 / frequency);
            oscillator = ~oscillator;
            if (hold > 0.0) begin
                #(hold);
                hold = 0.0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Windows
    // ------------------------------------------------------------------------

    initial begin
        int          windows, seed, failures, worst_window;
        logic [12:0] start;
        int          count;
        real         truth, error, worst;

        if (!$value$plusargs("windows=%d", windows))
            windows = 1000;
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        failures     = 0;
        worst        = 0.0;
        worst_window = -1;

        #(10.0);
        reset_n = 1'b0;
        #(20000.0);
        reset_n = 1'b1;

        for (int window = 0; window < windows; window++) begin
            frequency = 2.78e9 + 0.48e9 * ($urandom(seed) % 1000000) / 1.0e6;
            seed      = seed + 1;
            hold      = (0.5e12 / frequency) * ($urandom(seed) % 1000) / 1000.0;
            seed      = seed + 1;
            repeat (8) @(posedge ref_clock);
            arm <= 1'b1;
            @(posedge ref_clock);
            arm <= 1'b0;
            repeat (4) @(posedge ref_clock);
            start = position;
            repeat (WINDOW - 5) @(posedge ref_clock);
            arm <= 1'b1;
            @(posedge ref_clock);
            arm <= 1'b0;
            repeat (4) @(posedge ref_clock);
            count = int'(13'(position - start));
            truth = frequency * WINDOW * PERIOD * 1e-12;
            error = count - truth;
            if (error < 0.0)
                error = -error;
            if (error > worst) begin
                worst        = error;
                worst_window = window;
            end
            if (!(error < 1.0)) begin
                failures++;
                if (failures <= 10)
                    $display("window %0d: %.6f GHz counted %0d, truth %.3f",
                             window, frequency * 1e-9, count, truth);
            end
        end

        $display("snapshot_windows = %0d", windows);
        $display("snapshot_worst_error = %.4f", worst);
        $display("snapshot_failures = %0d", failures);
        $finish;
    end

endmodule
