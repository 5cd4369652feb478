// ----------------------------------------------------------------------------
// frequency_counter.sv  Oscillator cycle position from divider and snapshot
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module frequency_counter (
    input  logic        ref_clock,
    input  logic        reset_n,
    input  logic        feedback,
    input  logic [3:0]  state,
    input  logic        arm,
    output logic [12:0] position,
    output logic [8:0]  feedback_count
);

    function automatic logic [8:0] gray_to_binary(input logic [8:0] gray);
        logic [8:0] binary;
        binary[8] = gray[8];
        for (int i = 7; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    // ------------------------------------------------------------------------
    // Feedback Gray counter
    // ------------------------------------------------------------------------

    logic [8:0] gray;
    logic [8:0] gray_next_binary;

    assign gray_next_binary = gray_to_binary(gray) + 9'd1;

    (* keep *)
    always_ff @(posedge feedback or negedge reset_n) begin
        if (!reset_n)
            gray <= '0;
        else
            gray <= gray_next_binary ^ (gray_next_binary >> 1);
    end

    // A copy of the count drives only the snapshot samples, which must take it
    // within 0.5 ns of the feedback edge at the slow corner. keep on both
    // registers stops synthesis from merging them.
    logic [8:0] gray_copy;

    (* keep *)
    always_ff @(posedge feedback or negedge reset_n) begin
        if (!reset_n)
            gray_copy <= '0;
        else
            gray_copy <= gray_next_binary ^ (gray_next_binary >> 1);
    end

    // Sampled on the falling reference edge, half a period from the feedback
    // edges that the loop aligns to the rising edge.
    logic [8:0] gray_meta, gray_sync;

    always_ff @(negedge ref_clock or negedge reset_n) begin
        if (!reset_n)
            gray_meta <= '0;
        else
            gray_meta <= gray;
    end

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n)
            gray_sync <= '0;
        else
            gray_sync <= gray_meta;
    end

    assign feedback_count = gray_to_binary(gray_sync);

    // ------------------------------------------------------------------------
    // Window edge request
    // ------------------------------------------------------------------------

    // Held low for one reference cycle after each arm. Its release starts the
    // snapshot, so every window edge lies one cycle after its arm.
    logic arm_reset_n;

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n)
            arm_reset_n <= 1'b0;
        else
            arm_reset_n <= ~arm;
    end

    // ------------------------------------------------------------------------
    // Samples on both edges of the first cell
    // ------------------------------------------------------------------------

    // At 1.63 GHz a kit flip-flop at the slow corner leaves no room for a
    // gate between two registers, so every register clocked by state[0]
    // takes a port, a register or a constant straight to its D input. The
    // falling sample of bit 1 is the one exception: it passes an AND with
    // reset_n, which delays it by one gate. Bit 1 toggles 190 ps after a
    // falling transition at slow, and the falling samples' clock arrives
    // about 0.39 ns after the port through the tree and its inverter, so
    // without that gate the sample can take the new value.
    logic [11:0] rise_sample, fall_sample;
    logic        bit1_delayed;

    assign bit1_delayed = state[1] & reset_n;

    always_ff @(posedge state[0] or negedge reset_n) begin
        if (!reset_n)
            rise_sample <= '0;
        else
            rise_sample <= {gray_copy, state[3:1]};
    end

    always_ff @(negedge state[0] or negedge reset_n) begin
        if (!reset_n)
            fall_sample <= '0;
        else
            fall_sample <= {gray_copy, state[3:2], bit1_delayed};
    end

    // ------------------------------------------------------------------------
    // Capture edges
    // ------------------------------------------------------------------------

    // Each edge domain shifts a one in from the release of arm_reset_n, which
    // clears only the first register, and the zeros it shifts in clear the
    // rest within four transitions. The first two registers synchronise the
    // release. The first and second edges clock the capture registers below
    // and drive nothing else, so the second edges take their input from a
    // third arm register. Each edge is kept in two copies of six loads, and
    // keep stops synthesis from merging them.
    logic [2:0] rise_arm, fall_arm;
    logic [1:0] rise_first_edge, rise_second_edge;
    logic [1:0] fall_first_edge, fall_second_edge;

    always_ff @(posedge state[0] or negedge arm_reset_n) begin
        if (!arm_reset_n)
            rise_arm[0] <= 1'b0;
        else
            rise_arm[0] <= 1'b1;
    end

    always_ff @(negedge state[0] or negedge arm_reset_n) begin
        if (!arm_reset_n)
            fall_arm[0] <= 1'b0;
        else
            fall_arm[0] <= 1'b1;
    end

    always_ff @(posedge state[0] or negedge reset_n) begin
        if (!reset_n)
            rise_arm[1] <= 1'b0;
        else
            rise_arm[1] <= rise_arm[0];
    end

    (* keep *)
    always_ff @(posedge state[0] or negedge reset_n) begin
        if (!reset_n)
            rise_arm[2] <= 1'b0;
        else
            rise_arm[2] <= rise_arm[1];
    end

    always_ff @(negedge state[0] or negedge reset_n) begin
        if (!reset_n)
            fall_arm[1] <= 1'b0;
        else
            fall_arm[1] <= fall_arm[0];
    end

    (* keep *)
    always_ff @(negedge state[0] or negedge reset_n) begin
        if (!reset_n)
            fall_arm[2] <= 1'b0;
        else
            fall_arm[2] <= fall_arm[1];
    end

    for (genvar copy = 0; copy < 2; copy++) begin : edges
        (* keep *)
        always_ff @(posedge state[0] or negedge reset_n) begin
            if (!reset_n)
                rise_first_edge[copy] <= 1'b0;
            else
                rise_first_edge[copy] <= rise_arm[1];
        end

        (* keep *)
        always_ff @(posedge state[0] or negedge reset_n) begin
            if (!reset_n)
                rise_second_edge[copy] <= 1'b0;
            else
                rise_second_edge[copy] <= rise_arm[2];
        end

        (* keep *)
        always_ff @(negedge state[0] or negedge reset_n) begin
            if (!reset_n)
                fall_first_edge[copy] <= 1'b0;
            else
                fall_first_edge[copy] <= fall_arm[1];
        end

        (* keep *)
        always_ff @(negedge state[0] or negedge reset_n) begin
            if (!reset_n)
                fall_second_edge[copy] <= 1'b0;
            else
                fall_second_edge[copy] <= fall_arm[2];
        end
    end

    // ------------------------------------------------------------------------
    // Capture
    // ------------------------------------------------------------------------

    // A capture edge of the rise chain takes the falling sample of the
    // transition just before it, which has been stable for half a period,
    // and the fall chain takes the rising one. The two chains' samples are
    // then four consecutive transitions.
    logic [11:0] rise_held [2];
    logic [11:0] fall_held [2];

    for (genvar copy = 0; copy < 2; copy++) begin : capture
        localparam int LOW  = 6 * copy;
        localparam int HIGH = 6 * copy + 5;

        always_ff @(posedge rise_first_edge[copy] or negedge reset_n) begin
            if (!reset_n)
                rise_held[0][HIGH:LOW] <= '0;
            else
                rise_held[0][HIGH:LOW] <= fall_sample[HIGH:LOW];
        end

        always_ff @(posedge rise_second_edge[copy] or negedge reset_n) begin
            if (!reset_n)
                rise_held[1][HIGH:LOW] <= '0;
            else
                rise_held[1][HIGH:LOW] <= fall_sample[HIGH:LOW];
        end

        always_ff @(posedge fall_first_edge[copy] or negedge reset_n) begin
            if (!reset_n)
                fall_held[0][HIGH:LOW] <= '0;
            else
                fall_held[0][HIGH:LOW] <= rise_sample[HIGH:LOW];
        end

        always_ff @(posedge fall_second_edge[copy] or negedge reset_n) begin
            if (!reset_n)
                fall_held[1][HIGH:LOW] <= '0;
            else
                fall_held[1][HIGH:LOW] <= rise_sample[HIGH:LOW];
        end
    end

    // ------------------------------------------------------------------------
    // Position
    // ------------------------------------------------------------------------

    // The four held transitions are consecutive, and the first of them marks
    // the window edge. The rise chain's come first when its falling samples
    // show state[1] different from the fall chain's rising samples: bit 1
    // toggles at a falling transition, and a rising one never changes it.
    logic       fall_first;
    logic [2:0] bits [3];
    logic [8:0] gray_marked, gray_late;

    assign fall_first  = (rise_held[0][0] != fall_held[0][0]);
    assign bits[0]     = fall_first ? rise_held[0][2:0]  : fall_held[0][2:0];
    assign bits[1]     = fall_first ? fall_held[0][2:0]  : rise_held[0][2:0];
    assign bits[2]     = fall_first ? rise_held[1][2:0]  : fall_held[1][2:0];
    assign gray_marked = fall_first ? rise_held[0][11:3] : fall_held[0][11:3];
    assign gray_late   = fall_first ? fall_held[1][11:3] : rise_held[1][11:3];

    // Cell value v after the edge before the marking one, bit by bit. A
    // transition shows bit b of an edge up to b edges back (one cell delay
    // under one oscillator period) and the Gray count up to four edges back,
    // so a bit is taken from a later transition when a carry into it lies
    // within that reach.
    logic [3:0] value;
    logic [8:0] rises;

    assign value[0] = fall_first;
    assign value[1] = bits[0][0];
    assign value[2] = (value[1:0] == 2'd0) ? bits[1][1] : bits[0][1];
    assign value[3] = (value[2:0] <= 3'd1) ? bits[2][2] : bits[0][2];

    // Feedback rises as v steps from 7 to 8
    assign rises    = gray_to_binary((value >= 4'd8 && value <= 4'd10) ? gray_late : gray_marked);
    assign position = {rises, ~value[3], value[2:0]};

endmodule
