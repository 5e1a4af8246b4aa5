`timescale 1ns / 1ps

module controller (
    input  logic       clk_i,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic       clk_q,
    /* verilator lint_on UNUSEDSIGNAL */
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
    output logic       locked,
    output logic       data,
    output logic       data_valid
);

    localparam int QUIET_PERIODS = 16;
    localparam int GUARD_PERIODS = 8;
    // 8 prescaler cycles outlast a reference period while clk_i stays below 600 MHz
    localparam int STRETCH_CYCLES = 8;

    typedef enum logic [2:0] {
        OFF     = 3'd0,
        ACQUIRE = 3'd1,
        SETTLE  = 3'd2,
        OPEN    = 3'd3,
        RECEIVE = 3'd4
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

    // aligned start of the divide by 4
    // The divider waits for a reference edge and starts so that its first
    // rising edge leads the next reference edge by less than a prescaler
    // cycle. Started at a random phase, it would let the pump run for up to a
    // whole reference period and kick the VCO by tens of MHz.
    logic [2:0] ref_seen;
    logic       ref_rise;
    logic       started;
    logic [1:0] div_count;

    always_ff @(posedge clk_i or negedge clk_rst_n)
        if (!clk_rst_n) ref_seen <= 3'b000;
        else            ref_seen <= {ref_seen[1:0], ref_clk};
    assign ref_rise = ref_seen[1] & ~ref_seen[2];

    always_ff @(posedge clk_i or negedge clk_rst_n)
        if (!clk_rst_n)    started <= 1'b0;
        else if (ref_rise) started <= 1'b1;

    // preset 1 puts the first rising edge three cycles after the edge that
    // found the reference high
    always_ff @(posedge clk_i or negedge clk_rst_n)
        if (!clk_rst_n)    div_count <= 2'd0;
        else if (started)  div_count <= div_count + 2'd1;
        else if (ref_rise) div_count <= 2'd1;
    assign div = div_count[1];

    // up and dn sampling
    // The PFD pulses are sampled once per clk_i period, so only a phase error
    // that outlasts a prescaler cycle (3.1 ns at 325 MHz) is seen. The lock
    // detector built on it is a coarse frequency check, not a phase check.
    // Each hit is stretched so that the reference domain cannot miss it.
    logic [1:0] pulse_sync;
    logic [3:0] stretch;
    logic       activity_clk;

    always_ff @(posedge clk_i or negedge clk_rst_n)
        if (!clk_rst_n) pulse_sync <= 2'b00;
        else            pulse_sync <= {pulse_sync[0], up | dn};

    always_ff @(posedge clk_i or negedge clk_rst_n)
        if (!clk_rst_n)          stretch <= '0;
        else if (pulse_sync[1])  stretch <= 4'(STRETCH_CYCLES);
        else if (stretch != '0)  stretch <= stretch - 4'd1;

    always_ff @(posedge clk_i or negedge clk_rst_n)
        if (!clk_rst_n) activity_clk <= 1'b0;
        else            activity_clk <= pulse_sync[1] | (stretch != '0);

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
    state_t     state, state_next;
    logic [8:0] count, count_next;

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
                if (activity || !loop_closed)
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
    // period later. On opening, loop_closed falls first and cp_en a period
    // later. The pump parks its output while disabled, which must never reach
    // a closed hold gate.
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            pd          <= 1'b1;
            loop_closed <= 1'b0;
            cp_en       <= 1'b0;
            mute        <= 1'b1;
            locked      <= 1'b0;
        end else begin
            pd          <= state == OFF;
            loop_closed <= (state == ACQUIRE || state == SETTLE) && cp_en;
            cp_en       <= ((state == ACQUIRE || state == SETTLE) && running)
                           || (state == OPEN && count == '0);
            mute        <= state != RECEIVE;
            locked      <= state == SETTLE || state == OPEN || state == RECEIVE;
        end

    // bit decisions
    // The phase sampler on both edges of clk_i and clk_q, and the decisions
    // framed by bit_tick, are not in this cut. Both outputs are held low.
    assign data       = 1'b0;
    assign data_valid = 1'b0;

endmodule
