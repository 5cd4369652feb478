// ----------------------------------------------------------------------------
// logic_tb.sv  Self-checking bench of the logic around the loop model
// ----------------------------------------------------------------------------

`timescale 1ps / 1fs

module logic_tb #(
    parameter int START_CYCLES  = 125,
    parameter int PRESET_CYCLES = 250,
    parameter int RETURN_CYCLES = 125,
    parameter int BAND_CYCLES   = 16,
    parameter int LOCK_DEADLINE = 375
);

    localparam real PERIOD    = 8000.0;
    localparam real REFERENCE = 125e6;
    localparam int  HISTORY   = 125;
    localparam real SETTLED   = 20e-6;

    // ------------------------------------------------------------------------
    // Logic and model
    // ------------------------------------------------------------------------

    logic        ref_clock = 1'b0;
    logic        reset_n;
    logic [2:0]  bus_address = '0;
    logic        bus_write = 1'b0;
    logic [23:0] bus_write_data = '0;
    logic [23:0] bus_read_data;
    logic        feedback, up, down, below, above;
    logic [3:0]  state;
    logic [11:0] band;
    logic [3:0]  trim;
    logic [1:0]  preset;
    logic [4:0]  modulus;
    logic        enable, enable_late, lock, loss_of_lock, search_error;
    real         start_delay;

    // A gate-level netlist has no parameters and was synthesized with the
    // RTL defaults, so only those can run against it.
`ifdef NETLIST
    dietapline_logic dut (
`else
    dietapline_logic #(
        .START_CYCLES  (START_CYCLES),
        .PRESET_CYCLES (PRESET_CYCLES),
        .RETURN_CYCLES (RETURN_CYCLES),
        .BAND_CYCLES   (BAND_CYCLES),
        .LOCK_DEADLINE (LOCK_DEADLINE)
    ) dut (
`endif
        .ref_clock      (ref_clock),
        .reset_n        (reset_n),
        .bus_address    (bus_address),
        .bus_write      (bus_write),
        .bus_write_data (bus_write_data),
        .bus_read_data  (bus_read_data),
        .feedback       (feedback),
        .state          (state),
        .up             (up),
        .down           (down),
        .below          (below),
        .above          (above),
        .band           (band),
        .trim           (trim),
        .preset         (preset),
        .modulus        (modulus),
        .enable         (enable),
        .lock           (lock),
        .loss_of_lock   (loss_of_lock),
        .search_error   (search_error)
    );

    // The oscillator starts a random fraction of a nanosecond after enable,
    // which sets the phase of the count windows.
    always @(enable)
        enable_late <= #(start_delay) enable;

    loop_model model (
        .reference (ref_clock),
        .enable    (enable_late),
        .band      (band),
        .trim      (trim),
        .preset    (preset),
        .modulus   (modulus),
        .feedback  (feedback),
        .state     (state),
        .up        (up),
        .down      (down),
        .below     (below),
        .above     (above)
    );

    // ------------------------------------------------------------------------
    // Sequencer probes
    // ------------------------------------------------------------------------

    // The netlist keeps no internal names. Its state comes from the status
    // register, which the bus addresses between transactions, so it shows one
    // reference cycle late. The band is read from the taps, and a retry is a
    // return that follows the lock wait.
