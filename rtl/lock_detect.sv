// ----------------------------------------------------------------------------
// lock_detect.sv  Lock, slip count and reference watchdog
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module lock_detect #(
    parameter int LOCK_WINDOW    = 128,
    parameter int WATCHDOG_EDGES = 64
) (
    input  logic              ref_clock,
    input  logic              reset_n,
    input  logic              feedback,
    input  logic              up,
    input  logic              down,
    input  logic              below,
    input  logic              above,
    input  logic [8:0]        feedback_count,
    input  logic              release_loop,
    input  logic              loop_running,
    input  logic              restart,
    output logic              quiet,
    output logic              window_below,
    output logic              window_above,
    output logic signed [8:0] slips,
    output logic              reference_lost
);

    // ------------------------------------------------------------------------
    // Pump and window sampling
    // ------------------------------------------------------------------------

    logic up_sample, down_sample;
    logic [1:0] below_sync, above_sync;

    always_ff @(negedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            up_sample   <= 1'b0;
            down_sample <= 1'b0;
        end else begin
            up_sample   <= up;
            down_sample <= down;
        end
    end

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            below_sync <= '0;
            above_sync <= '0;
        end else begin
            below_sync <= {below_sync[0], below};
            above_sync <= {above_sync[0], above};
        end
    end

    assign window_below = below_sync[1];
    assign window_above = above_sync[1];

    // ------------------------------------------------------------------------
    // Slip count
    // ------------------------------------------------------------------------

    // Reference edges minus feedback edges since the last release. The offset
    // is taken two cycles after release, once the synchronised count holds
    // the edges from before it. The count reads zero while the loop is held,
    // so a retry never starts with the slips of the attempt before it.
    logic [8:0] reference_count;
    logic [8:0] offset;
    logic [1:0] release_delay;
    logic       tracking;
    logic [8:0] difference;

    assign difference = reference_count - feedback_count;

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            reference_count <= '0;
            offset          <= '0;
            release_delay   <= '0;
            tracking        <= 1'b0;
        end else begin
            reference_count <= reference_count + 9'd1;
            release_delay   <= {release_delay[0], release_loop};
            if (!loop_running || release_loop)
                tracking <= 1'b0;
            else if (release_delay[1]) begin
                offset   <= difference;
                tracking <= 1'b1;
            end
        end
    end

    assign slips = tracking ? signed'(difference - offset) : 9'sd0;

    // ------------------------------------------------------------------------
    // Quiet run
    // ------------------------------------------------------------------------

    logic [7:0]        run;
    logic signed [8:0] slips_last;
    logic              disturbed;

    assign disturbed = up_sample | down_sample | below_sync[1] | above_sync[1]
                     | (slips != slips_last) | release_loop | (|release_delay);

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            run        <= '0;
            slips_last <= '0;
        end else begin
            slips_last <= slips;
            if (disturbed)
                run <= '0;
            else if (run != 8'(LOCK_WINDOW))
                run <= run + 8'd1;
        end
    end

    assign quiet = (run == 8'(LOCK_WINDOW));

    // ------------------------------------------------------------------------
    // Reference watchdog
    // ------------------------------------------------------------------------

    // Runs on feedback, which keeps toggling when the reference stops because
    // the pump then drives the oscillator to the low end of its band. The flag
    // holds until the next restart reaches this domain.
    logic       reference_toggle;
    logic [2:0] toggle_sync;
    logic [1:0] restart_sync;
    logic       restart_toggle, restart_seen;
    logic [6:0] quiet_edges;

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            reference_toggle <= 1'b0;
            restart_toggle   <= 1'b0;
        end else begin
            reference_toggle <= ~reference_toggle;
            if (restart)
                restart_toggle <= ~restart_toggle;
        end
    end

    always_ff @(posedge feedback or negedge reset_n) begin
        if (!reset_n) begin
            toggle_sync    <= '0;
            restart_sync   <= '0;
            restart_seen   <= 1'b0;
            quiet_edges    <= '0;
            reference_lost <= 1'b0;
        end else begin
            toggle_sync  <= {toggle_sync[1:0], reference_toggle};
            restart_sync <= {restart_sync[0], restart_toggle};
            restart_seen <= restart_sync[1];
            if (toggle_sync[2] != toggle_sync[1])
                quiet_edges <= '0;
            else if (quiet_edges != 7'(WATCHDOG_EDGES))
                quiet_edges <= quiet_edges + 7'd1;
            if (restart_seen != restart_sync[1])
                reference_lost <= 1'b0;
            else if (quiet_edges == 7'(WATCHDOG_EDGES))
                reference_lost <= 1'b1;
        end
    end

endmodule
