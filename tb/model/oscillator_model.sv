// ----------------------------------------------------------------------------
// oscillator_model.sv  Real-number oscillator from fitted tuning tables
// ----------------------------------------------------------------------------

`timescale 1ps / 1fs

module oscillator_model (
    input  logic        enable,
    input  logic [11:0] band,
    input  real         vtune,
    output logic        clock,
    output real         frequency,
    output real         cycles,
    output real         cycle_time
);

    localparam int    CODES   = 13;
    localparam int    POINTS  = 13;
    localparam real   V_FIRST = 0.30;
    localparam real   V_STEP  = 0.05;

    real cold [CODES * POINTS];
    real hot  [CODES * POINTS];
    real pushing, supply_offset;
    real weight_start, weight_end, ramp_start, ramp_end;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    initial begin
        string path, line, key;
        int    fd, code, found, n;
        real   v [13];
        int    cold_rows, hot_rows, other_keys;

        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "oscillator_model: no +parameters=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "oscillator_model: cannot open %s", path);
        cold_rows  = 0;
        hot_rows   = 0;
        other_keys = 0;
        while ($fgets(line, fd)) begin
            n = $sscanf(line, "%s", key);
            if (n != 1)
                continue;
            if (key == "cold_tuning" || key == "hot_tuning") begin
                n = $sscanf(line, "%s %d %g %g %g %g %g %g %g %g %g %g %g %g %g", key, code,
                            v[0], v[1], v[2], v[3], v[4], v[5], v[6], v[7], v[8], v[9],
                            v[10], v[11], v[12]);
                if (n != 15 || code < 0 || code >= CODES)
                    $fatal(1, "oscillator_model: bad line: %s", line);
                for (int i = 0; i < POINTS; i++)
                    if (key == "cold_tuning")
                        cold[code * POINTS + i] = v[i];
                    else
                        hot[code * POINTS + i] = v[i];
                if (key == "cold_tuning")
                    cold_rows++;
                else
                    hot_rows++;
            end else if (key == "pushing") begin
                if ($sscanf(line, "%s %g %g", key, pushing, supply_offset) != 3)
                    $fatal(1, "oscillator_model: bad line: %s", line);
                other_keys++;
            end else if (key == "temperature") begin
                if ($sscanf(line, "%s %g %g %g %g", key, weight_start, weight_end,
                            ramp_start, ramp_end) != 5)
                    $fatal(1, "oscillator_model: bad line: %s", line);
                other_keys++;
            end
        end
        $fclose(fd);
        if (cold_rows != CODES || hot_rows != CODES || other_keys != 2)
            $fatal(1, "oscillator_model: %0d cold rows, %0d hot rows, %0d of 2 keys",
                   cold_rows, hot_rows, other_keys);
    end

    // ------------------------------------------------------------------------
    // Frequency
    // ------------------------------------------------------------------------

    function automatic int code_of(input logic [11:0] taps);
        int count = 0;
        for (int i = 0; i < 12; i++)
            count += taps[i];
        return count;
    endfunction

    function automatic real tuned(input int code, input real voltage, input real now);
        real position, fraction, weight, low, high;
        int  index;
        position = (voltage - V_FIRST) / V_STEP;
        if (position < 0.0)
            position = 0.0;
        if (position > POINTS - 1)
            position = POINTS - 1;
        index = $rtoi(position);
        if (index > POINTS - 2)
            index = POINTS - 2;
        fraction = position - index;
        if (now <= ramp_start)
            weight = weight_start;
        else if (now >= ramp_end)
            weight = weight_end;
        else
            weight = weight_start + (weight_end - weight_start) * (now - ramp_start) / (ramp_end - ramp_start);
        low  = (1.0 - weight) * cold[code * POINTS + index] + weight * hot[code * POINTS + index];
        high = (1.0 - weight) * cold[code * POINTS + index + 1] + weight * hot[code * POINTS + index + 1];
        return low + fraction * (high - low) + pushing * supply_offset;
    endfunction

    // ------------------------------------------------------------------------
    // Edges
    // ------------------------------------------------------------------------

    // The frequency is taken afresh every eight half periods (1.3 ns), well
    // inside the 34 ns of the filter's last pole, because the table lookup
    // dominates the run time. cycles counts periods and cycle_time is when it
    // last changed, so the phase at any time t is
    // cycles + (t - cycle_time) * frequency.
    localparam int REFRESH = 8;

    initial begin
        int  half;
        real half_period;
        clock      = 1'b0;
        frequency  = 0.0;
        cycles     = 0.0;
        cycle_time = 0.0;
        half       = 0;
        forever begin
            if (!enable) begin
                frequency = 0.0;
                clock     = 1'b0;
                half      = 0;
                @(posedge enable);
                cycle_time = $realtime * 1e-12;
            end
            if (half == 0) begin
                frequency   = tuned(code_of(band), vtune, $realtime * 1e-12);
                half_period = 0.5e12 / frequency;
            end
            half = (half + 1) % REFRESH;
            #(half_period);
            clock      = ~clock;
            cycles     = cycles + 0.5;
            cycle_time = $realtime * 1e-12;
        end
    end

endmodule
