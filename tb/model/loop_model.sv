// ----------------------------------------------------------------------------
// loop_model.sv  Oscillator, divider, detector and pump around the logic
// ----------------------------------------------------------------------------

`timescale 1ps / 1fs

module loop_model (
    input  logic        reference,
    input  logic        enable,
    input  logic [11:0] band,
    input  logic [3:0]  trim,
    input  logic [1:0]  preset,
    input  logic [4:0]  modulus,
    output logic        feedback,
    output logic [3:0]  state,
    output logic        up,
    output logic        down,
    output logic        below,
    output logic        above
);

    logic oscillator_clock;
    real  vctrl, vtune, frequency, cycles, cycle_time;

    oscillator_model oscillator (
        .enable     (enable),
        .band       (band),
        .vtune      (vtune),
        .clock      (oscillator_clock),
        .frequency  (frequency),
        .cycles     (cycles),
        .cycle_time (cycle_time)
    );

    divider_model divider (
        .clock    (oscillator_clock),
        .modulus  (modulus),
        .feedback (feedback),
        .state    (state)
    );

    pfd_model detector (
        .reference (reference),
        .feedback  (feedback),
        .up        (up),
        .down      (down)
    );

    pump_filter_model pump (
        .up     (up),
        .down   (down),
        .trim   (trim),
        .preset (preset),
        .vctrl  (vctrl),
        .vtune  (vtune),
        .below  (below),
        .above  (above)
    );

    // Oscillator cycles up to a time in seconds
    function automatic real phase_at(input real now);
        return cycles + (now - cycle_time) * frequency;
    endfunction

endmodule
