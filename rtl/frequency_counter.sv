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

    always_ff @(posedge feedback or negedge reset_n) begin
        if (!reset_n)
            gray <= '0;
        else
            gray <= gray_next_binary ^ (gray_next_binary >> 1);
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

    logic request;

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n)
            request <= 1'b0;
        else if (arm)
            request <= ~request;
    end

    // ------------------------------------------------------------------------
    // Snapshot on both edges of the first cell
    // ------------------------------------------------------------------------

    // The first transition of state[0] after a request marks the oscillator
    // edge that ends the window, and each domain takes the cell outputs and
    // the Gray count at its first two transitions after the request. A bit
    // higher in the ripple can still show an edge or two before the one it
    // is read for, so each bit is read from the transition at which no
    // recent edge can have changed it.
    logic       rise_seen, rise_again, rise_first;
    logic [2:0] rise_bits [2];
    logic [8:0] rise_gray [2];
    logic       fall_seen, fall_again;
    logic [2:0] fall_bits [2];
    logic [8:0] fall_gray [2];

    always_ff @(posedge state[0] or negedge reset_n) begin
        if (!reset_n) begin
            rise_seen    <= 1'b0;
            rise_again   <= 1'b0;
            rise_first   <= 1'b0;
            rise_bits[0] <= '0;
            rise_bits[1] <= '0;
            rise_gray[0] <= '0;
            rise_gray[1] <= '0;
        end else if (rise_seen != request) begin
            rise_seen    <= request;
            rise_again   <= 1'b1;
            rise_first   <= (fall_seen != request);
            rise_bits[0] <= state[3:1];
            rise_gray[0] <= gray;
        end else if (rise_again) begin
            rise_again   <= 1'b0;
            rise_bits[1] <= state[3:1];
            rise_gray[1] <= gray;
        end
    end

    always_ff @(negedge state[0] or negedge reset_n) begin
        if (!reset_n) begin
            fall_seen    <= 1'b0;
            fall_again   <= 1'b0;
            fall_bits[0] <= '0;
            fall_bits[1] <= '0;
            fall_gray[0] <= '0;
            fall_gray[1] <= '0;
        end else if (fall_seen != request) begin
            fall_seen    <= request;
            fall_again   <= 1'b1;
            fall_bits[0] <= state[3:1];
            fall_gray[0] <= gray;
        end else if (fall_again) begin
            fall_again   <= 1'b0;
            fall_bits[1] <= state[3:1];
            fall_gray[1] <= gray;
        end
    end

    // ------------------------------------------------------------------------
    // Position
    // ------------------------------------------------------------------------

    // Transitions 0 to 3 after the request, the marking one first
    logic [2:0] bits [3];
    logic [8:0] gray_marked, gray_late;

    assign bits[0]     = rise_first ? rise_bits[0] : fall_bits[0];
    assign bits[1]     = rise_first ? fall_bits[0] : rise_bits[0];
    assign bits[2]     = rise_first ? rise_bits[1] : fall_bits[1];
    assign gray_marked = rise_first ? rise_gray[0] : fall_gray[0];
    assign gray_late   = rise_first ? fall_gray[1] : rise_gray[1];

    // Cell value v after the edge before the marking one, bit by bit. A
    // transition shows bit b of an edge up to b edges back (one cell delay
    // under one oscillator period) and the Gray count up to four edges back,
    // so a bit is taken from a later transition when a carry into it lies
    // within that reach.
    logic [3:0] value;
    logic [8:0] rises;

    assign value[0] = ~rise_first;
    assign value[1] = bits[0][0];
    assign value[2] = (value[1:0] == 2'd0) ? bits[1][1] : bits[0][1];
    assign value[3] = (value[2:0] <= 3'd1) ? bits[2][2] : bits[0][2];

    // Feedback rises as v steps from 7 to 8
    assign rises    = gray_to_binary((value >= 4'd8 && value <= 4'd10) ? gray_late : gray_marked);
    assign position = {rises, ~value[3], value[2:0]};

endmodule