`ifdef NETLIST
    `define SEQUENCER_STATE state_seen
    `define SEQUENCER_BAND  $unsigned(4'($countones(band)))
    `define RETRIED         retried_seen

    localparam logic [2:0] STATUS_ADDRESS = 3'd4;

    logic [2:0] address_taken;
    logic [3:0] state_seen   = 4'd0;
    logic       retried_seen = 1'b0;

    always @(posedge ref_clock) begin
        address_taken = bus_address;
        #1;
        if (address_taken == STATUS_ADDRESS) begin
            if (state_seen == 4'd6 && bus_read_data[3:0] == 4'd5)
                retried_seen = 1'b1;
            else if (bus_read_data[3:0] == 4'd1 || bus_read_data[3:0] == 4'd2
                     || bus_read_data[3:0] == 4'd10)
                retried_seen = 1'b0;
            state_seen = bus_read_data[3:0];
        end
    end
`else
    `define SEQUENCER_STATE dut.control.current
    `define SEQUENCER_BAND  dut.control.band
    `define RETRIED         dut.control.retried
`endif

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------

    logic reference_running = 1'b1;

    initial begin
        forever begin
            #(PERIOD / 2.0);
            if (reference_running)
                ref_clock = ~ref_clock;
            else
                ref_clock = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int failures = 0;

    task automatic check(input string name, input bit passed, input string detail);
        if (passed)
            $display("check %s pass", name);
        else begin
            $display("check %s FAIL %s", name, detail);
            failures++;
        end
    endtask

    function automatic real now_us();
        return $realtime * 1e-6;
    endfunction

    // ------------------------------------------------------------------------
    // Register port
    // ------------------------------------------------------------------------

    task automatic write_register(input logic [2:0] address, input logic [23:0] data);
        @(negedge ref_clock);
        bus_address    = address;
        bus_write_data = data;
        bus_write      = 1'b1;
        @(negedge ref_clock);
        bus_write      = 1'b0;
`ifdef NETLIST
        bus_address    = STATUS_ADDRESS;
`endif
    endtask

    task automatic read_register(input logic [2:0] address, output logic [23:0] data);
        @(negedge ref_clock);
        bus_address = address;
        @(negedge ref_clock);
        data = bus_read_data;
`ifdef NETLIST
        bus_address = STATUS_ADDRESS;
`endif
    endtask

    real target;
    real commit_time;
    real frequency_bad = 0.0;

    task automatic commit_channel(input int integer_part, input int fraction);
        write_register(3'd0, 24'(fraction));
        write_register(3'd1, 24'(integer_part));
        target = REFERENCE * (integer_part + fraction / 1048576.0);
        write_register(3'd2, 24'd0);
        commit_time = $realtime * 1e-12;
        frequency_bad = commit_time;
        $display("step commit %.4f", now_us());
        // The sequencer takes the commit on the second rising edge after
        // the write; lock and the flags clear there.
        repeat (2) @(posedge ref_clock);
        #1;
    endtask

    // ------------------------------------------------------------------------
    // Frequency monitor
    // ------------------------------------------------------------------------

    // Every 1 us window of oscillator phase, read at the reference edges,
    // must stay within 20 ppm of the target from the lock time on.
    real phases [HISTORY];
    real times  [HISTORY];
    int  filled = 0;
    int  slot   = 0;
    real window_frequency = 0.0;

    always @(posedge ref_clock) begin
        real now, phase, error;
        now   = $realtime * 1e-12;
        phase = model.phase_at(now);
        if (filled == HISTORY && enable_late) begin
            window_frequency = (phase - phases[slot]) / (now - times[slot]);
            error = window_frequency / target - 1.0;
            if (error > SETTLED || error < -SETTLED)
                frequency_bad = times[slot];
        end else if (now > frequency_bad)
            frequency_bad = now;
        phases[slot] = phase;
        times[slot]  = now;
        slot = (slot + 1) % HISTORY;
        if (filled < HISTORY)
            filled++;
    end

    // ------------------------------------------------------------------------
    // Sequence log
    // ------------------------------------------------------------------------

    string state_names [11] = '{"idle", "start", "preset", "search", "gain", "return",
                                "lock_wait", "locked", "error", "failed", "lost"};
    int    lock_count_in_band [13];

    always @(`SEQUENCER_STATE)
        $display("step %s %.4f", state_names[`SEQUENCER_STATE], now_us());

    real lock_rise = 0.0;

    always @(posedge lock) begin
        lock_count_in_band[`SEQUENCER_BAND]++;
        lock_rise = now_us();
    end

    // Control voltage at which a band meets the target, from the model's
    // own table; -1 when the band cannot reach it inside the search range.
    // The table may rise or fall with the control voltage.
    function automatic real voltage_for(input int code, input real frequency);
        real low, high, middle, at_low, at_high;
        bit  rising;
        low     = 0.30;
        high    = 0.90;
        at_low  = model.oscillator.tuned(code, low, $realtime * 1e-12);
        at_high = model.oscillator.tuned(code, high, $realtime * 1e-12);
        rising  = at_high > at_low;
        if (frequency < (rising ? at_low : at_high) || frequency > (rising ? at_high : at_low))
            return -1.0;
        repeat (40) begin
            middle = 0.5 * (low + high);
            if ((model.oscillator.tuned(code, middle, $realtime * 1e-12) < frequency) == rising)
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // ------------------------------------------------------------------------
    // One acquisition
    // ------------------------------------------------------------------------

    // Waits for lock, a search error or a failed retry, then runs on for
    // `after` us so the frequency window closes behind the lock.
    task automatic acquire(input string name, input real limit_us, input real after_us,
                           output bit locked);
        real start, lock_time, voltage;
        start  = now_us();
        locked = 1'b0;
        while (now_us() - start < limit_us && !lock && !search_error
               && `SEQUENCER_STATE != 4'd9)
            @(posedge ref_clock);
        locked = lock;
        if (locked)
            #(after_us * 1e6);
        lock_time = (frequency_bad - commit_time) * 1e6;
        voltage   = voltage_for(`SEQUENCER_BAND, target);
        $display("result %s_band %0d", name, `SEQUENCER_BAND);
        $display("result %s_trim %0d", name, trim);
`ifndef NETLIST
        $display("result %s_counts %0d %0d %0d", name, dut.control.chosen_low,
                 dut.control.chosen_mid, dut.control.chosen_high);
`endif
        $display("result %s_retried %0d", name, `RETRIED);
        $display("result %s_flag_us %.4f", name, locked ? lock_rise : -1.0);
        $display("result %s_lock_us %.4f", name, locked ? lock_time : -1.0);
        $display("result %s_vctrl %.4f", name, model.vctrl);
        $display("result %s_voltage %.4f", name, voltage);
    endtask

    task automatic expect_lock(input string name, input bit locked);
        real voltage;
        voltage = voltage_for(`SEQUENCER_BAND, target);
        check({name, "_lock"}, locked, $sformatf("no lock, state %0d", `SEQUENCER_STATE));
        check({name, "_no_error"}, !search_error, "search error raised");
        check({name, "_band_holds"}, voltage >= 0.40 && voltage <= 0.75,
              $sformatf("band %0d meets the target at %.3f V", `SEQUENCER_BAND, voltage));
        check({name, "_settled"}, locked && (frequency_bad - commit_time) * 1e6 < 40.0,
              $sformatf("output settled %.2f us after commit",
                        (frequency_bad - commit_time) * 1e6));
    endtask

    // ------------------------------------------------------------------------
    // Reset test
    // ------------------------------------------------------------------------

    int reset_unknowns = 0;

    // Each output is tested on its own: $isunknown of one concatenation of
    // them all reported unknowns in Icarus 13 with every bit known.
    task automatic count_unknowns(input string when);
        if ($isunknown(band) || $isunknown(trim) || $isunknown(preset)
            || $isunknown(modulus) || $isunknown(enable) || $isunknown(lock)
            || $isunknown(loss_of_lock) || $isunknown(search_error)
            || $isunknown(bus_read_data)) begin
            $display("unknown output %s: band %b trim %b preset %b modulus %b enable %b lock %b loss %b error %b read %h",
                     when, band, trim, preset, modulus, enable, lock, loss_of_lock,
                     search_error, bus_read_data);
            reset_unknowns++;
        end
    endtask

    // reset_n starts unknown and falls after 10 ps, as at power-up
    task automatic reset_test();
        logic [23:0] data;
        #(10.0);
        reset_n = 1'b0;
        #(1000.0);
        count_unknowns("in reset");
        @(posedge ref_clock);
        reset_n = 1'b1;
        for (int address = 0; address < 8; address++) begin
            read_register(3'(address), data);
            count_unknowns($sformatf("reading address %0d", address));
        end
        repeat (100) begin
            @(posedge ref_clock);
            #1;
            count_unknowns("after reset");
        end
        read_register(3'd4, data);
        check("reset_idle", data[3:0] == 4'd0 && !enable && preset == 2'b10
                            && modulus == 5'd16 && band == 12'd0,
              $sformatf("status %h enable %b preset %b modulus %0d", data, enable,
                        preset, modulus));
        $display("reset_unknowns = %0d", reset_unknowns);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        string name;
        int    integer_part, fraction, other_integer, other_fraction, seed, short_band;
        real   limit_us;
        bit    locked;
        logic [23:0] data;

        if (!$value$plusargs("case=%s", name))
            $fatal(1, "logic_tb: no +case=NAME");
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        if (!$value$plusargs("integer=%d", integer_part))
            integer_part = 23;
        if (!$value$plusargs("fraction=%d", fraction))
            fraction = 713032;
        if (!$value$plusargs("limit_us=%g", limit_us))
            limit_us = 40.0;
        start_delay = 1.0 * ($urandom(seed) % 1000);
        target = REFERENCE * (integer_part + fraction / 1048576.0);
        foreach (lock_count_in_band[i])
            lock_count_in_band[i] = 0;

        reset_test();

        if (name == "reset") begin
        end else if (name == "cold") begin
            commit_channel(integer_part, fraction);
            acquire("cold", limit_us, 3.0, locked);
            expect_lock("cold", locked);
        end else if (name == "impossible") begin
            commit_channel(integer_part, fraction);
            acquire("impossible", limit_us, 0.0, locked);
            check("impossible_error", search_error, "no search error");
            check("impossible_no_lock", !locked && !lock, "lock asserted");
            read_register(3'd4, data);
            check("impossible_status", data[14] && !data[12],
                  $sformatf("status %h", data));
        end else if (name == "retune") begin
            if (!$value$plusargs("other_integer=%d", other_integer)
                || !$value$plusargs("other_fraction=%d", other_fraction))
                $fatal(1, "logic_tb: retune needs +other_integer and +other_fraction");
            commit_channel(integer_part, fraction);
            acquire("retune_first", limit_us, 3.0, locked);
            expect_lock("retune_first", locked);
            commit_channel(other_integer, other_fraction);
            check("retune_restart", !lock && `SEQUENCER_STATE == 4'd2,
                  $sformatf("lock %b, state %0d after the commit", lock,
                            `SEQUENCER_STATE));
            acquire("retune_up", limit_us, 3.0, locked);
            expect_lock("retune_up", locked);
            commit_channel(integer_part, fraction);
            acquire("retune_down", limit_us, 3.0, locked);
            expect_lock("retune_down", locked);
        end else if (name == "reference_loss") begin
            real stop;
            commit_channel(integer_part, fraction);
            acquire("reference", limit_us, 1.0, locked);
            expect_lock("reference", locked);
            check("reference_clear_before", !loss_of_lock, "loss of lock before the stop");
            reference_running = 1'b0;
            stop = now_us();
            while (!loss_of_lock && now_us() - stop < 5.0)
                #(1000.0);
            $display("result reference_loss_us %.4f", loss_of_lock ? now_us() - stop : -1.0);
            check("reference_loss_raised", loss_of_lock,
                  "loss of lock not raised 5 us after the reference stopped");
            reference_running = 1'b1;
            #(2e6);
            read_register(3'd4, data);
            check("reference_loss_latched", data[13] && !data[12],
                  $sformatf("status %h after the reference returned", data));
        end else if (name == "relock") begin
            real stop;
            write_register(3'd3, 24'h000001);
            commit_channel(integer_part, fraction);
            acquire("relock_first", limit_us, 1.0, locked);
            expect_lock("relock_first", locked);
            reference_running = 1'b0;
            #(3e6);
            reference_running = 1'b1;
            stop = now_us();
            while (!`SEQUENCER_STATE[3] && `SEQUENCER_STATE != 4'd2
                   && now_us() - stop < 2.0)
                @(posedge ref_clock);
            check("relock_restarted", `SEQUENCER_STATE == 4'd2,
                  $sformatf("state %0d after the reference returned", `SEQUENCER_STATE));
            commit_time = $realtime * 1e-12;
            frequency_bad = commit_time;
            acquire("relock", limit_us, 1.0, locked);
            expect_lock("relock", locked);
            read_register(3'd4, data);
            check("relock_loss_latched", data[13] && data[12],
                  $sformatf("status %h after the relock", data));

        end else if (name == "slip") begin
            commit_channel(integer_part, fraction);
            acquire("slip", limit_us, 1.0, locked);
            expect_lock("slip", locked);
            // Hold one feedback edge back by a whole division period
            model.divider.count = model.divider.count - model.divider.length;
            repeat (40) @(posedge ref_clock);
            check("slip_loss_raised", loss_of_lock && !lock && `SEQUENCER_STATE == 4'd10,
                  $sformatf("loss %b, lock %b, state %0d after a slip", loss_of_lock, lock,
                            `SEQUENCER_STATE));

        end else if (name == "override") begin
            int band_value, trim_value;
            if (!$value$plusargs("band=%d", band_value) || !$value$plusargs("trim=%d", trim_value))
                $fatal(1, "logic_tb: override needs +band and +trim");
            write_register(3'd3, 24'(trim_value << 8 | band_value << 4 | 6));
            commit_channel(integer_part, fraction);
            acquire("override", limit_us, 1.0, locked);
            expect_lock("override", locked);
            read_register(3'd4, data);
            check("override_outputs", band == 12'((1 << band_value) - 1) && trim == 4'(trim_value)
                  && data[7:4] == 4'(band_value) && data[11:8] == 4'(trim_value),
                  $sformatf("taps %b, trim %0d, status %h", band, trim, data));

        end else if (name == "near_miss") begin
            if (!$value$plusargs("short_band=%d", short_band))
                $fatal(1, "logic_tb: near_miss needs +short_band");
            commit_channel(integer_part, fraction);
            acquire("near_miss", limit_us, 3.0, locked);
            check("near_miss_no_lock_in_short_band", lock_count_in_band[short_band] == 0,
                  $sformatf("lock asserted %0d times in band %0d",
                            lock_count_in_band[short_band], short_band));
            check("near_miss_neighbour_tried", `RETRIED
                  && `SEQUENCER_BAND != short_band,
                  $sformatf("retried %0d, band %0d", `RETRIED, `SEQUENCER_BAND));
            expect_lock("near_miss", locked);
        end else if (name == "drift") begin
            real hold_us;
            if (!$value$plusargs("hold_us=%g", hold_us))
                $fatal(1, "logic_tb: drift needs +hold_us");
            commit_channel(integer_part, fraction);
            acquire("drift", limit_us, 0.0, locked);
            expect_lock("drift", locked);
            while (now_us() < hold_us && lock && !loss_of_lock)
                #(1000.0);
            $display("result drift_vctrl_end %.4f", model.vctrl);
            check("drift_holds", lock && !loss_of_lock,
                  $sformatf("lock %b, loss of lock %b at %.2f us", lock, loss_of_lock,
                            now_us()));
        end else
            $fatal(1, "logic_tb: unknown case %s", name);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
