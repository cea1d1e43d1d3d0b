// =============================================================================
// wake_sequencer.sv: fires power switch and canceller together
// =============================================================================

`timescale 1ns / 1ps

module wake_sequencer (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       wake_req,
    input  wire       test_hold,
    input  wire [3:0] on_cycles,
    input  wire [5:0] ramp_cycles,
    output logic      pwr_en,
    output logic      inject,
    output logic      awake
);

    // A new fire waits 127 cycles (635 ns) after inject falls, so that the
    // slowest turn-off ramp has ended and the driver's sink gate is back at
    // its bias. The counter is loaded on the edge itself, hence one less.
    //
    // Reset loads the same block, because inject falls with any reset that
    // comes during injection or the ramp. A shorter block after a reset from
    // idle would need a flag that survives rst_n. With no power-on reset that
    // flag powers up unknown, and only a reset could clear it.
    localparam logic [6:0] BLOCK_LOAD = 7'd126;

    typedef enum logic [1:0] {
        IDLE   = 2'd0,
        ON     = 2'd1,
        RAMP   = 2'd2,
        AWAKE  = 2'd3
    } state_t;

    // -------------------------------------------------------------------------
    // Synchronisers
    // -------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    logic [1:0] wake_sync;
    logic [1:0] hold_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            wake_sync <= 2'b00;
            hold_sync <= 2'b00;
        end else begin
            wake_sync <= {wake_sync[0], wake_req};
            hold_sync <= {hold_sync[0], test_hold};
        end

    wire wake = wake_sync[1];
    wire hold = hold_sync[1];

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    state_t     state, state_next;
    logic [3:0] on_count;
    logic [5:0] ramp_count;
    logic [6:0] block_count;

    // zero counts as one
    wire [3:0] on_limit   = (on_cycles == 4'd0)   ? 4'd1 : on_cycles;
    wire [5:0] ramp_limit = (ramp_cycles == 6'd0) ? 6'd1 : ramp_cycles;
    wire       clear      = (block_count == 7'd0);

    // test_hold fires from IDLE or AWAKE once the block has cleared. The
    // block outlasts the longest ramp, so RAMP never sees it clear.
    wire fire = clear && (hold || (wake && state == IDLE));

    always_comb begin
        state_next = state;
        case (state)
            IDLE:  if (fire)                                state_next = ON;
            ON:    if (!hold && on_count >= on_limit)       state_next = RAMP;
            RAMP:  if (ramp_count >= ramp_limit)            state_next = AWAKE;
            AWAKE: if (fire)                                state_next = ON;
                   else if (!wake && !hold)                 state_next = IDLE;
            default:                                        state_next = IDLE;
        endcase
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state       <= IDLE;
            on_count    <= 4'd0;
            ramp_count  <= 6'd0;
            block_count <= BLOCK_LOAD;
        end else begin
            state <= state_next;

            if (state_next == ON && state != ON) on_count <= 4'd1;
            else if (on_count != 4'd15)          on_count <= on_count + 4'd1;

            if (state_next == RAMP && state != RAMP) ramp_count <= 6'd1;
            else if (ramp_count != 6'd63)            ramp_count <= ramp_count + 6'd1;

            if (state == ON && state_next != ON) block_count <= BLOCK_LOAD;
            else if (!clear)                     block_count <= block_count - 7'd1;
        end

    // -------------------------------------------------------------------------
    // Registered outputs
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            pwr_en <= 1'b0;
            inject <= 1'b0;
            awake  <= 1'b0;
        end else begin
            pwr_en <= (state_next != IDLE);
            inject <= (state_next == ON);
            awake  <= (state_next == AWAKE);
        end

endmodule
