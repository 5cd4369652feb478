// ----------------------------------------------------------------------------
// sequencer.sv  Start-up, band search, pump trim and lock wait
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module sequencer #(
    parameter int START_CYCLES  = 125,
    parameter int PRESET_CYCLES = 250,
    parameter int RETURN_CYCLES = 125,
    parameter int BAND_CYCLES   = 16,
    parameter int LOCK_DEADLINE = 375,
    parameter int READ_CYCLES   = 4
) (
    input  logic              ref_clock,
    input  logic              reset_n,
    input  logic              commit,
    input  logic [11:0]       target,
    input  logic              auto_relock,
    input  logic              band_override_enable,
    input  logic [3:0]        band_override,
    input  logic [12:0]       position,
    input  logic              quiet,
    input  logic signed [8:0] slips,
    input  logic              reference_lost,
    output logic              reference_lost_sync,
    input  logic              below,
    input  logic              above,
    output logic              arm,
    output logic              release_loop,
    output logic              restart,
    output logic              loop_running,
    output logic              enable,
    output logic [1:0]        preset,
    output logic [3:0]        band,
    output logic [3:0]        trim,
    output logic [3:0]        state_code,
    output logic              lock,
    output logic              loss_of_lock,
    output logic              search_error
);

    localparam int WINDOW   = 128;
    localparam int TOP_BAND = 12;

    // Preset pins of the charge pump
    localparam logic [1:0] PRESET_RUN  = 2'b00;
    localparam logic [1:0] PRESET_LOW  = 2'b01;
    localparam logic [1:0] PRESET_MID  = 2'b10;
    localparam logic [1:0] PRESET_HIGH = 2'b11;

    typedef enum logic [3:0] {
        IDLE      = 4'd0,
        START     = 4'd1,
        PRESET    = 4'd2,
        SEARCH    = 4'd3,
        GAIN      = 4'd4,
        RETURN    = 4'd5,
        LOCK_WAIT = 4'd6,
        LOCKED    = 4'd7,
        ERROR     = 4'd8,
        FAILED    = 4'd9,
        LOST      = 4'd10
    } state_t;

    // ------------------------------------------------------------------------
    // Trim table
    // ------------------------------------------------------------------------

    // Count rise over half the control range, times 16, at which the trim
    // steps from code i to i + 1, so that gain times pump current stays
    // nearest 220 MHz/V times 200 uA. The halves run from the low preset
    // (0.40 V) to mid (0.575 V) and from mid to the high preset (0.75 V).
    // Listed from code 14 down to code 0.
    localparam logic [179:0] LOW_STEPS = {
        12'd340 , 12'd370 , 12'd405 , 12'd441 , 12'd476 , 12'd518 , 12'd567 , 12'd623 ,
        12'd680 , 12'd739 , 12'd810 , 12'd882 , 12'd952 , 12'd1035, 12'd1134
    };
    localparam logic [179:0] HIGH_STEPS = {
        12'd334 , 12'd363 , 12'd398 , 12'd433 , 12'd468 , 12'd508 , 12'd557 , 12'd612 ,
        12'd668 , 12'd726 , 12'd796 , 12'd866 , 12'd935 , 12'd1017, 12'd1114
    };

    function automatic logic [3:0] trim_code(input logic [11:0] low_count,
                                              input logic [11:0] mid_count,
                                              input logic [11:0] high_count,
                                              input logic [11:0] target_count);
        logic        upper;
        logic [11:0] rise;
        logic [15:0] scaled;
        logic [3:0]  code;
        upper = target_count > mid_count;
        if (upper)
            rise = (high_count > mid_count) ? high_count - mid_count : 12'd0;
        else
            rise = (mid_count > low_count) ? mid_count - low_count : 12'd0;
        scaled = {rise, 4'd0};
        code = 4'd0;
        for (int i = 0; i < 15; i++)
            if (scaled < {4'd0, upper ? HIGH_STEPS[i * 12 +: 12] : LOW_STEPS[i * 12 +: 12]})
                code = code + 4'd1;
        return code;
    endfunction

    // ------------------------------------------------------------------------
    // Count step
    // ------------------------------------------------------------------------

    // A count waits settle_cycles, opens a window of 128 reference cycles and
    // reads the oscillator cycles in it.
    typedef enum logic [1:0] {
        COUNT_OFF    = 2'd0,
        COUNT_SETTLE = 2'd1,
        COUNT_WINDOW = 2'd2,
        COUNT_READ   = 2'd3
    } count_state_t;

    count_state_t count_state;
    logic [9:0]   timer;
    logic [12:0]  window_start;
    logic [11:0]  count;
    logic         count_done;
    logic         count_begin;
    logic [9:0]   settle_cycles;

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            count_state  <= COUNT_OFF;
            timer        <= '0;
            window_start <= '0;
            count        <= '0;
            count_done   <= 1'b0;
            arm          <= 1'b0;
        end else begin
            arm        <= 1'b0;
            count_done <= 1'b0;
            case (count_state)
                COUNT_OFF:
                    if (count_begin) begin
                        timer       <= settle_cycles;
                        count_state <= COUNT_SETTLE;
                    end
                COUNT_SETTLE:
                    if (timer == 0) begin
                        arm         <= 1'b1;
                        timer       <= 10'(WINDOW - 1);
                        count_state <= COUNT_WINDOW;
                    end else
                        timer <= timer - 10'd1;
                COUNT_WINDOW: begin
                    if (timer == 10'(WINDOW - 1 - READ_CYCLES))
                        window_start <= position;
                    if (timer == 0) begin
                        arm         <= 1'b1;
                        timer       <= 10'(READ_CYCLES);
                        count_state <= COUNT_READ;
                    end else
                        timer <= timer - 10'd1;
                end
                COUNT_READ:
                    if (timer == 0) begin
                        count       <= 12'(position - window_start);
                        count_done  <= 1'b1;
                        count_state <= COUNT_OFF;
                    end else
                        timer <= timer - 10'd1;
            endcase
            if (restart)
                count_state <= COUNT_OFF;
        end
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    state_t            current;
    logic [9:0]        wait_timer;
    logic [1:0]        step;
    logic signed [4:0] below_band, above_band;
    logic [11:0]       below_mid, above_mid;
    logic [3:0]        chosen, other;
    logic [11:0]       chosen_mid, chosen_low, chosen_high;
    logic [11:0]       other_mid, other_low, other_high;
    logic              other_mid_known;
    logic              retried;
    logic              counts_known;
    logic signed [8:0] slips_at_lock;
    logic [1:0]        lost_sync;

    // Direction of a retry: the slip count first, then the window
    // comparator, then towards the neighbour kept from the search.
    logic retry_up;
    assign retry_up = (slips != 0) ? ~slips[8]
                    : above        ? 1'b1
                    : below        ? 1'b0
                    : (other > chosen);

    logic [3:0]  retry_band;
    logic        retry_possible;
    assign retry_band     = retry_up ? chosen + 4'd1 : chosen - 4'd1;
    assign retry_possible = retry_up ? (chosen != 4'(TOP_BAND)) : (chosen != 4'd0);

    logic [11:0] other_mid_estimate;
    assign other_mid_estimate = other_mid_known ? other_mid
                              : 12'((13'(other_low) + 13'(other_high)) >> 1);

    logic [11:0] range_low, range_high;
    assign range_low  = (other_low  < chosen_low)  ? other_low  : chosen_low;
    assign range_high = (other_high > chosen_high) ? other_high : chosen_high;

    logic [1:0] slip_magnitude_large;
    assign slip_magnitude_large = {slips > 9'sd1, slips < -9'sd1};

    // Bracket after the count just read, and the nearer band centre
    logic signed [4:0] next_below, next_above;
    logic [11:0]       mid_below, mid_above;
    logic              pick_above;

    always_comb begin
        next_below = below_band;
        next_above = above_band;
        mid_below  = below_mid;
        mid_above  = above_mid;
        if (count <= target) begin
            next_below = signed'({1'b0, band});
            mid_below  = count;
        end else begin
            next_above = signed'({1'b0, band});
            mid_above  = count;
        end
        if (next_below < 0)
            pick_above = 1'b1;
        else if (next_above > 5'sd12)
            pick_above = 1'b0;
        else
            pick_above = (mid_above - target) < (target - mid_below);
    end

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n)
            lost_sync <= '0;
        else
            lost_sync <= {lost_sync[0], reference_lost};
    end

    assign reference_lost_sync = lost_sync[1];

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            current         <= IDLE;
            wait_timer      <= '0;
            step            <= '0;
            count_begin     <= 1'b0;
            settle_cycles   <= '0;
            below_band      <= '0;
            above_band      <= '0;
            below_mid       <= '0;
            above_mid       <= '0;
            chosen          <= '0;
            other           <= '0;
            chosen_mid      <= '0;
            chosen_low      <= '0;
            chosen_high     <= '0;
            other_mid       <= '0;
            other_low       <= '0;
            other_high      <= '0;
            other_mid_known <= 1'b0;
            retried         <= 1'b0;
            counts_known    <= 1'b0;
            slips_at_lock   <= '0;
            band            <= '0;
            trim            <= 4'd8;
            preset          <= PRESET_MID;
            enable          <= 1'b0;
            release_loop    <= 1'b0;
            restart         <= 1'b0;
            loop_running    <= 1'b0;
            lock            <= 1'b0;
            loss_of_lock    <= 1'b0;
            search_error    <= 1'b0;
        end else begin
            count_begin  <= 1'b0;
            release_loop <= 1'b0;
            restart      <= 1'b0;

            if (lost_sync[1] && current != IDLE)
                loss_of_lock <= 1'b1;

            if (commit) begin
                // Restart from the preset with the new channel
                restart      <= 1'b1;
                loop_running <= 1'b0;
                lock         <= 1'b0;
                loss_of_lock <= 1'b0;
                search_error <= 1'b0;
                retried      <= 1'b0;
                preset       <= PRESET_MID;
                enable       <= 1'b1;
                wait_timer   <= 10'((current == IDLE) ? START_CYCLES : PRESET_CYCLES);
                current      <= state_t'((current == IDLE) ? START : PRESET);
            end else begin
                case (current)
                    IDLE: ;

                    START:
                        if (wait_timer == 0) begin
                            wait_timer <= 10'(PRESET_CYCLES);
                            current    <= PRESET;
                        end else
                            wait_timer <= wait_timer - 10'd1;

                    // Preset to mid, then the first count
                    PRESET:
                        if (wait_timer == 0) begin
                            below_band      <= -5'sd1;
                            above_band      <= 5'sd13;
                            other_mid_known <= 1'b0;
                            band            <= band_override_enable ? band_override : 4'd6;
                            settle_cycles   <= 10'(BAND_CYCLES);
                            count_begin     <= 1'b1;
                            current         <= SEARCH;
                        end else
                            wait_timer <= wait_timer - 10'd1;

                    // Binary search for the pair of bands around the target
                    SEARCH:
                        if (count_done) begin
                            if (band_override_enable) begin
                                chosen        <= band;
                                chosen_mid    <= count;
                                other         <= (band == 4'(TOP_BAND)) ? band - 4'd1 : band + 4'd1;
                                step          <= 2'd0;
                                preset        <= PRESET_HIGH;
                                settle_cycles <= 10'(PRESET_CYCLES);
                                count_begin   <= 1'b1;
                                current       <= GAIN;
                            end else begin
                                below_band <= next_below;
                                above_band <= next_above;
                                if (count <= target)
                                    below_mid <= count;
                                else
                                    above_mid <= count;
                                if (next_above - next_below > 5'sd1) begin
                                    band          <= 4'((next_below + next_above) >>> 1);
                                    settle_cycles <= 10'(BAND_CYCLES);
                                    count_begin   <= 1'b1;
                                end else begin
                                    chosen          <= pick_above ? 4'(next_above) : 4'(next_below);
                                    chosen_mid      <= pick_above ? mid_above : mid_below;
                                    band            <= pick_above ? 4'(next_above) : 4'(next_below);
                                    other           <= pick_above ? ((next_below < 0) ? 4'(next_above) + 4'd1 : 4'(next_below))
                                                                  : ((next_above > 5'sd12) ? 4'(next_below) - 4'd1 : 4'(next_above));
                                    other_mid       <= pick_above ? mid_below : mid_above;
                                    other_mid_known <= (next_below >= 0) && (next_above <= 5'sd12);
                                    step            <= 2'd0;
                                    preset          <= PRESET_HIGH;
                                    settle_cycles   <= 10'(PRESET_CYCLES);
                                    count_begin     <= 1'b1;
                                    current         <= GAIN;
                                end
                            end
                        end

                    // High preset on both bands, then low preset on both
                    GAIN:
                        if (count_done) begin
                            step <= step + 2'd1;
                            case (step)
                                2'd0: begin
                                    chosen_high   <= count;
                                    band          <= other;
                                    settle_cycles <= 10'(BAND_CYCLES);
                                    count_begin   <= 1'b1;
                                end
                                2'd1: begin
                                    other_high    <= count;
                                    preset        <= PRESET_LOW;
                                    settle_cycles <= 10'(PRESET_CYCLES);
                                    count_begin   <= 1'b1;
                                end
                                2'd2: begin
                                    other_low     <= count;
                                    band          <= chosen;
                                    settle_cycles <= 10'(BAND_CYCLES);
                                    count_begin   <= 1'b1;
                                end
                                2'd3: begin
                                    chosen_low   <= count;
                                    counts_known <= 1'b1;
                                    preset       <= PRESET_MID;
                                    wait_timer   <= 10'(RETURN_CYCLES);
                                    current      <= RETURN;
                                end
                            endcase
                        end

                    // Back to mid, then trim and release
                    RETURN:
                        if (wait_timer == 0) begin
                            if (!retried && (target < range_low || target > range_high)) begin
                                search_error <= 1'b1;
                                current      <= ERROR;
                            end else begin
                                if (counts_known)
                                    trim <= trim_code(chosen_low, chosen_mid, chosen_high, target);
                                preset       <= PRESET_RUN;
                                loop_running <= 1'b1;
                                release_loop <= 1'b1;
                                wait_timer   <= 10'(LOCK_DEADLINE);
                                current      <= LOCK_WAIT;
                            end
                        end else
                            wait_timer <= wait_timer - 10'd1;

                    // Lock, or one retry in the neighbouring band
                    LOCK_WAIT:
                        if (lost_sync[1]) begin
                            loop_running <= auto_relock ? 1'b0 : loop_running;
                            preset       <= auto_relock ? PRESET_MID : preset;
                            restart      <= auto_relock;
                            retried      <= 1'b0;
                            wait_timer   <= 10'(PRESET_CYCLES);
                            current      <= state_t'(auto_relock ? PRESET : LOST);
                        end else if (quiet && !release_loop) begin
                            lock          <= 1'b1;
                            slips_at_lock <= slips;
                            current       <= LOCKED;
                        end else if (wait_timer == 0 || slip_magnitude_large != 2'b00) begin
                            loop_running <= 1'b0;
                            preset       <= PRESET_MID;
                            if (!retried && retry_possible) begin
                                retried         <= 1'b1;
                                band            <= retry_band;
                                chosen          <= retry_band;
                                other           <= chosen;
                                chosen_low      <= other_low;
                                chosen_mid      <= other_mid_estimate;
                                chosen_high     <= other_high;
                                other_low       <= chosen_low;
                                other_mid       <= chosen_mid;
                                other_high      <= chosen_high;
                                other_mid_known <= 1'b1;
                                // A band beyond the pair has no counts, so it keeps the trim
                                counts_known    <= (retry_band == other);
                                wait_timer      <= 10'(RETURN_CYCLES);
                                current         <= RETURN;
                            end else
                                current <= FAILED;
                        end else
                            wait_timer <= wait_timer - 10'd1;

                    LOCKED:
                        if (slips != slips_at_lock || lost_sync[1]) begin
                            lock         <= 1'b0;
                            loss_of_lock <= 1'b1;
                            // The restart also clears the watchdog flag, which
                            // would otherwise end every new attempt at once.
                            if (auto_relock) begin
                                loop_running <= 1'b0;
                                preset       <= PRESET_MID;
                                restart      <= 1'b1;
                                retried      <= 1'b0;
                                wait_timer   <= 10'(PRESET_CYCLES);
                                current      <= PRESET;
                            end else
                                current <= LOST;
                        end

                    FAILED, ERROR, LOST: ;

                    default: current <= IDLE;
                endcase
            end
        end
    end

    assign state_code = current;

endmodule
