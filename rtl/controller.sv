`timescale 1ns / 1ps

module controller (
    input  logic       clk_i,
    input  logic       clk_q,
    input  logic       ref_clk,
    input  logic       up,
    input  logic       dn,
    input  logic       en,
    input  logic       rst_n,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic       bit_tick,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [1:0] settle,
    output logic       div,
    output logic       loop_closed,
    output logic       cp_en,
    output logic       mute,
    output logic       pd,
    output logic       pfd_en,
    output logic       locked,
    output logic       data,
    output logic       data_valid
);

    localparam int QUIET_PERIODS = 16;
    localparam int GUARD_PERIODS = 8;
    // A period's phase reaches the reference domain as activity three periods
    // after its reference edge, and the state machine acts on it at the fourth
    // edge (measured in tb/controller_lock_tb.sv). Check lasts one period more.
    localparam int CHECK_PERIODS = 5;
    // an event and 5 more prescaler cycles outlast a reference period while
    // clk_i stays below 480 MHz
    localparam int STRETCH_CYCLES = 5;
    // largest phase, in sampler steps, that still counts as quiet, and largest
    // spread of the phase since the last event
    localparam logic signed [5:0] QUIET_STEPS = 6'sd1;
    localparam logic signed [5:0] SPREAD_STEPS = 6'sd1;

    typedef enum logic [2:0] {
        OFF     = 3'd0,
        ACQUIRE = 3'd1,
        SETTLE  = 3'd2,
        OPEN    = 3'd3,
        RECEIVE = 3'd4,
        CHECK   = 3'd5
    } state_t;

    // reference domain reset and enable
    logic [1:0] ref_reset_sync;
    logic       ref_rst_n;
    logic [1:0] en_sync;
    logic       enabled;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_reset_sync <= 2'b00;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};
    assign ref_rst_n = ref_reset_sync[1];

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) en_sync <= 2'b00;
        else            en_sync <= {en_sync[0], en};
    assign enabled = en_sync[1];

    // power-down
    // pd follows the pins without the synchroniser, so that the core's
    // start-up counts from en. The state machine leaves off only on the
    // synchronised en, two or three reference periods later.
    // always_comb, not assign: it runs once at time zero after every flop
    // waits on its reset, so a pin held low from time zero still resets the
    // prescaler domain while its clocks are stopped.
    always_comb pd = !(rst_n && en);

    // prescaler domain reset
    // The divider and the sampler are held in reset while pd is high, because
    // clk_i stops with the VCO and would otherwise leave them in any state.
    logic       clk_arst_n;
    logic [1:0] clk_reset_sync;
    logic       clk_rst_n;

    assign clk_arst_n = rst_n & ~pd;

    always_ff @(posedge clk_i or negedge clk_arst_n)
        if (!clk_arst_n) clk_reset_sync <= 2'b00;
        else             clk_reset_sync <= {clk_reset_sync[0], 1'b1};
    assign clk_rst_n = clk_reset_sync[1];

    // phase sampler
    // ref, up and dn are sampled on both edges of clk_i and clk_q, 16 points
    // a divider period (0.77 ns at 325 MHz). Each sample gets a second flop,
    // a half period or more later, and the four samples of a clk_i cycle meet
    // in one register two clk_i edges after the first of them. With clk_q
    // lagging clk_i by a quarter, no path between the clock edges is shorter
    // than half a period.
    logic [2:0] rise_i_first, rise_i_second;
    logic [2:0] rise_q_first, rise_q_second;
    logic [2:0] fall_i_first, fall_i_second;
    logic [2:0] fall_q_first, fall_q_second;
    logic [3:0] cycle_ref_samples, cycle_up_samples, cycle_dn_samples;

    always_ff @(posedge clk_i or negedge clk_rst_n)
        if (!clk_rst_n) begin
            rise_i_first  <= 3'b000;
            rise_i_second <= 3'b000;
        end else begin
            rise_i_first  <= {ref_clk, up, dn};
            rise_i_second <= rise_i_first;
        end

    always_ff @(posedge clk_q or negedge clk_rst_n)
        if (!clk_rst_n) begin
            rise_q_first  <= 3'b000;
            rise_q_second <= 3'b000;
            fall_q_second <= 3'b000;
        end else begin
            rise_q_first  <= {ref_clk, up, dn};
            rise_q_second <= rise_q_first;
            fall_q_second <= fall_q_first;
        end

    always_ff @(negedge clk_i or negedge clk_rst_n)
        if (!clk_rst_n) begin
            fall_i_first  <= 3'b000;
            fall_i_second <= 3'b000;
        end else begin
            fall_i_first  <= {ref_clk, up, dn};
            fall_i_second <= fall_i_first;
        end

    always_ff @(negedge clk_q or negedge clk_rst_n)
        if (!clk_rst_n) fall_q_first <= 3'b000;
        else            fall_q_first <= {ref_clk, up, dn};

    always_ff @(posedge clk_i or negedge clk_rst_n)
        if (!clk_rst_n) begin
            cycle_ref_samples <= '0;
            cycle_up_samples  <= '0;
            cycle_dn_samples  <= '0;
        end else begin
            cycle_ref_samples <= {rise_i_second[2], rise_q_second[2], fall_i_second[2], fall_q_second[2]};
            cycle_up_samples  <= {rise_i_second[1], rise_q_second[1], fall_i_second[1], fall_q_second[1]};
            cycle_dn_samples  <= {rise_i_second[0], rise_q_second[0], fall_i_second[0], fall_q_second[0]};
        end

    // aligned start of the divide by 4
    // The divider waits for a reference edge and starts so that its first
    // rising edge lags the next reference edge by less than a quarter of a
    // prescaler cycle. A lag of up to a cycle lets the pump run for up to
    // 3 ns a period as the loop closes, which kicks vctrl by about 0.3 V and
    // doubles the time to lock. A first edge just ahead of the reference edge
    // is worse: the detector still holds the up of the edges before the
    // divider ran, so it would start a whole period out of step.
    //
    // The counter's MSB is retimed onto the clock edge of the first sample
    // point that saw the reference high, one reference period later. retime
    // is one-hot and changes only while every retimed copy is low, so div
    // cannot glitch, and it then holds until pd.
    logic [3:0] primed;
    logic       ref_high_before;
    logic       ref_found;
    logic [3:0] ref_quarter;
    logic       started;
    logic [3:0] retime;
    logic [1:0] div_count;
    logic [1:0] window_end;
    logic       div_fall_i, div_rise_q, div_fall_q;

    // samples reach cycle_ref_samples three edges after reset
    always_ff @(posedge clk_i or negedge clk_rst_n)
        if (!clk_rst_n) begin
            primed          <= '0;
            ref_high_before <= 1'b0;
        end else begin
            primed          <= {primed[2:0], 1'b1};
            ref_high_before <= |cycle_ref_samples;
        end

    // reference rise, a cycle with any sample high after one with none
    assign ref_found = primed[3] && !started && !ref_high_before && |cycle_ref_samples;

    always_comb
        casez (cycle_ref_samples)
            4'b1???: ref_quarter = 4'b1000;
            4'b01??: ref_quarter = 4'b0100;
            4'b001?: ref_quarter = 4'b0010;
            default: ref_quarter = 4'b0001;
        endcase

    always_ff @(posedge clk_i or negedge clk_rst_n)
        if (!clk_rst_n) begin
            started <= 1'b0;
            retime  <= 4'b0000;
        end else if (ref_found) begin
            started <= 1'b1;
            retime  <= ref_quarter;
        end

    // The samples of cycle k are decided at edge k + 3, so the MSB rises at
    // edge k + 4, or at k + 3 for the clk_q rise, which takes it through the
    // clk_i fall to keep every path half a period or longer.
    always_ff @(posedge clk_i or negedge clk_rst_n)
        if (!clk_rst_n)     div_count <= 2'd0;
        else if (started)   div_count <= div_count + 2'd1;
        else if (ref_found) div_count <= ref_quarter[2] ? 2'd2 : 2'd1;

    always_ff @(negedge clk_i or negedge clk_rst_n)
        if (!clk_rst_n) div_fall_i <= 1'b0;
        else            div_fall_i <= div_count[1];

    always_ff @(posedge clk_q or negedge clk_rst_n)
        if (!clk_rst_n) div_rise_q <= 1'b0;
        else            div_rise_q <= div_fall_i;

    always_ff @(negedge clk_q or negedge clk_rst_n)
        if (!clk_rst_n) div_fall_q <= 1'b0;
        else            div_fall_q <= div_count[1];

    assign div = |(retime & {div_count[1], div_rise_q, div_fall_i, div_fall_q});

    // a window ends a cycle later for the retimed outputs, which puts the
    // edge of div 2, 2.25, 1.5 or 1.75 cycles into it
    assign window_end = retime[3] ? 2'd3 : 2'd0;

    // net up samples of a cycle
    function automatic logic [2:0] ones(input logic [3:0] bits);
        return 3'(bits[0]) + 3'(bits[1]) + 3'(bits[2]) + 3'(bits[3]);
    endfunction

    logic signed [5:0] cycle_net;

    assign cycle_net = $signed({3'b000, ones(cycle_up_samples)}) - $signed({3'b000, ones(cycle_dn_samples)});

    // divided phase, one value a divider period
    // A window is the four cycles that end with div_count at window_end, so
    // that the pulses of a locked loop, which follow the rising edge of div,
    // sit near its middle. The phase is the count of up samples less dn samples: the
    // reset pulse, common to both, cancels, and what is left counts the
    // sample points between the reference and divider edges. The cycle's
    // place in the window is delayed two cycles to meet its samples.
    logic [1:0]        window_running, window_last;
    logic signed [5:0] phase_sum;
    logic signed [5:0] phase;
    logic signed [5:0] phase_low, phase_high;
    logic signed [5:0] low_next, high_next;
    logic              phase_valid;
    logic              phase_event;
    logic              quiet;

    always_ff @(posedge clk_i or negedge clk_rst_n)
        if (!clk_rst_n) begin
            window_running <= 2'b00;
            window_last    <= 2'b00;
        end else begin
            window_running <= {window_running[0], started};
            window_last    <= {window_last[0], started && div_count == window_end};
        end

    assign phase = phase_sum + cycle_net;

    // An event is a phase away from zero by more than QUIET_STEPS, or a phase
    // that takes the spread since the last event beyond SPREAD_STEPS. One step
    // of spread is allowed because the detector's pulses of a locked loop can
    // end next to a sampling edge, where supply ripple alone moves single
    // periods by one step (slow corners).
    always_comb begin
        low_next  = phase_valid && phase_low < phase ? phase_low : phase;
        high_next = phase_valid && phase_high > phase ? phase_high : phase;
        quiet     = phase <= QUIET_STEPS && phase >= -QUIET_STEPS
                    && high_next - low_next <= SPREAD_STEPS;
    end

    always_ff @(posedge clk_i or negedge clk_rst_n)
        if (!clk_rst_n) begin
            phase_sum   <= '0;
            phase_low   <= '0;
            phase_high  <= '0;
            phase_valid <= 1'b0;
            phase_event <= 1'b0;
        end else if (!window_running[1]) begin
            phase_sum   <= '0;
            phase_valid <= 1'b0;
            phase_event <= 1'b0;
        end else if (window_last[1]) begin
            phase_sum   <= '0;
            phase_low   <= quiet ? low_next : phase;
            phase_high  <= quiet ? high_next : phase;
            phase_valid <= 1'b1;
            phase_event <= !quiet;
        end else begin
            phase_sum   <= phase_sum + cycle_net;
            phase_event <= 1'b0;
        end

    // each event is stretched so that the reference domain cannot miss it
    logic [3:0] stretch;
    logic       activity_clk;

    always_ff @(posedge clk_i or negedge clk_rst_n)
        if (!clk_rst_n)          stretch <= '0;
        else if (phase_event)    stretch <= 4'(STRETCH_CYCLES);
        else if (stretch != '0)  stretch <= stretch - 4'd1;

    always_ff @(posedge clk_i or negedge clk_rst_n)
        if (!clk_rst_n) activity_clk <= 1'b0;
        else            activity_clk <= phase_event | (stretch != '0);

    // activity into the reference domain
    logic [1:0] activity_sync;
    logic       activity;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) activity_sync <= 2'b00;
        else            activity_sync <= {activity_sync[0], activity_clk};
    assign activity = activity_sync[1];

    // divider running, into the reference domain
    logic [1:0] started_sync;
    logic       running;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) started_sync <= 2'b00;
        else            started_sync <= {started_sync[0], started};
    assign running = started_sync[1];

    // settle code
    // settle[1:0] is a static pin setting and is not synchronised.
    logic [8:0] settle_periods;

    always_comb
        case (settle)
            2'd0:    settle_periods = 9'd32;
            2'd1:    settle_periods = 9'd64;
            2'd2:    settle_periods = 9'd128;
            default: settle_periods = 9'd256;
        endcase

    // state machine
    // Acquire moves to settle after 16 quiet periods with the loop closed,
    // and settle to check after the settle count. Check disables the detector
    // and keeps the loop closed with the pump idle until the phase of the last
    // enabled period has reached activity, then opens the loop. Any activity
    // restarts both counts, so lock is declared only on a phase that stayed
    // within one sampler step of zero, spreading by one step at most, for 16
    // plus the settle count periods.
    state_t     state, state_next;
    logic [8:0] count, count_next;
    logic       close_request;

    always_comb begin
        state_next = state;
        count_next = count + 9'd1;
        case (state)
            OFF:
                if (enabled) begin
                    state_next = ACQUIRE;
                    count_next = '0;
                end
            ACQUIRE:
                if (activity || !close_request)
                    count_next = '0;
                else if (count == 9'(QUIET_PERIODS - 1)) begin
                    state_next = SETTLE;
                    count_next = '0;
                end
            SETTLE:
                if (activity) begin
                    state_next = ACQUIRE;
                    count_next = '0;
                end else if (count == settle_periods - 9'd1) begin
                    state_next = CHECK;
                    count_next = '0;
                end
            CHECK:
                if (activity) begin
                    state_next = ACQUIRE;
                    count_next = '0;
                end else if (count == 9'(CHECK_PERIODS - 1)) begin
                    state_next = OPEN;
                    count_next = '0;
                end
            OPEN:
                if (count == 9'(GUARD_PERIODS - 1)) begin
                    state_next = RECEIVE;
                    count_next = '0;
                end
            RECEIVE:
                count_next = count;
            default: begin
                state_next = OFF;
                count_next = '0;
            end
        endcase
        if (!enabled) begin
            state_next = OFF;
            count_next = '0;
        end
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state <= OFF;
            count <= '0;
        end else begin
            state <= state_next;
            count <= count_next;
        end

    // registered outputs
    // The pump is enabled once the divider runs, and the hold gate closes a
    // period later. On opening, loop_closed falls first and cp_en half a
    // period later. The pump parks its output while disabled, which must never
    // reach a closed hold gate.
    logic closed_state;

    assign closed_state = state == ACQUIRE || state == SETTLE || state == CHECK;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            close_request <= 1'b0;
            cp_en         <= 1'b0;
            mute          <= 1'b1;
            locked        <= 1'b0;
        end else begin
            close_request <= closed_state && cp_en;
            cp_en         <= (closed_state && running) || (state == OPEN && count == '0);
            mute          <= state != RECEIVE;
            locked        <= state == OPEN || state == RECEIVE;
        end

    // The hold gate opens and the detector is enabled and disabled on the
    // falling reference edge, half a period away from the detector's pulses.
    // Opened on the rising edge, the gate turned off while the last pump pulse
    // still flowed.
    logic close_held;

    always_ff @(negedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            close_held <= 1'b0;
            pfd_en     <= 1'b0;
        end else begin
            close_held <= close_request;
            pfd_en     <= state == ACQUIRE || state == SETTLE;
        end

    assign loop_closed = close_request | close_held;

    // bit decisions, not in this cut
    // rule: phase relative to its value at bit_tick; a bit spans 812 or 813 periods (812.5), so each half-bit
    // sum takes 406 periods, the middle one of 813 dropped, and the bit is the sign of the second sum less the first
    assign data       = 1'b0;
    assign data_valid = 1'b0;

endmodule
