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

    // ------------------------------------------------------------------------
    // Gain sign
    // ------------------------------------------------------------------------

    // The logic and the detector work in frequency order, the pump, its
    // ladder and the window in voltage order. A falling tuning curve crosses
    // up and down, the low and high presets and the two window flags between
    // them, as the transistor decks do.
    logic crossed = 1'b0;

    initial begin
        string path, line, key;
        int    fd, sign, found;
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "loop_model: no +parameters=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "loop_model: cannot open %s", path);
        found = 0;
        while ($fgets(line, fd)) begin
            if ($sscanf(line, "%s", key) != 1)
                continue;
            if (key == "gain_sign") begin
                if ($sscanf(line, "%s %d", key, sign) != 2 || (sign != 1 && sign != -1))
                    $fatal(1, "loop_model: bad line: %s", line);
                found++;
            end
        end
        $fclose(fd);
        if (found != 1)
            $fatal(1, "loop_model: %0d of 1 gain_sign key", found);
        crossed = (sign < 0);
    end

    logic       detector_up, detector_down, pump_up, pump_down;
    logic       window_below, window_above;
    logic [1:0] pump_preset;

    assign pump_up     = crossed ? detector_down : detector_up;
    assign pump_down   = crossed ? detector_up : detector_down;
    assign pump_preset = !crossed            ? preset
                       : (preset == 2'b01)   ? 2'b11
                       : (preset == 2'b11)   ? 2'b01
                       : preset;
    assign up          = detector_up;
    assign down        = detector_down;
    assign below       = crossed ? window_above : window_below;
    assign above       = crossed ? window_below : window_above;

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
        .up        (detector_up),
        .down      (detector_down)
    );

    pump_filter_model pump (
        .up     (pump_up),
        .down   (pump_down),
        .trim   (trim),
        .preset (pump_preset),
        .vctrl  (vctrl),
        .vtune  (vtune),
        .below  (window_below),
        .above  (window_above)
    );

    // Oscillator cycles up to a time in seconds
    function automatic real phase_at(input real now);
        return cycles + (now - cycle_time) * frequency;
    endfunction

endmodule
