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
    // edge that ends the window. At that moment state[2:1] still hold the
    // count before this edge, because the ripple of an earlier edge has
    // reached them and that of this edge has not. state[3] and the Gray count
    // may trail by one edge when the window ends just past a multiple of 8,
    // so the domain that sees the request second takes them again one
    // oscillator edge later.
    logic       rise_seen, rise_first;
    logic [2:0] rise_bits;
    logic [8:0] rise_gray;
    logic       fall_seen;
    logic [2:0] fall_bits;
    logic [8:0] fall_gray;

    always_ff @(posedge state[0] or negedge reset_n) begin
        if (!reset_n) begin
            rise_seen  <= 1'b0;
            rise_first <= 1'b0;
            rise_bits  <= '0;
            rise_gray  <= '0;
        end else if (rise_seen != request) begin
            rise_seen  <= request;
            rise_first <= (fall_seen != request);
            rise_bits  <= state[3:1];
            rise_gray  <= gray;
        end
    end

    always_ff @(negedge state[0] or negedge reset_n) begin
        if (!reset_n) begin
            fall_seen  <= 1'b0;
            fall_bits  <= '0;
            fall_gray  <= '0;
        end else if (fall_seen != request) begin
            fall_seen  <= request;
            fall_bits  <= state[3:1];
            fall_gray  <= gray;
        end
    end

    // ------------------------------------------------------------------------
    // Position
    // ------------------------------------------------------------------------

    // Read a few reference cycles after the request, when both domains have
    // long settled. The count before the marking edge is 8 (2 R - s3) + low,
    // with R the feedback rises and s3 the snapshot's top bit.
    logic [2:0] low;
    logic       use_second;
    logic [2:0] taken_bits;
    logic [8:0] taken_gray;
    logic [9:0] eighths;

    assign low        = rise_first ? {rise_bits[1:0], 1'b0} : {fall_bits[1:0], 1'b1};
    assign use_second = (low == 3'd0);
    assign taken_bits = (rise_first ^ use_second) ? rise_bits : fall_bits;
    assign taken_gray = (rise_first ^ use_second) ? rise_gray : fall_gray;
    assign eighths    = {gray_to_binary(taken_gray), 1'b0} - {9'd0, taken_bits[2]};
    assign position   = {eighths, low};

endmodule
