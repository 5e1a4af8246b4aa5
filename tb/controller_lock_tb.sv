`timescale 1ns / 1fs

module controller_lock_tb;

    localparam real F_VCO_MHZ = 5200.0;
    localparam realtime T_REF = 1.0e3 / 81.25;
    localparam realtime REF_START = 3.0;
    localparam realtime VCO_START = 20.0;
    // from either PFD input to up and dn at the controller
    localparam realtime PFD_DELAY = 0.15;
    localparam int QUIET_PERIODS = 16;
    localparam int GUARD_PERIODS = 8;

    // sampled output bits
    localparam int PD = 5, LOOP = 4, CP = 3, MUTE = 2, LOCK = 1, PFD = 0;

    // state register codes
    localparam logic [2:0] ACQUIRE = 3'd1, SETTLE = 3'd2, CHECK = 3'd5;

    logic       clk_i = 1'b0, clk_q = 1'b0, ref_clk = 1'b0;
    logic       up = 1'b0, dn = 1'b0, en = 1'b0, rst_n = 1'b1, bit_tick = 1'b0;
    logic [1:0] settle = 2'd0;
    wire        div, loop_closed, cp_en, mute, pd, pfd_en, locked, data, data_valid;

    controller dut (.*);

    int failures = 0;
    int unknown_outputs = 0;
    int period = 0;

    // case settings
    real     offset_mhz = 0.0;
    real     pull_mhz = 0.0;
    realtime clock_lead = 1.0;
    realtime div_delay = 0.15;
    realtime reset_pulse = 0.2;

    // two steps of the divided phase over the quiet and settle periods, since
    // the detector lets the phase spread by one step
    function automatic real resolvable_mhz(input int code);
        return 2.0 * F_VCO_MHZ / 16.0 / real'(QUIET_PERIODS + (32 << code));
    endfunction

    // reference, each edge placed from time zero so that rounding never accumulates
    initial begin
        longint edges;
        edges = 0;
        forever begin
            #(REF_START + real'(edges) * T_REF / 2.0 - $realtime);
            ref_clk = ~ref_clk;
            edges++;
        end
    end

    realtime last_ref = -1.0;

    always @(posedge ref_clk) begin
        period++;
        last_ref = $realtime;
    end

    // tri-state phase detector
    // Each input edge sets its flip-flop, and both are cleared reset_pulse
    // after both are set, so an edge that arrives during the reset is lost.
    // pfd_en low holds both cleared. div reaches the detector div_delay late,
    // and both outputs reach the controller PFD_DELAY late.
    logic div_at_pfd = 1'b0;
    logic up_state = 1'b0, dn_state = 1'b0;
    wire  both = up_state & dn_state;

    always @(div) div_at_pfd <= #(div_delay) div;

    // lost divider edge
    // With drop_armed set, the divider edge of the last period before check
    // never reaches the detector, as when the co-simulation lost one, so up
    // stays asserted until pfd_en falls.
    bit      drop_armed = 1'b0;
    bit      drop_pending = 1'b0;
    int      dropped_period = -1;
    realtime dropped_ref = -1.0;
    logic [3:0] dropped_retime = 'x;

    always @(posedge ref_clk) if (pfd_en === 1'b1) up_state = 1'b1;

    always @(posedge div_at_pfd)
        if (drop_pending) begin
            drop_pending = 1'b0;
            dropped_period = period;
            dropped_ref = last_ref;
            dropped_retime = dut.retime;
        end else if (pfd_en === 1'b1)
            dn_state = 1'b1;

    always @(posedge both) begin
        #(reset_pulse);
        up_state = 1'b0;
        dn_state = 1'b0;
    end

    always @(negedge pfd_en) begin
        up_state = 1'b0;
        dn_state = 1'b0;
    end

    // longest up pulse since the drop was armed
    realtime up_set = -1.0;
    realtime up_longest = 0.0;

    always @(posedge up_state) up_set = $realtime;
    always @(negedge up_state)
        if (up_set >= 0 && $realtime - up_set > up_longest) up_longest = $realtime - up_set;

    // tail_swing delays the end of up in two periods of every four, as supply
    // ripple moves it at the slow corners
    realtime tail_swing = 0.0;

    always @(up_state) up <= #(up_state || period % 4 < 2 ? PFD_DELAY : PFD_DELAY + tail_swing) up_state;
    always @(dn_state) dn <= #(PFD_DELAY) dn_state;

    // pump charge into the closed loop, as time of up less time of dn since
    // it was last taken
    realtime pump_time = 0.0;
    realtime pump_since = 0.0;
    int      pump_level = 0;

    always @(up_state or dn_state or loop_closed) begin
        pump_time += real'(pump_level) * ($realtime - pump_since);
        pump_since = $realtime;
        pump_level = loop_closed === 1'b1 ? int'(up_state) - int'(dn_state) : 0;
    end

    function automatic realtime take_pump();
        realtime taken;
        taken = pump_time + real'(pump_level) * ($realtime - pump_since);
        pump_time = 0.0;
        pump_since = $realtime;
        return taken;
    endfunction

    // vco and prescaler
    // The VCO runs at 5.2 GHz + offset_mhz, and at pull_mhz more or less
    // while up or dn is high. With pull_mhz at zero it holds its frequency
    // whatever the pump does, as with vctrl at a rail, and otherwise the loop
    // pulls its phase to a static error that offset_mhz sets. It starts
    // VCO_START after pd falls, its clk_i edges clock_lead before the
    // reference edges, and stops when pd rises. clk_q lags clk_i by a quarter
    // period, and each edge is placed from the last one's exact time.
    always begin
        realtime next, quarter;
        longint edges;

        wait (pd === 1'b0);
        #VCO_START;
        @(posedge ref_clk);
        quarter = 16.0e3 / (F_VCO_MHZ + offset_mhz) / 4.0;
        next = $realtime + 4.0 * quarter - clock_lead;
        void'(take_pump());
        edges = 0;
        while (pd === 1'b0) begin
            #(next - $realtime);
            if (pd !== 1'b0) break;
            case (edges % 4)
                0: clk_i = 1'b1;
                1: clk_q = 1'b1;
                2: clk_i = 1'b0;
                3: clk_q = 1'b0;
            endcase
            edges++;
            next += quarter - pull_mhz / (F_VCO_MHZ + offset_mhz) * take_pump();
        end
        clk_i = 1'b0;
        clk_q = 1'b0;
    end

    // output events by reference period
    logic [5:0] sampled = 'x;
    int rise[6];
    int fall[6];

    always @(negedge ref_clk) begin
        logic [5:0] now;
        #0.05;
        now = {pd, loop_closed, cp_en, mute, locked, pfd_en};
        for (int i = 0; i < 6; i++) begin
            if (now[i] === 1'b1 && sampled[i] === 1'b0) rise[i] = period;
            if (now[i] === 1'b0 && sampled[i] === 1'b1) fall[i] = period;
        end
        sampled = now;
    end

    // unknown outputs
    wire [8:0] outputs = {div, loop_closed, cp_en, mute, pd, pfd_en, locked, data, data_valid};
    bit monitoring = 1'b0;

    always @(negedge ref_clk or posedge clk_i or negedge clk_i)
        if (monitoring && $isunknown(outputs)) begin
            unknown_outputs++;
            if (unknown_outputs <= 5) $display("FAIL unknown output %b at %0t", outputs, $time);
        end

    // settle runs, read from the state register
    // Entries into settle show that the phase held through the quiet count
    // and then moved, which is the case the detector exists for.
    int settle_entries = 0;
    int settle_longest = 0;
    int settle_run = 0;

    always @(negedge ref_clk)
        if (dut.state == SETTLE) begin
            if (settle_run == 0) settle_entries++;
            settle_run++;
            if (settle_run > settle_longest) settle_longest = settle_run;
        end else
            settle_run = 0;

    // the drop is armed on the falling edge before the rising edge that ends settle
    always @(negedge ref_clk)
        if (drop_armed && dut.state == SETTLE && dut.count == dut.settle_periods - 9'd1) begin
            drop_armed = 1'b0;
            drop_pending = 1'b1;
            up_longest = 0.0;
        end

    // returns from check to acquire, and the edge and time at which the
    // first one acted
    int      check_returns = 0;
    int      return_period = -1;
    realtime return_ref = -1.0;
    logic [2:0] state_before = 3'd0;

    always @(negedge ref_clk) begin
        if (state_before == CHECK && dut.state == ACQUIRE) begin
            check_returns++;
            if (return_period < 0) begin
                return_period = period;
                return_ref = last_ref;
            end
        end
        state_before = dut.state;
    end

    // activity in the prescaler domain and as the state machine reads it,
    // first time after a lost edge
    realtime activity_clk_rose = -1.0;
    realtime activity_rose = -1.0;

    always @(posedge dut.activity_clk)
        if (dropped_ref >= 0 && activity_clk_rose < 0) activity_clk_rose = $realtime;

    always @(posedge dut.activity)
        if (dropped_ref >= 0 && activity_rose < 0) activity_rose = $realtime;

    // pfd_en may change only on a falling reference edge, and must be low
    // whenever lock is declared
    realtime last_ref_fall = -1.0;
    int      pfd_en_edges = 0;
    int      pfd_en_off_edge = 0;
    int      pfd_en_locked = 0;
    int      locked_samples = 0;
    int      pfd_en_after_return = -1;

    always @(negedge ref_clk) last_ref_fall = $realtime;

    always @(pfd_en)
        if (monitoring && !$isunknown(pfd_en)) begin
            pfd_en_edges++;
            if ($realtime != last_ref_fall || ref_clk !== 1'b0) pfd_en_off_edge++;
            if (pfd_en === 1'b1 && return_ref >= 0 && pfd_en_after_return < 0)
                pfd_en_after_return = int'(($realtime - return_ref) * 1.0e3);
        end

    always @(negedge ref_clk) begin
        #0.05;
        if (locked === 1'b1) begin
            locked_samples++;
            if (pfd_en !== 1'b0) pfd_en_locked++;
        end
    end

    task automatic next_period;
        @(negedge ref_clk);
        #0.1;
    endtask

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s", what);
    endtask

    // reference edge ahead of the divider edge, read at the controller
    realtime up_rose = 0.0, dn_rose = 0.0;

    always @(posedge up) up_rose = $realtime;
    always @(posedge dn) dn_rose = $realtime;

    // first divider edge against the reference edge before it
    realtime div_lag = -1.0;

    always @(posedge div)
        if (div_lag < 0 && last_ref >= 0) div_lag = $realtime - last_ref;

    // one enable
    // ratio is the VCO's offset in resolvable errors of the settle code, and
    // static_mhz an offset that a pulling loop turns into a static phase.
    // The divider's aligned start puts its first edge on the first clk_i or
    // clk_q edge after a reference edge, which clock_lead places, and the
    // path from that edge to dn is path.
    task automatic run_case(input string name, input int code, input real ratio, input real static_mhz,
                            input real pull, input realtime lead, input realtime path,
                            input realtime pulse, input bit expect_lock, input int periods);
        int closed, locked_periods, open_periods;
        realtime ahead;
        string result;

        settle = code;
        offset_mhz = ratio * resolvable_mhz(code) + static_mhz;
        pull_mhz = pull;
        clock_lead = lead;
        div_delay = path - PFD_DELAY;
        reset_pulse = pulse;
        settle_entries = 0;
        settle_longest = 0;
        ahead = 0.0;
        foreach (rise[i]) begin
            rise[i] = -1;
            fall[i] = -1;
        end

        next_period();
        div_lag = -1.0;
        en = 1'b1;
        for (int i = 0; i < 20 && loop_closed !== 1'b1; i++) next_period();
        if (loop_closed !== 1'b1) fail($sformatf("%s: loop never closed", name));
        $display("case %s: code=%0d first divider edge %0.3f ns after the reference", name, code, div_lag);
        if (div_lag < 0 || div_lag >= 4.0e3 / (F_VCO_MHZ + offset_mhz))
            fail($sformatf("%s: first divider edge not within a quarter cycle after the reference", name));

        // closed loop, until it opens or the case ends
        closed = 0;
        locked_periods = 0;
        open_periods = 0;
        while (closed < periods && loop_closed === 1'b1) begin
            if (locked !== 1'b0) locked_periods++;
            next_period();
            closed++;
        end
        while (closed < periods && !expect_lock) begin
            if (locked !== 1'b0) locked_periods++;
            if (loop_closed !== 1'b1) open_periods++;
            next_period();
            closed++;
        end

        if (expect_lock) begin
            if (loop_closed !== 1'b0)
                fail($sformatf("%s: loop still closed after %0d periods", name, closed));
            else begin
                ahead = dn_rose - up_rose;
                next_period();
                if (rise[LOCK] != fall[LOOP])
                    fail($sformatf("%s: locked rose in period %0d, the loop opened in %0d",
                                   name, rise[LOCK], fall[LOOP]));
                if (locked_periods != 0)
                    fail($sformatf("%s: locked high for %0d periods with the loop closed", name, locked_periods));
                if (closed < QUIET_PERIODS + (32 << code))
                    fail($sformatf("%s: opened %0d periods after closing", name, closed));
            end
            for (int i = 0; i < GUARD_PERIODS + 4 && mute !== 1'b0; i++) next_period();
            if (mute !== 1'b0 || fall[MUTE] - fall[LOOP] != GUARD_PERIODS)
                fail($sformatf("%s: not unmuted %0d periods after opening", name, GUARD_PERIODS));
            if (locked !== 1'b1) fail($sformatf("%s: locked low in receive", name));
            result = "locked";
        end else begin
            if (locked_periods != 0 || open_periods != 0)
                fail($sformatf("%s: %0d periods locked, %0d periods open with the VCO %0.3f MHz off",
                               name, locked_periods, open_periods, offset_mhz));
            if (settle_entries == 0)
                fail($sformatf("%s: settle never entered, so the phase test was not reached", name));
            if (settle_longest >= (32 << code))
                fail($sformatf("%s: settle lasted %0d periods", name, settle_longest));
            result = "held";
        end

        $display("case %s: code=%0d d_mhz=%+0.4f ratio=%+0.2f pull_mhz=%0.0f reset_ns=%0.2f closed_periods=%0d locked_periods=%0d open_periods=%0d settle_entries=%0d settle_longest=%0d result=%s",
                 name, code, offset_mhz, ratio, pull_mhz, reset_pulse, closed, locked_periods, open_periods,
                 settle_entries, settle_longest, result);
        if (expect_lock) $display("case %s: reference ahead at lock %+0.3f ns", name, ahead);

        // pd follows en at once, the other outputs once the state machine is off
        next_period();
        en = 1'b0;
        #0.001;
        if (pd !== 1'b1) fail($sformatf("%s: pd not high 1 ps after en fell", name));
        for (int i = 0; i < 8 && {loop_closed, cp_en, mute, locked, pfd_en} !== 5'b00100; i++) next_period();
        if ({loop_closed, cp_en, mute, locked, pfd_en} !== 5'b00100)
            fail($sformatf("%s: not off 8 periods after en fell", name));
        next_period();
    endtask

    // off frequency for at least a whole beat, so that every phase passes the
    // detector, plus two windows, and never under four windows
    function automatic int held_periods(input int code, input real ratio);
        int window, beat;
        window = QUIET_PERIODS + (32 << code);
        beat = int'(F_VCO_MHZ / (ratio * resolvable_mhz(code)));
        if (beat < 0) beat = -beat;
        return beat + 2 * window > 4 * window ? beat + 2 * window : 4 * window;
    endfunction

    // a divider edge lost in the last period with the detector enabled
    // The long up pulse must return check to acquire with the loop closed
    // and locked low, and lock must be declared later once the phase is
    // quiet. The edge at which the state machine acted, counted from the
    // reference edge of the lost period, is the latency that check must
    // cover.
    int latency_longest = 0;

    task automatic lost_edge_case(input string name, input realtime lead);
        int latency;
        realtime activity_clk_ns, activity_ns;

        dropped_period = -1;
        dropped_ref = -1.0;
        check_returns = 0;
        return_period = -1;
        return_ref = -1.0;
        activity_clk_rose = -1.0;
        activity_rose = -1.0;
        pfd_en_after_return = -1;
        drop_pending = 1'b0;
        drop_armed = 1'b1;

        run_case(name, 0, 0.0, 0.0, 500.0, lead, 0.3, 0.2, 1'b1, 600);

        latency = return_period - dropped_period;
        activity_clk_ns = activity_clk_rose - dropped_ref;
        activity_ns = activity_rose - dropped_ref;
        $display("case %s: lead_ns=%0.3f retime=%b up_ns=%0.3f activity_clk_ns=%0.3f activity_ns=%0.3f acted_edge=%0d returns=%0d pfd_en_back_ps=%0d",
                 name, lead, dropped_retime, up_longest, activity_clk_ns, activity_ns, latency, check_returns,
                 pfd_en_after_return);
        if (dropped_period < 0 || drop_armed || drop_pending)
            fail($sformatf("%s: no divider edge was dropped", name));
        else begin
            if (check_returns != 1)
                fail($sformatf("%s: %0d returns from check to acquire", name, check_returns));
            if (return_period < 0 || activity_rose < 0 || activity_clk_rose < 0)
                fail($sformatf("%s: activity never reached the state machine", name));
            if (latency > latency_longest) latency_longest = latency;
            if (up_longest < T_REF / 2.0 - 0.01 || up_longest > T_REF / 2.0 + 0.01)
                fail($sformatf("%s: up held %0.3f ns, not until the falling edge", name, up_longest));
            if (pfd_en_after_return != int'(T_REF / 2.0 * 1.0e3))
                fail($sformatf("%s: pfd_en back %0d ps after the edge that left check", name,
                               pfd_en_after_return));
            if (fall[LOOP] <= return_period)
                fail($sformatf("%s: the loop opened in period %0d, before the return in %0d", name,
                               fall[LOOP], return_period));
        end
    endtask

    initial begin
        #0.5 rst_n = 1'b0;
        #0.5 monitoring = 1'b1;
        #20 rst_n = 1'b1;
        next_period();

        for (int code = 0; code < 4; code++)
            $display("resolvable error, settle code %0d (%0d periods): %0.3f MHz",
                     code, 32 << code, resolvable_mhz(code));

        // held off frequency at 1.5 resolvable errors
        for (int code = 0; code < 4; code++) begin
            run_case("above_fast", code, 1.5, 0.0, 0.0, 1.0, 0.3, 0.2, 1'b0, held_periods(code, 1.5));
            run_case("above_slow", code, -1.5, 0.0, 0.0, 1.0, 0.3, 0.45, 1'b0, held_periods(code, 1.5));
        end

        // on frequency, with static phases either way and both pulse widths
        run_case("on_aligned", 0, 0.0, 0.0, 500.0, 1.0, 0.3, 0.2, 1'b1, 400);
        run_case("on_ref_ahead", 1, 0.0, -20.0, 500.0, 2.0, 0.3, 0.45, 1'b1, 400);
        run_case("on_ref_behind", 2, 0.0, 20.0, 500.0, 0.1, 0.3, 0.45, 1'b1, 400);
        run_case("on_slow_path", 3, 0.0, 0.0, 500.0, 2.5, 0.7, 0.45, 1'b1, 600);

        // up ends on either side of a sampling edge from period to period
        tail_swing = 0.06;
        run_case("on_tail_dither", 0, 0.0, 0.0, 500.0, 1.0, 0.3, 0.44, 1'b1, 400);
        tail_swing = 0.0;

        // a quarter of the resolvable error is below resolution, and lock is declared
        run_case("below_slow", 0, -0.25, 0.0, 0.0, 0.1, 0.3, 0.2, 1'b1, held_periods(0, 0.25));

        // a lost divider edge at clk_i phases across a whole cycle
        for (int i = 0; i < 8; i++)
            lost_edge_case($sformatf("lost_edge_%0d", i), (real'(i) + 0.5) * 16.0e3 / F_VCO_MHZ / 8.0);
        $display("activity latency = %0d", latency_longest);
        $display("check periods = %0d", dut.CHECK_PERIODS);
        if (dut.CHECK_PERIODS < latency_longest + 1)
            fail($sformatf("check lasts %0d periods against a latency of %0d", dut.CHECK_PERIODS, latency_longest));

        // pfd_en
        $display("pfd_en edges = %0d", pfd_en_edges);
        $display("pfd_en edges off a falling reference edge = %0d", pfd_en_off_edge);
        $display("locked samples = %0d", locked_samples);
        $display("pfd_en high with locked = %0d", pfd_en_locked);
        if (pfd_en_edges < 40 || locked_samples < 100)
            fail("too few pfd_en edges or locked samples checked");
        if (pfd_en_off_edge != 0) fail("pfd_en changed away from a falling reference edge");
        if (pfd_en_locked != 0) fail("pfd_en high in open or receive");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures + unknown_outputs);
        $finish;
    end

    // bound on simulated time
    initial begin
        #400us;
        $display("FAIL time limit reached");
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures + unknown_outputs + 1);
        $finish;
    end

endmodule
