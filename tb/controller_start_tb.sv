`timescale 1ns / 1ps

module controller_start_tb;

    // exactly four prescaler periods in one reference period (81.27 and 325.1 MHz)
    localparam realtime REF_HALF = 6.152;
    localparam realtime CLK_QUARTER = REF_HALF / 8;
    localparam realtime VCO_START = 30.0;
    localparam realtime CLK_OFFSET = 1.0;
    localparam int OFFSET_STARTS = 12;
    localparam realtime LONG_PULSE = 5.0;
    localparam realtime SHORT_PULSE = 0.2;

    // sampled output bits
    localparam int PD = 5, LOOP = 4, CP = 3, MUTE = 2, LOCK = 1, PFD = 0;

    // The phase of a period is known once its divider window ends and the
    // pulse back to zero is a second phase change, so settle begins 21
    // periods after a long pulse. Settle is not visible at the outputs, so
    // the settle count is checked from that pulse to the fall of pfd_en.
    localparam int SETTLE_AFTER_PULSE = 21;
    localparam int CHECK_PERIODS = 5;

    logic       clk_i = 1'b0, clk_q = 1'b0, ref_clk = 1'b0;
    logic       up = 1'b0, dn = 1'b0, en = 1'b0, rst_n = 1'b1, bit_tick = 1'b0;
    logic [1:0] settle = 2'd0;
    wire        div, loop_closed, cp_en, mute, pd, pfd_en, locked, data, data_valid;

    controller dut (.*);

    int failures = 0;
    int unknown_outputs = 0;
    int period = 0;
    bit monitoring = 1'b0;

    task automatic check(input string what, input integer got, input integer want);
        if (got !== want) begin
            failures++;
            $display("FAIL %s: %0d, expected %0d", what, got, want);
        end else
            $display("ok   %s: %0d", what, got);
    endtask

    // reference
    always #REF_HALF ref_clk = ~ref_clk;

    // prescaler clocks
    // Like the VCO, they run only while pd is low, after a start-up delay,
    // and stop low when pd rises. clk_i rises clk_offset after a reference
    // edge.
    int clk_edges_in_off = 0;
    realtime clk_offset = CLK_OFFSET;

    always begin
        wait (pd === 1'b0);
        #VCO_START;
        @(posedge ref_clk);
        #clk_offset;
        while (pd === 1'b0) begin
            clk_i = 1'b1;
            #CLK_QUARTER clk_q = 1'b1;
            #CLK_QUARTER clk_i = 1'b0;
            #CLK_QUARTER clk_q = 1'b0;
            #CLK_QUARTER;
        end
    end

    always @(posedge clk_i)
        if (pd !== 1'b0) clk_edges_in_off++;

    // phase detector pulses
    // A long pulse spans a prescaler edge and must be seen. Long pulses
    // alternate between up and dn, starting with next_up. The short pair is
    // the PFD's reset pulse in lock, which ends before the next clk_i edge.
    // Periods are counted in the same block, so that last_long names its own
    // edge. The pulses come whenever pd is low, whatever pfd_en, so that
    // open and receive are shown to ignore them.
    int long_pulses = 0;
    int last_long = 0;
    bit next_up = 1'b1;

    always @(posedge ref_clk) begin
        period++;
        if (pd === 1'b0)
            if (long_pulses > 0) begin
                long_pulses--;
                last_long = period;
                if (next_up) up = 1'b1;
                else         dn = 1'b1;
                next_up = !next_up;
                #LONG_PULSE;
                up = 1'b0;
                dn = 1'b0;
            end else begin
                up = 1'b1;
                dn = 1'b1;
                #SHORT_PULSE;
                up = 1'b0;
                dn = 1'b0;
            end
    end

    // output events by reference period
    // Sampled just after the falling edge, so that a change is charged to the
    // period whose rising edge, or the falling edge that follows it, made it.
    // en is logged beside them as bit EN.
    localparam int EN = 6;
    logic [6:0] sampled = 'x;
    int rise[7];
    int fall[7];

    always @(negedge ref_clk) begin
        logic [6:0] now;
        #0.05;
        now = {en, pd, loop_closed, cp_en, mute, locked, pfd_en};
        for (int i = 0; i < 7; i++) begin
            if (now[i] === 1'b1 && sampled[i] === 1'b0) rise[i] = period;
            if (now[i] === 1'b0 && sampled[i] === 1'b1) fall[i] = period;
        end
        sampled = now;
    end

    // unknown outputs
    wire [8:0] outputs = {div, loop_closed, cp_en, mute, pd, pfd_en, locked, data, data_valid};

    always @(negedge ref_clk or posedge clk_i or negedge clk_i)
        if (monitoring && $isunknown(outputs)) begin
            unknown_outputs++;
            if (unknown_outputs <= 5) $display("FAIL unknown output %b at %0t", outputs, $time);
        end

    // divide by 4
    int clk_count = 0;
    int div_periods = 0;
    int div_wrong = 0;

    always @(posedge clk_i) clk_count++;

    // the first edge after a start ends the wait for the reference, not a period
    bit div_waiting = 1'b1;

    always @(posedge div) begin
        if (div_waiting)
            div_waiting = 1'b0;
        else if (clk_count != 0) begin
            div_periods++;
            if (clk_count != 4) div_wrong++;
        end
        clk_count = 0;
    end

    always @(negedge pd) begin
        clk_count = 0;
        div_waiting = 1'b1;
    end

    // divider edges against the reference edge before each
    // Every edge after the first must keep the first one's lag.
    realtime last_ref = -1.0;
    realtime div_lag = -1.0;
    realtime lag_min = 1.0e9, lag_max = -1.0;
    int div_off_phase = 0;

    always @(negedge pd) div_lag = -1.0;

    always @(posedge ref_clk) last_ref = $realtime;

    always @(posedge div)
        if (last_ref >= 0)
            if (div_lag < 0) begin
                div_lag = $realtime - last_ref;
                if (div_lag < lag_min) lag_min = div_lag;
                if (div_lag > lag_max) lag_max = div_lag;
            end else if ($realtime - last_ref > div_lag + 0.002 || $realtime - last_ref < div_lag - 0.002)
                div_off_phase++;

    // pd against en
    // pd must change at the very time of the en edge, not through the
    // reference domain
    realtime en_changed = -1.0, pd_changed = -1.0;

    always @(en) en_changed = $realtime;
    always @(pd) pd_changed = $realtime;

    task automatic set_en(input logic value);
        int ps;
        en = value;
        #0.001;
        ps = int'((pd_changed - en_changed) * 1.0e3);
        check(value ? "ps from en rising to pd low" : "ps from en falling to pd high", ps, 0);
        check(value ? "pd 1 ps after en rose" : "pd 1 ps after en fell", pd, !value);
    endtask

    task automatic expect_outputs(input string when, input logic [5:0] want);
        logic [5:0] now;
        now = {pd, loop_closed, cp_en, mute, locked, pfd_en};
        if (now !== want) begin
            failures++;
            $display("FAIL %s: pd loop_closed cp_en mute locked pfd_en = %b, expected %b", when, now, want);
        end else
            $display("ok   %s: pd loop_closed cp_en mute locked pfd_en = %b", when, now);
    endtask

    // the output log is read just after the falling edge that updates it
    task automatic next_period;
        @(negedge ref_clk);
        #0.1;
    endtask

    task automatic wait_periods(input int count);
        repeat (count) next_period();
    endtask

    // one enable from off to receive and back
    task automatic run_sequence(input logic [1:0] code, input bit relapse);
        int settle_periods, loop_falls, stray;

        settle_periods = 32 << code;
        settle = code;
        $display("settle code %0d, %0d periods", code, settle_periods);
        clk_edges_in_off = 0;
        foreach (rise[i]) begin
            rise[i] = -1000;
            fall[i] = -1000;
        end

        // off to acquire
        next_period();
        set_en(1'b1);
        next_period();
        check("periods from en to pd low", fall[PD] - rise[EN], 0);
        check("prescaler edges while pd was high", clk_edges_in_off, 0);
        expect_outputs("off, en not yet synchronised", 6'b000100);
        for (int i = 0; i < 8 && pfd_en !== 1'b1; i++) next_period();
        check("periods from en to pfd_en high", rise[PFD] - rise[EN], 2);
        expect_outputs("acquire, pump off until the divider runs", 6'b000101);
        for (int i = 0; i < 20 && loop_closed !== 1'b1; i++) next_period();
        check("loop_closed rises after cp_en by", rise[LOOP] - rise[CP], 1);
        check("first divider edge lags the reference by under a quarter cycle",
              div_lag >= 0 && div_lag < CLK_QUARTER, 1);
        expect_outputs("acquire", 6'b011101);

        // acquire with long pulses, a gap, and one stray pulse
        wait (clk_i === 1'b1);
        next_up = 1'b1;
        long_pulses = 20;
        wait (long_pulses == 0);
        wait_periods(10);
        expect_outputs("acquire after a 10-period gap", 6'b011101);
        next_up = 1'b0;
        long_pulses = 1;
        wait (long_pulses == 0);
        stray = last_long;
        wait_periods(18);
        expect_outputs("acquire 18 periods after the stray pulse", 6'b011101);

        // settle, which looks like acquire from outside until lock is declared
        wait_periods(SETTLE_AFTER_PULSE + 10 - 18);
        expect_outputs("settle", 6'b011101);

        // a pulse in settle restarts both counts
        if (relapse) begin
            next_up = 1'b1;
            long_pulses = 1;
            wait (long_pulses == 0);
            stray = last_long;
            for (int i = 0; i < settle_periods + 40 && pfd_en !== 1'b0; i++) next_period();
            check("periods from a pulse in settle to check", fall[PFD] - stray,
                  SETTLE_AFTER_PULSE + settle_periods);
        end

        // check, with the detector off and the loop still closed
        for (int i = 0; i < 300 && pfd_en !== 1'b0; i++) next_period();
        check("settle periods", fall[PFD] - stray - SETTLE_AFTER_PULSE, settle_periods);
        expect_outputs("check", 6'b011100);
        wait_periods(CHECK_PERIODS - 1);
        expect_outputs("check, last period", 6'b011100);

        // open, with lock declared
        for (int i = 0; i < 20 && loop_closed !== 1'b0; i++) next_period();
        loop_falls = fall[LOOP];
        check("periods from pfd_en low to the hold opening", loop_falls - fall[PFD], CHECK_PERIODS + 1);
        check("locked rises as the loop opens, periods apart", rise[LOCK] - loop_falls, 0);
        expect_outputs("open", 6'b001110);
        next_period();
        check("cp_en falls after loop_closed by", fall[CP] - loop_falls, 1);
        expect_outputs("open, pump off", 6'b000110);

        // receive, where pulses of any length must not close the loop
        for (int i = 0; i < 12 && mute !== 1'b0; i++) next_period();
        check("guard periods before unmute", fall[MUTE] - loop_falls, 8);
        expect_outputs("receive", 6'b000010);
        long_pulses = 12;
        wait (long_pulses == 0);
        wait_periods(30);
        expect_outputs("receive after long pulses", 6'b000010);
        check("data", data, 0);
        check("data_valid", data_valid, 0);

        // back to off
        next_period();
        set_en(1'b0);
        next_period();
        check("periods from en low to pd high", rise[PD] - fall[EN], 0);
        for (int i = 0; i < 8 && mute !== 1'b1; i++) next_period();
        check("periods from en low to off", rise[MUTE] - fall[EN], 3);
        expect_outputs("off", 6'b100100);
        wait_periods(4);
        check("div in off", div, 0);
    endtask

    // starts from pd high with clk_i moved across a whole cycle against the
    // reference, three offsets in each quarter
    int quarters_seen[4];
    int retime_seen[4];

    task automatic offset_start(input realtime offset);
        int quarter;

        clk_offset = offset;
        quarter = int'($floor(offset / CLK_QUARTER));
        quarters_seen[quarter]++;
        foreach (rise[i]) begin
            rise[i] = -1000;
            fall[i] = -1000;
        end
        next_period();
        set_en(1'b1);
        for (int i = 0; i < 30 && loop_closed !== 1'b1; i++) next_period();
        check($sformatf("loop closed, clk_i %0.3f ns after the reference", offset), loop_closed, 1);
        check("loop_closed rises after cp_en by", rise[LOOP] - rise[CP], 1);
        wait_periods(4);
        $display("clk_i %0.3f ns after the reference, quarter %0d: first divider edge %0.3f ns late, retime %b",
                 offset, quarter, div_lag, dut.retime);
        foreach (retime_seen[i])
            if (dut.retime[i] === 1'b1) retime_seen[i]++;
        check("first divider edge lags the reference by under a quarter cycle",
              div_lag >= 0 && div_lag < CLK_QUARTER, 1);
        next_period();
        set_en(1'b0);
        wait_periods(6);
        expect_outputs("off after an offset start", 6'b100100);
        clk_offset = CLK_OFFSET;
    endtask

    initial begin
        int start;

        // reset with the prescaler clocks stopped
        #0.5 rst_n = 1'b0;
        #0.5 monitoring = 1'b1;
        if ($isunknown(outputs)) begin
            unknown_outputs++;
            $display("FAIL unknown output %b in reset", outputs);
        end
        expect_outputs("reset, no clock edge yet", 6'b100100);
        check("div after reset", div, 0);
        check("data after reset", data, 0);
        check("data_valid after reset", data_valid, 0);
        wait_periods(3);
        rst_n = 1'b1;
        wait_periods(3);
        expect_outputs("off", 6'b100100);

        run_sequence(2'd0, 1'b1);
        run_sequence(2'd1, 1'b0);
        run_sequence(2'd2, 1'b0);
        run_sequence(2'd3, 1'b0);

        // asynchronous reset with the clocks running, released with en high
        settle = 2'd0;
        next_period();
        en = 1'b1;
        wait (clk_i === 1'b1);
        wait_periods(4);
        #1 rst_n = 1'b0;
        #1;
        expect_outputs("reset in acquire, before any clock edge", 6'b100100);
        check("div at reset", div, 0);
        wait_periods(2);
        rst_n = 1'b1;
        #0.001;
        check("ps from reset release to pd low", int'((pd_changed - $realtime + 0.001) * 1.0e3), 0);
        start = period;
        for (int i = 0; i < 10 && pfd_en !== 1'b1; i++) next_period();
        check("periods from reset release to pfd_en high", rise[PFD] - start, 5);
        expect_outputs("acquire after reset", 6'b000101);
        set_en(1'b0);
        wait_periods(6);
        expect_outputs("off again", 6'b100100);
        run_sequence(2'd0, 1'b0);

        for (int i = 0; i < OFFSET_STARTS; i++)
            offset_start((real'(i) + 0.5) * 4.0 * CLK_QUARTER / real'(OFFSET_STARTS));
        foreach (quarters_seen[i])
            check($sformatf("offset starts in quarter %0d", i), quarters_seen[i] > 0, 1);
        foreach (retime_seen[i])
            check($sformatf("offset starts with retime bit %0d", i), retime_seen[i] > 0, 1);

        check("divider edges off the start phase", div_off_phase, 0);
        check("divide-by-4 periods not 4 clk_i periods", div_wrong, 0);
        if (div_periods < 100) begin
            failures++;
            $display("FAIL only %0d div periods checked", div_periods);
        end
        $display("div_periods = %0d", div_periods);
        $display("first edge lag min = %0.3f ns, max = %0.3f ns", lag_min, lag_max);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures + unknown_outputs);
        $finish;
    end

    // bound on simulated time
    initial begin
        #100us;
        $display("FAIL time limit reached");
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures + unknown_outputs + 1);
        $finish;
    end

endmodule
