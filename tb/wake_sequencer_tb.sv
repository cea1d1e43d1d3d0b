// =============================================================================
// wake_sequencer_tb.sv: wake sequencer driving the canceller model
// =============================================================================

`timescale 1ns / 1ps

module wake_sequencer_tb;

    localparam int  FIRE_BLOCK_CYCLES  = 127;
    localparam int  RESET_BLOCK_CYCLES = 127;
    localparam int  SYNC_CYCLES        = 2;
    localparam real CLOCK_NS           = 5.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       wake_req;
    logic       test_hold;
    logic [3:0] on_cycles;
    logic [5:0] ramp_cycles;
    wire        pwr_en;
    wire        inject;
    wire        awake;

    int failures = 0;
    int cycle    = 0;

    // The seed lives in the module because $random on an automatic
    // variable crashes vvp 13.
    int seed = 20240611;

    wake_sequencer dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .wake_req    (wake_req),
        .test_hold   (test_hold),
        .on_cycles   (on_cycles),
        .ramp_cycles (ramp_cycles),
        .pwr_en      (pwr_en),
        .inject      (inject),
        .awake       (awake)
    );

    always #2.5 clk = ~clk;

    // -------------------------------------------------------------------------
    // Canceller model
    // -------------------------------------------------------------------------

    real rail_v;
    real out_a;
    real vddh_a;

    // A 50 ps step is ample for these checks, and keeps the long random
    // rounds to seconds rather than minutes at the model's 1 ps default.
    droop_canceller_model #(.STEP_NS(0.05)) model (
        .inject (inject),
        .pwr_en (pwr_en),
        .rail_v (rail_v),
        .out_a  (out_a),
        .vddh_a (vddh_a)
    );

    function automatic int on_limit();
        return (on_cycles == 0) ? 1 : int'(on_cycles);
    endfunction

    function automatic int ramp_limit();
        return (ramp_cycles == 0) ? 1 : int'(ramp_cycles);
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL  %0t  cycle %0d  %s", $time, cycle, what);
    endtask

    // -------------------------------------------------------------------------
    // Reference model
    // -------------------------------------------------------------------------
    // Events are kept as edge numbers, and every rule is a difference of them.

    logic [1:0] ref_sync;
    logic [1:0] ref_wake;
    logic [1:0] ref_hold;
    logic       exp_pwr, exp_inj, exp_awake;
    int         edge_count = 0;
    int         rise_edge  = 0;
    int         fall_edge  = 0;
    int         block_edges = RESET_BLOCK_CYCLES;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_sync  = 2'b00;
            ref_wake  = 2'b00;
            ref_hold  = 2'b00;
            exp_pwr   = 1'b0;
            exp_inj   = 1'b0;
            exp_awake = 1'b0;
        end else begin
            edge_count++;

            if (ref_sync[1]) begin
                bit wake, hold, clear;
                wake  = ref_wake[1];
                hold  = ref_hold[1];
                clear = (edge_count - fall_edge) >= block_edges;

                if (exp_inj) begin
                    if (!hold && (edge_count - rise_edge) >= on_limit()) begin
                        exp_inj     = 1'b0;
                        fall_edge   = edge_count;
                        block_edges = FIRE_BLOCK_CYCLES;
                    end
                end else if (clear && (hold || (wake && !exp_pwr))) begin
                    exp_inj   = 1'b1;
                    exp_pwr   = 1'b1;
                    exp_awake = 1'b0;
                    rise_edge = edge_count;
                end else if (exp_pwr && !exp_awake &&
                             (edge_count - fall_edge) >= ramp_limit()) begin
                    exp_awake = 1'b1;
                end else if (exp_awake && !wake && !hold) begin
                    exp_awake = 1'b0;
                    exp_pwr   = 1'b0;
                end

                ref_wake = {ref_wake[0], wake_req};
                ref_hold = {ref_hold[0], test_hold};
            end

            if (ref_sync == 2'b01) begin
                fall_edge   = edge_count;
                block_edges = RESET_BLOCK_CYCLES;
            end
            ref_sync = {ref_sync[0], 1'b1};
        end
    end

    // -------------------------------------------------------------------------
    // Scoreboard and rule monitors
    // -------------------------------------------------------------------------
    // Outputs are sampled 1 ns after each falling clock edge, where stimulus
    // and asynchronous reset have settled.

    logic prev_pwr    = 1'b0;
    logic prev_inj    = 1'b0;
    logic prev_awake  = 1'b0;
    int   inj_width   = 0;
    int   since_fall  = 0;
    bit   hold_seen   = 1'b0;
    bit   reset_seen  = 1'b0;
    bit   in_reset;

    // A reset pulse can begin and end between two samples.
    always @(negedge rst_n) reset_seen = 1'b1;

    always @(negedge clk) begin
        #1;
        cycle++;
        in_reset   = !rst_n || reset_seen;
        reset_seen = 1'b0;

        if ((^{pwr_en, inject, awake}) === 1'bx)
            fail($sformatf("unknown output %b%b%b", pwr_en, inject, awake));

        if (!rst_n && {pwr_en, inject, awake} !== 3'b000)
            fail("output high during reset");

        if ({pwr_en, inject, awake} !== {exp_pwr, exp_inj, exp_awake})
            fail($sformatf("pwr_en inject awake = %b%b%b, model %b%b%b",
                           pwr_en, inject, awake, exp_pwr, exp_inj, exp_awake));

        if (test_hold || ref_hold != 2'b00) hold_seen = 1'b1;

        if (!in_reset) begin
            if (pwr_en && !prev_pwr && !(inject && !prev_inj))
                fail("pwr_en rose without inject");
            if (inject && !prev_inj && !prev_pwr && !pwr_en)
                fail("inject rose without pwr_en");

            if (!inject && prev_inj && !hold_seen && inj_width != on_limit())
                fail($sformatf("inject high for %0d cycles, expected %0d",
                               inj_width, on_limit()));

            if (awake && !prev_awake && !hold_seen && since_fall != ramp_limit())
                fail($sformatf("awake %0d cycles after inject fell, expected %0d",
                               since_fall, ramp_limit()));

            if (!pwr_en && prev_pwr && !prev_awake)
                fail("pwr_en fell before awake");
            if (prev_awake && !awake && pwr_en && !inject)
                fail("awake fell while powered");
        end

        if (inject && !prev_inj) begin
            inj_width = 0;
            hold_seen = test_hold || ref_hold != 2'b00;
        end
        if (inject) inj_width++;

        if (!inject && prev_inj) since_fall = 0;
        if (!inject) since_fall++;

        prev_pwr   = pwr_en;
        prev_inj   = inject;
        prev_awake = awake;
    end

    // -------------------------------------------------------------------------
    // Fire spacing
    // -------------------------------------------------------------------------
    // Inject falls on a clock edge or at once with reset, and every path must
    // keep it low for the whole fire block. After reset the first fire comes
    // no sooner than the synchroniser and the reset block, counted in rising
    // edges from the first one that sees rst_n high.

    realtime last_fall   = 0.0;
    int      reset_edges = 0;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) reset_edges = 0;
        else        reset_edges++;

    always @(negedge inject) last_fall = $realtime;

    always @(posedge inject) begin
        if ($realtime - last_fall < FIRE_BLOCK_CYCLES * CLOCK_NS)
            fail($sformatf("inject fired %.3f ns after it fell", $realtime - last_fall));
        if (reset_edges < SYNC_CYCLES + RESET_BLOCK_CYCLES)
            fail($sformatf("inject fired on rising edge %0d after reset", reset_edges));
    end

    // Reset coverage, read before the outputs clear
    int resets_in_injection = 0;
    int resets_in_ramp      = 0;

    always @(negedge rst_n) begin
        if (inject === 1'b1) resets_in_injection++;
        if (pwr_en === 1'b1 && inject === 1'b0 && awake === 1'b0) resets_in_ramp++;
    end

    // -------------------------------------------------------------------------
    // Model current monitor
    // -------------------------------------------------------------------------
    // Once the model's delay and rise have passed, the out current must be
    // above half its held value. Once a ramp twice the turn-off time has
    // passed after inject falls, it must be within 5% of zero. Each pulse and
    // each idle interval counts at most one failure.

    real     held_a;
    realtime settle_ns;
    realtime release_ns;
    realtime inject_rise     = 0.0;
    realtime inject_fall     = 0.0;
    bit      pulse_checked   = 1'b0;
    bit      low_reported    = 1'b0;
    bit      idle_reported   = 1'b0;
    int      pulses_checked  = 0;
    int      idle_checks     = 0;

    initial begin
        held_a     = model.HELD_MA * 1.0e-3;
        settle_ns  = model.DELAY_NS + model.RISE_NS;
        release_ns = model.DELAY_NS + 2.0 * model.TURNOFF_NS;
    end

    always @(posedge inject) begin
        inject_rise   = $realtime;
        pulse_checked = 1'b0;
        low_reported  = 1'b0;
    end

    always @(negedge inject) begin
        inject_fall   = $realtime;
        idle_reported = 1'b0;
    end

    always #0.25 begin
        if (inject === 1'b1 && $realtime - inject_rise >= settle_ns) begin
            if (!pulse_checked) pulses_checked++;
            pulse_checked = 1'b1;
            if (!(out_a > 0.5 * held_a) && !low_reported) begin
                low_reported = 1'b1;
                fail($sformatf("out current %.3f mA during injection, held value %.3f mA",
                               out_a * 1.0e3, held_a * 1.0e3));
            end
        end

        if (inject === 1'b0 && $realtime - inject_fall >= release_ns) begin
            idle_checks++;
            if (!(out_a < 0.05 * held_a && out_a > -0.05 * held_a) && !idle_reported) begin
                idle_reported = 1'b1;
                fail($sformatf("out current %.3f mA while idle", out_a * 1.0e3));
            end
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus helpers
    // -------------------------------------------------------------------------

    task automatic idle(input int cycles);
        repeat (cycles) @(negedge clk);
    endtask

    task automatic apply_reset(input int cycles, input int on, input int ramp);
        @(negedge clk);
        rst_n       = 1'b0;
        on_cycles   = on;
        ramp_cycles = ramp;
        idle(cycles);
        rst_n = 1'b1;
    endtask

    task automatic wait_reset_block;
        idle(SYNC_CYCLES + RESET_BLOCK_CYCLES + 2);
    endtask

    // Reset edges fall between clock edges and samples, at 0.15 ns plus a
    // whole number of 0.1 ns steps after a falling clock edge.
    task automatic off_edge_delay;
        #(0.15 + ($unsigned($random(seed)) % 45) * 0.1);
    endtask

    // Called on the falling edge at or just before the release of rst_n,
    // with a request already high. The fire must come on the rising edge
    // after the synchroniser and the reset block, and not one sooner.
    task automatic expect_first_fire(input string label);
        idle(SYNC_CYCLES + RESET_BLOCK_CYCLES - 1);
        expect_outputs(3'b000, {label, ", last blocked cycle"});
        idle(1);
        expect_outputs(3'b110, {label, ", first fire"});
    endtask

    typedef enum int {PWR_EN, INJECT, AWAKE} output_t;

    function automatic logic pick(input output_t which);
        case (which)
            PWR_EN:  return pwr_en;
            INJECT:  return inject;
            default: return awake;
        endcase
    endfunction

    // Bounded wait for a level on an output; a timeout is a failure.
    task automatic wait_for(input output_t which, input bit level, input int limit);
        for (int i = 0; i < limit; i++) begin
            @(negedge clk);
            #1;
            if (pick(which) === level) return;
        end
        fail($sformatf("%s never reached %b within %0d cycles", which.name(), level, limit));
    endtask

    task automatic expect_outputs(input logic [2:0] want, input string label);
        #1;
        if ({pwr_en, inject, awake} !== want)
            fail($sformatf("%s: pwr_en inject awake = %b%b%b, expected %b",
                           label, pwr_en, inject, awake, want));
    endtask

    task automatic wake_cycle(input int awake_cycles);
        @(negedge clk) wake_req = 1'b1;
        wait_for(AWAKE, 1'b1, 200);
        idle(awake_cycles);
        @(negedge clk) wake_req = 1'b0;
        wait_for(PWR_EN, 1'b0, 10);
    endtask

    // -------------------------------------------------------------------------
    // Directed cases
    // -------------------------------------------------------------------------

    task automatic case_nominal;
        apply_reset(4, 2, 16);
        wait_reset_block;
        wake_cycle(20);

        // wake inside the block window
        @(negedge clk) wake_req = 1'b1;
        idle(4);
        expect_outputs(3'b000, "wake inside block");
        wait_for(INJECT, 1'b1, FIRE_BLOCK_CYCLES);
        wait_for(AWAKE, 1'b1, 40);
        @(negedge clk) wake_req = 1'b0;
        wait_for(PWR_EN, 1'b0, 10);
        idle(70);
    endtask

    task automatic case_short_settings;
        apply_reset(3, 0, 0);
        wait_reset_block;
        repeat (3) begin
            wake_cycle(0);
            idle(5);
        end
        idle(70);
    endtask

    task automatic case_single_cycle;
        apply_reset(2, 1, 1);
        wait_reset_block;
        wake_cycle(3);
        idle(70);
    endtask

    task automatic case_long_settings;
        apply_reset(5, 15, 63);
        wait_reset_block;

        // sleep request before awake
        @(negedge clk) wake_req = 1'b1;
        wait_for(INJECT, 1'b1, 10);
        @(negedge clk) wake_req = 1'b0;
        wait_for(INJECT, 1'b0, 20);
        expect_outputs(3'b100, "sleep deferred");
        wait_for(AWAKE, 1'b1, 70);
        wait_for(PWR_EN, 1'b0, 3);

        // a 63-cycle ramp leaves the rest of the block to wait out
        @(negedge clk) wake_req = 1'b1;
        wait_for(INJECT, 1'b1, FIRE_BLOCK_CYCLES - 63 + SYNC_CYCLES + 2);
        @(negedge clk) wake_req = 1'b0;
        wait_for(PWR_EN, 1'b0, 120);
        idle(70);
    endtask

    task automatic case_reset_from_idle;
        apply_reset(3, 2, 8);
        wake_req = 1'b1;
        expect_first_fire("reset from idle");
        wait_for(AWAKE, 1'b1, 20);
        @(negedge clk) wake_req = 1'b0;
        wait_for(PWR_EN, 1'b0, 5);

        // test_hold held through a reset
        @(negedge clk) test_hold = 1'b1;
        idle(10);
        rst_n = 1'b0;
        idle(2);
        rst_n = 1'b1;
        expect_first_fire("reset under test_hold");
        idle(20);
        expect_outputs(3'b110, "test_hold after reset");
        @(negedge clk) test_hold = 1'b0;
        wait_for(AWAKE, 1'b1, 20);
        wait_for(PWR_EN, 1'b0, 5);
        idle(70);
    endtask

    task automatic case_reset_in_injection;
        apply_reset(2, 15, 1);
        wait_reset_block;

        // reset held over clock edges
        @(negedge clk) wake_req = 1'b1;
        wait_for(INJECT, 1'b1, 10);
        idle(3);
        rst_n = 1'b0;
        #0.5;
        if ({pwr_en, inject, awake} !== 3'b000)
            fail("reset did not clear outputs at once");
        idle(3);
        rst_n = 1'b1;
        expect_first_fire("reset in injection");

        // reset pulse between two samples, released before the rising edge
        idle(2);
        #1.3 rst_n = 1'b0;
        #0.9 rst_n = 1'b1;
        expect_first_fire("short reset in injection");

        wait_for(AWAKE, 1'b1, 30);
        @(negedge clk) wake_req = 1'b0;
        wait_for(PWR_EN, 1'b0, 5);
        idle(70);
    endtask

    task automatic case_reset_in_ramp;
        apply_reset(3, 2, 40);
        wait_reset_block;

        // reset early in the ramp
        @(negedge clk) wake_req = 1'b1;
        wait_for(INJECT, 1'b1, 10);
        wait_for(INJECT, 1'b0, 10);
        idle(4);
        rst_n = 1'b0;
        idle(2);
        rst_n = 1'b1;
        expect_first_fire("reset in ramp");

        // reset while awake, late in the fire block
        wait_for(AWAKE, 1'b1, 60);
        idle(60);
        expect_outputs(3'b101, "awake before reset");
        rst_n = 1'b0;
        idle(1);
        rst_n = 1'b1;
        expect_first_fire("reset while awake");

        @(negedge clk) wake_req = 1'b0;
        wait_for(AWAKE, 1'b1, 60);
        wait_for(PWR_EN, 1'b0, 5);
        idle(70);
    endtask

    task automatic case_test_hold;
        apply_reset(4, 1, 5);
        wait_reset_block;

        @(negedge clk) test_hold = 1'b1;
        idle(SYNC_CYCLES + 1);
        expect_outputs(3'b110, "test_hold asserted");
        idle(200);
        expect_outputs(3'b110, "test_hold held");
        @(negedge clk) test_hold = 1'b0;
        wait_for(INJECT, 1'b0, 5);
        expect_outputs(3'b100, "test_hold released");
        wait_for(AWAKE, 1'b1, 10);
        wait_for(PWR_EN, 1'b0, 3);

        // test_hold inside the block window waits for it
        @(negedge clk) test_hold = 1'b1;
        idle(10);
        expect_outputs(3'b000, "test_hold inside block");
        wait_for(INJECT, 1'b1, FIRE_BLOCK_CYCLES);

        // wake_req under test_hold, then released
        @(negedge clk) wake_req = 1'b1;
        idle(30);
        expect_outputs(3'b110, "test_hold with wake_req");
        @(negedge clk) test_hold = 1'b0;
        wait_for(AWAKE, 1'b1, 20);
        expect_outputs(3'b101, "awake after test_hold");
        @(negedge clk) wake_req = 1'b0;
        wait_for(PWR_EN, 1'b0, 5);
        idle(70);
    endtask

    task automatic case_request_in_ramp;
        apply_reset(3, 2, 40);
        wait_reset_block;

        // request dropped and raised again during the ramp
        @(negedge clk) wake_req = 1'b1;
        wait_for(INJECT, 1'b1, 10);
        wait_for(INJECT, 1'b0, 10);
        idle(5);
        wake_req = 1'b0;
        idle(10);
        expect_outputs(3'b100, "request dropped in ramp");
        wake_req = 1'b1;
        wait_for(AWAKE, 1'b1, 40);
        idle(20);
        expect_outputs(3'b101, "awake after request in ramp");

        // request dropped in the ramp and not raised again
        @(negedge clk) wake_req = 1'b0;
        wait_for(PWR_EN, 1'b0, 10);
        @(negedge clk) wake_req = 1'b1;
        wait_for(INJECT, 1'b1, FIRE_BLOCK_CYCLES);
        wait_for(INJECT, 1'b0, 10);
        idle(3);
        wake_req = 1'b0;
        wait_for(AWAKE, 1'b1, 45);
        wait_for(PWR_EN, 1'b0, 5);

        // test_hold in the ramp waits for the block, then fires again
        @(negedge clk) wake_req = 1'b1;
        wait_for(INJECT, 1'b1, FIRE_BLOCK_CYCLES);
        wait_for(INJECT, 1'b0, 10);
        idle(5);
        test_hold = 1'b1;
        idle(10);
        expect_outputs(3'b100, "test_hold in ramp");
        wait_for(INJECT, 1'b1, FIRE_BLOCK_CYCLES);
        idle(20);
        expect_outputs(3'b110, "test_hold after the block");
        @(negedge clk) test_hold = 1'b0;
        wait_for(AWAKE, 1'b1, 50);
        @(negedge clk) wake_req = 1'b0;
        wait_for(PWR_EN, 1'b0, 5);
        idle(70);
    endtask

    // -------------------------------------------------------------------------
    // Random traffic, fixed seed
    // -------------------------------------------------------------------------

    // Asserted anywhere in a cycle and held for part of a cycle to a few.
    // Half the resets wait for a ramp first, which random requests alone
    // seldom meet.
    task automatic random_reset;
        if ($unsigned($random(seed)) % 2 == 0) begin
            for (int i = 0; i < 200 && {pwr_en, inject, awake} !== 3'b100; i++)
                @(negedge clk);
            idle($unsigned($random(seed)) % ramp_limit());
        end
        off_edge_delay;
        rst_n = 1'b0;
        repeat (1 + $unsigned($random(seed)) % 4) @(negedge clk);
        off_edge_delay;
        rst_n = 1'b1;
    endtask

    task automatic case_random(input int rounds);
        for (int round = 0; round < rounds; round++) begin
            apply_reset(1 + $unsigned($random(seed)) % 6,
                        $unsigned($random(seed)) % 16,
                        $unsigned($random(seed)) % 64);
            for (int step = 0; step < 60; step++) begin
                idle(1 + $unsigned($random(seed)) % 40);
                if ($unsigned($random(seed)) % 10 == 0) random_reset;
                wake_req = $random(seed);
                if ($unsigned($random(seed)) % 8 == 0) test_hold = ~test_hold;
            end
            test_hold = 1'b0;
            wake_req  = 1'b0;
            idle(150);
        end
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        $timeformat(-9, 1, " ns", 0);
        rst_n       = 1'b0;
        wake_req    = 1'b0;
        test_hold   = 1'b0;
        on_cycles   = 4'd2;
        ramp_cycles = 6'd16;
        #1;
        if ({pwr_en, inject, awake} !== 3'b000) fail("outputs not cleared by reset");
        if (!(held_a > 0.0) || !(settle_ns >= 0.0) || !(release_ns > 0.0))
            fail($sformatf("model parameters unusable: held %g A, settle %g ns, release %g ns",
                           held_a, settle_ns, release_ns));

        case_nominal;
        case_short_settings;
        case_single_cycle;
        case_long_settings;
        case_reset_from_idle;
        case_reset_in_injection;
        case_reset_in_ramp;
        case_test_hold;
        case_request_in_ramp;
        case_random(12);

        if (pulses_checked == 0) fail("out current never checked during injection");
        if (idle_checks == 0)    fail("out current never checked while idle");
        if (resets_in_injection < 2 || resets_in_ramp < 2)
            fail($sformatf("too few resets met a fire: %0d in injection, %0d in the ramp",
                           resets_in_injection, resets_in_ramp));
        $display("pulses_checked = %0d", pulses_checked);
        $display("resets_in_injection = %0d", resets_in_injection);
        $display("resets_in_ramp = %0d", resets_in_ramp);

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
