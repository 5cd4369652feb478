// ----------------------------------------------------------------------------
// divider_model.sv  Behavioural 16 to 31 divider with cell outputs
// ----------------------------------------------------------------------------

`timescale 1ps / 1fs

module divider_model (
    input  logic       clock,
    input  logic [4:0] modulus,
    output logic       feedback,
    output logic [3:0] state
);

    real divider_delay, cell_delay;

    initial begin
        string path, line, key;
        int    fd, found;
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "divider_model: no +parameters=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "divider_model: cannot open %s", path);
        found = 0;
        while ($fgets(line, fd)) begin
            if ($sscanf(line, "%s", key) != 1)
                continue;
            if (key == "divider_delay") begin
                if ($sscanf(line, "%s %g", key, divider_delay) != 2)
                    $fatal(1, "divider_model: bad line: %s", line);
                found++;
            end else if (key == "cell_delay") begin
                if ($sscanf(line, "%s %g", key, cell_delay) != 2)
                    $fatal(1, "divider_model: bad line: %s", line);
                found++;
            end
        end
        $fclose(fd);
        if (found != 2)
            $fatal(1, "divider_model: %0d of 2 keys", found);
    end

    // ------------------------------------------------------------------------
    // Count and cell outputs
    // ------------------------------------------------------------------------

    // At modulus 16 the cells form a ripple counter whose value is the count
    // plus 8, so state[3] rises with feedback. Cell b settles (b + 1) cell
    // delays after the oscillator edge. divider_delay runs from the same
    // edge to the feedback edge and includes the four cells.
    int         count  = 0;
    int         length = 16;
    logic [3:0] value;

    initial begin
        feedback = 1'b0;
        state    = 4'd8;
    end

    always @(posedge clock) begin
        if (count + 1 >= length) begin
            count = 0;
            feedback <= #(divider_delay * 1e12) 1'b1;
        end else
            count = count + 1;
        if (count == length / 2)
            feedback <= #(divider_delay * 1e12) 1'b0;
        value = 4'((count + 8) % 16);
        state[0] <= #(1.0 * cell_delay * 1e12) value[0];
        state[1] <= #(2.0 * cell_delay * 1e12) value[1];
        state[2] <= #(3.0 * cell_delay * 1e12) value[2];
        state[3] <= #(4.0 * cell_delay * 1e12) value[3];
    end

    // Retiming flop: the word at this edge sets the interval it starts
    always @(posedge feedback)
        length = modulus;

endmodule
