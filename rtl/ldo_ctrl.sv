// Start-up sequencer and trim search of birate-ldo.
//
// A cold start (code not valid) settles A1 in calibration, then runs a successive-approximation
// search from the MSB at two clock cycles a bit (the trial with EQ in its first half, then
// STROBE), or more with BIT_CYCLES. The analog blocks are then parked (powered down) for two
// cycles, so that they leave calibration in the same state as after a power-down, and the soft
// enable that follows is the warm wake's. A warm wake (code valid) skips the search, and its
// analog part follows EN with no clock; the clock only ends PRESET and raises READY.
// EN low clears the sequencer and READY at once and keeps the code, and the release of that clear
// is synchronised to CLK, so a stopped clock can never leave a half-run sequence behind.

module ldo_ctrl #(
    parameter int SETTLE_CYCLES = 3,
    parameter int BIT_CYCLES    = 2,
    parameter int PARK_CYCLES   = 2,
    parameter int SOFT_CYCLES   = 6
) (
    input  logic       clk,
    input  logic       en,
    input  logic       rst_n,
    input  logic       q,
    output logic [4:0] trim,
    output logic       half,
    output logic       cal,
    output logic       eq,
    output logic       strobe,
    output logic       hold,
    output logic       a2en,
    output logic       preset,
    output logic       ssen,
    output logic       ssbyp,
    output logic       bleed,
    output logic       ready,
    output logic       analog_en
);

    typedef enum logic [3:0] {
        IDLE,
        SETTLE,
        SEARCH,
        PARK,
        SOFT,
        SOFT_SETTLE,
        SOFT_PRESET_OFF,
        DONE
    } state_t;

    localparam int LONGEST = SOFT_CYCLES > SETTLE_CYCLES ?
        (SOFT_CYCLES > PARK_CYCLES ? SOFT_CYCLES : PARK_CYCLES) :
        (SETTLE_CYCLES > PARK_CYCLES ? SETTLE_CYCLES : PARK_CYCLES);
    localparam int COUNT_BITS = $clog2(LONGEST + 1);

    state_t               state;
    logic [COUNT_BITS-1:0] count;
    logic [2:0]           bit_index;
    logic [4:0]           code;
    logic                 valid;
    logic                 ready_flag;
    logic                 trial_phase;
    logic                 trial_phase_late;
    logic                 strobe_flag;

    // Enable synchroniser
    // EN or RST_N low clears both flops at once, and they release two CLK edges after EN rises.
    logic       enabled;
    logic [1:0] run_sync;
    logic       running;

    assign enabled = en & rst_n;

    always_ff @(posedge clk or negedge enabled) begin
        if (!enabled) run_sync <= 2'b00;
        else          run_sync <= {run_sync[0], 1'b1};
    end

    assign running = run_sync[1];

    // Trim code and its valid flag
    // These survive power-down and are cleared only by RST_N. Its release needs no synchroniser,
    // because the sequencer sits in IDLE under reset and these flops then load their reset values.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= '0;
            valid <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (!valid) code <= '0;
                SETTLE:
                    if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) code <= 5'b10000;
                SEARCH:
                    if (strobe_flag) begin
                        code[bit_index] <= q;
                        if (bit_index != 3'd0) code[bit_index - 3'd1] <= 1'b1;
                        else                   valid <= 1'b1;
                    end
                default: ;
            endcase
        end
    end

    // Sequencer
    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            state       <= IDLE;
            count       <= '0;
            bit_index   <= 3'd4;
            trial_phase <= 1'b0;
            strobe_flag <= 1'b0;
            ready_flag  <= 1'b0;
        end else begin
            count <= count + 1'b1;

            case (state)
                IDLE: begin
                    count <= '0;
                    if (valid) state <= SOFT;
                    else       state <= SETTLE;
                end

                SETTLE:
                    if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) begin
                        state       <= SEARCH;
                        bit_index   <= 3'd4;
                        trial_phase <= 1'b1;
                    end

                SEARCH:
                    if (trial_phase) begin
                        trial_phase <= 1'b0;
                        count       <= '0;
                        if (BIT_CYCLES == 2) strobe_flag <= 1'b1;
                    end else if (!strobe_flag) begin
                        if (count == COUNT_BITS'(BIT_CYCLES - 3)) strobe_flag <= 1'b1;
                    end else begin
                        strobe_flag <= 1'b0;
                        if (bit_index != 3'd0) begin
                            bit_index   <= bit_index - 3'd1;
                            trial_phase <= 1'b1;
                        end else begin
                            state <= PARK;
                            count <= '0;
                        end
                    end

                PARK:
                    if (count == COUNT_BITS'(PARK_CYCLES - 1)) begin
                        state <= SOFT;
                        count <= '0;
                    end

                SOFT:
                    if (count == COUNT_BITS'(SOFT_CYCLES - 1)) state <= SOFT_SETTLE;

                SOFT_SETTLE:
                    state <= SOFT_PRESET_OFF;

                SOFT_PRESET_OFF: begin
                    state      <= DONE;
                    ready_flag <= 1'b1;
                end

                default:
                    count <= count;
            endcase
        end
    end

    // Equalisation window
    // Timing exception: EQ is gated by the clock itself, high in the first half of each trial cycle.
    // The falling-edge copy of the phase blanks the edge that ends the cycle, where the phase falls
    // just after the clock rises and would otherwise leave a glitch on EQ as the latch decides.
    always_ff @(negedge clk or negedge running) begin
        if (!running) trial_phase_late <= 1'b0;
        else        trial_phase_late <= trial_phase;
    end

    // Output decode
    // In IDLE the outputs already take the values of the sequence that EN will start, so they act
    // while the synchroniser releases, or with the clock stopped.
    // The park phase powers the analog blocks down. A1's clamps then put VIN across its Miller
    // capacitor and the soft start's reset empties VRS, both of which calibration leaves charged.
    // The soft start is bypassed a cycle before PRESET falls, so VOUT has settled on VREF itself
    // when VFILT is let go. A VFILT left off VOUT drives A2 harder than A1's I6 can answer.
    logic cold_phase, park_phase, soft_phase, settle_phase, release_phase;

    assign cold_phase    = state == SETTLE || state == SEARCH || (state == IDLE && !valid);
    assign park_phase    = state == PARK;
    assign soft_phase    = state == SOFT || (state == IDLE && valid);
    assign settle_phase  = state == SOFT_SETTLE;
    assign release_phase = state == SOFT_PRESET_OFF || state == DONE;

    assign trim      = code;
    assign analog_en = en & ~park_phase;
    assign hold      = ~(en & valid & rst_n) | park_phase;
    assign half      = enabled & cold_phase;
    assign cal       = enabled & cold_phase;
    assign eq        = enabled & trial_phase & ~trial_phase_late & clk;
    assign strobe    = enabled & strobe_flag;
    assign a2en      = enabled & (soft_phase | settle_phase | release_phase);
    assign preset    = enabled & (cold_phase | park_phase | soft_phase | settle_phase);
    assign ssen      = enabled & (soft_phase | settle_phase | release_phase);
    assign ssbyp     = enabled & (cold_phase | settle_phase | release_phase);
    assign bleed     = enabled & (cold_phase | park_phase);
    assign ready     = en & ready_flag;

endmodule
