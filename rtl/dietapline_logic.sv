// ----------------------------------------------------------------------------
// dietapline_logic.sv  Synthesizer logic with registers and modulator
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module dietapline_logic #(
    parameter int START_CYCLES   = 125,
    parameter int PRESET_CYCLES  = 250,
    parameter int RETURN_CYCLES  = 125,
    parameter int BAND_CYCLES    = 16,
    parameter int LOCK_DEADLINE  = 375,
    parameter int LOCK_WINDOW    = 128,
    parameter int WATCHDOG_EDGES = 64
) (
    input  logic        ref_clock,
    input  logic        reset_n,

    input  logic [2:0]  bus_address,
    input  logic        bus_write,
    input  logic [23:0] bus_write_data,
    output logic [23:0] bus_read_data,

    input  logic        feedback,
    input  logic [3:0]  state,
    input  logic        up,
    input  logic        down,
    input  logic        below,
    input  logic        above,

    output logic [11:0] band,
    output logic [3:0]  trim,
    output logic [1:0]  preset,
    output logic [4:0]  modulus,
    output logic        enable,
    output logic        lock,
    output logic        loss_of_lock,
    output logic        search_error
);

    localparam logic [2:0] FRACTION_ADDRESS = 3'd0;
    localparam logic [2:0] INTEGER_ADDRESS  = 3'd1;
    localparam logic [2:0] COMMIT_ADDRESS   = 3'd2;
    localparam logic [2:0] CONTROL_ADDRESS  = 3'd3;
    localparam logic [2:0] STATUS_ADDRESS   = 3'd4;

    // Channel after reset (2.96 GHz)
    localparam logic [19:0] RESET_FRACTION = 20'd713032;
    localparam logic [4:0]  RESET_INTEGER  = 5'd23;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic [19:0] fraction_staged, fraction;
    logic [4:0]  integer_staged, integer_part;
    logic        commit;
    logic        auto_relock;
    logic        band_override_enable, trim_override_enable;
    logic [3:0]  band_override, trim_override;

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            fraction_staged      <= RESET_FRACTION;
            integer_staged       <= RESET_INTEGER;
            fraction             <= RESET_FRACTION;
            integer_part         <= RESET_INTEGER;
            commit               <= 1'b0;
            auto_relock          <= 1'b0;
            band_override_enable <= 1'b0;
            trim_override_enable <= 1'b0;
            band_override        <= 4'd6;
            trim_override        <= 4'd8;
        end else begin
            commit <= 1'b0;
            if (bus_write) begin
                case (bus_address)
                    FRACTION_ADDRESS: fraction_staged <= bus_write_data[19:0];
                    INTEGER_ADDRESS:  integer_staged  <= bus_write_data[4:0];
                    COMMIT_ADDRESS: begin
                        fraction     <= fraction_staged;
                        integer_part <= integer_staged;
                        commit       <= 1'b1;
                    end
                    CONTROL_ADDRESS: begin
                        auto_relock          <= bus_write_data[0];
                        band_override_enable <= bus_write_data[1];
                        trim_override_enable <= bus_write_data[2];
                        band_override        <= (bus_write_data[7:4] > 4'd12) ? 4'd12 : bus_write_data[7:4];
                        trim_override        <= bus_write_data[11:8];
                    end
                    default: ;
                endcase
            end
        end
    end

    // Oscillator cycles a 128-cycle window at the target, 128 N rounded
    logic [24:0] ratio;
    logic [11:0] target;

    assign ratio  = {integer_part, fraction} + 25'd4096;
    assign target = ratio[24:13];

    // ------------------------------------------------------------------------
    // Blocks
    // ------------------------------------------------------------------------

    logic              arm, release_loop, restart, loop_running;
    logic [12:0]       position;
    logic [8:0]        feedback_count;
    logic              quiet, window_below, window_above, reference_lost;
    logic signed [8:0] slips;
    logic [3:0]        band_code, trim_auto, state_code;
    logic              status_loss, reference_lost_sync;

    frequency_counter counter (
        .ref_clock      (ref_clock),
        .reset_n        (reset_n),
        .feedback       (feedback),
        .state          (state),
        .arm            (arm),
        .position       (position),
        .feedback_count (feedback_count)
    );

    lock_detect #(
        .LOCK_WINDOW    (LOCK_WINDOW),
        .WATCHDOG_EDGES (WATCHDOG_EDGES)
    ) detector (
        .ref_clock      (ref_clock),
        .reset_n        (reset_n),
        .feedback       (feedback),
        .up             (up),
        .down           (down),
        .below          (below),
        .above          (above),
        .feedback_count (feedback_count),
        .release_loop   (release_loop),
        .loop_running   (loop_running),
        .restart        (restart),
        .quiet          (quiet),
        .window_below   (window_below),
        .window_above   (window_above),
        .slips          (slips),
        .reference_lost (reference_lost)
    );

    sequencer #(
        .START_CYCLES  (START_CYCLES),
        .PRESET_CYCLES (PRESET_CYCLES),
        .RETURN_CYCLES (RETURN_CYCLES),
        .BAND_CYCLES   (BAND_CYCLES),
        .LOCK_DEADLINE (LOCK_DEADLINE)
    ) control (
        .ref_clock            (ref_clock),
        .reset_n              (reset_n),
        .commit               (commit),
        .target               (target),
        .auto_relock          (auto_relock),
        .band_override_enable (band_override_enable),
        .band_override        (band_override),
        .position             (position),
        .quiet                (quiet),
        .slips                (slips),
        .reference_lost       (reference_lost),
        .reference_lost_sync  (reference_lost_sync),
        .below                (window_below),
        .above                (window_above),
        .arm                  (arm),
        .release_loop         (release_loop),
        .restart              (restart),
        .loop_running         (loop_running),
        .enable               (enable),
        .preset               (preset),
        .band                 (band_code),
        .trim                 (trim_auto),
        .state_code           (state_code),
        .lock                 (lock),
        .loss_of_lock         (status_loss),
        .search_error         (search_error)
    );

    // ------------------------------------------------------------------------
    // Modulator and divider word
    // ------------------------------------------------------------------------

    logic        mash_reset_n;
    logic [19:0] mash_fraction;
    logic [4:0]  mash_integer;
    logic [4:0]  mash_modulus;

    assign mash_reset_n = reset_n & loop_running;

    // The modulator runs on the falling edge, so its words are taken on that
    // edge too and its adders get a whole period. A commit is applied long
    // before the loop release, so the sequence it produces is unchanged.
    always_ff @(negedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            mash_fraction <= RESET_FRACTION;
            mash_integer  <= RESET_INTEGER;
        end else begin
            mash_fraction <= fraction;
            mash_integer  <= integer_part;
        end
    end

    mash111 modulator (
        .clock    (ref_clock),
        .reset_n  (mash_reset_n),
        .frac     (mash_fraction),
        .int_part (mash_integer),
        .modulus  (mash_modulus)
    );

    // Changes on the falling edge, like the modulator's own register
    always_ff @(negedge ref_clock or negedge reset_n) begin
        if (!reset_n)
            modulus <= 5'd16;
        else
            modulus <= loop_running ? mash_modulus : 5'd16;
    end

    // ------------------------------------------------------------------------
    // Analog controls and read-back
    // ------------------------------------------------------------------------

    // The watchdog flag also goes straight to the port, because a stopped
    // reference leaves the status register without a clock. The read-back
    // takes it through the sequencer's two-stage synchroniser.
    logic status_lost;

    assign loss_of_lock = status_loss | reference_lost;
    assign status_lost  = status_loss | reference_lost_sync;
    assign band         = 12'((13'd1 << (band_override_enable ? band_override : band_code)) - 13'd1);
    assign trim         = trim_override_enable ? trim_override : trim_auto;

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n)
            bus_read_data <= '0;
        else
            case (bus_address)
                FRACTION_ADDRESS: bus_read_data <= {4'd0, fraction_staged};
                INTEGER_ADDRESS:  bus_read_data <= {19'd0, integer_staged};
                CONTROL_ADDRESS:  bus_read_data <= {12'd0, trim_override, band_override,
                                                    1'b0, trim_override_enable,
                                                    band_override_enable, auto_relock};
                STATUS_ADDRESS:   bus_read_data <= {9'd0, search_error, status_lost, lock,
                                                    trim, band_override_enable ? band_override : band_code,
                                                    state_code};
                default:          bus_read_data <= '0;
            endcase
    end

endmodule
