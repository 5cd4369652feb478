// ----------------------------------------------------------------------------
// pfd_model.sv  Tri-state phase detector with reset delay
// ----------------------------------------------------------------------------

`timescale 1ps / 1fs

module pfd_model #(
    parameter real RESET_DELAY = 150.0
) (
    input  logic reference,
    input  logic feedback,
    output logic up,
    output logic down
);

    initial begin
        up   = 1'b0;
        down = 1'b0;
    end

    always @(posedge reference)
        up <= 1'b1;

    always @(posedge feedback)
        down <= 1'b1;

    always @(posedge up or posedge down)
        if (up && down) begin
            up   <= #(RESET_DELAY) 1'b0;
            down <= #(RESET_DELAY) 1'b0;
        end

endmodule
