// The 400 MHz sequencer of the mobdram macro, on both clock edges.
`timescale 1ns / 1ps

module mobdram_seq #(
    parameter int WAKE_CYCLES = 12        // cycles from pd's fall to awake, until the wake bench shows a shorter count
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sleep,             // power-down request, a level, taken between accesses
    input  logic       req,               // access request, held with write, addr and wdata until ack
    input  logic       write,
    input  logic [4:0] addr,
    input  logic [7:0] wdata,             // taken on a write only
    output logic       ack,               // high for the cycle after the edge that took the request
    output logic       pd,
    output logic       eq,
    output logic [3:0] ra,
    output logic       ca,
    output logic       wl_en,
    output logic       san_en,
    output logic       sap_en,
    output logic       wlb_en,
    output logic       csl_en,
    output logic       we,
    output logic [7:0] din,
    output logic       data_valid,        // a read's dout is correct, from half DATA_VALID_HALF to the next access
    output logic       row_ready,         // the row is restored, from half ROW_READY_HALF to the next access
    output logic       awake              // the wake count is complete and requests are taken
);

`include "mobdram_timing.svh"

    localparam int N = ACCESS_HALVES;
    localparam int CYCLES = N / 2;
    localparam int WW = (WAKE_CYCLES > 1) ? WAKE_CYCLES - 1 : 1;

    // Which clock edges a pin's level changes on, over an access and into the next one (or idle,
    // which holds the last half's level). side 0 is the rising edge (even halves), 1 the falling.
    function automatic bit changes_on(input logic [N-1:0] levels, input int side);
        bit found = 1'b0;
        for (int h = 0; h < N; h++)
            if (h % 2 == side && levels[h] != levels[(h + N - 1) % N])
                found = 1'b1;
        return found;
    endfunction

    // data_valid and row_ready rise at their half and fall at half 0 of the next access
    function automatic bit flag_on(input int half, input int side);
        return (side == 0) || (half % 2 == side);
    endfunction

    // reset synchroniser: assertion passes at once, release waits for two rising edges
    logic [1:0] rst_sync;
    logic       rst_q_n;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    assign rst_q_n = rst_sync[1];

    // ACCESS AND POWER STATE (rising edge)
    // The decision at each rising edge is start = may_q & req & !sleep: whatever the registers say
    // about it is prepared a cycle ahead in may_q, since at the slow library corner a cycle holds only
    // about six gates after a flip-flop (0.8 ns) and before the next one's setup. Each pin's next
    // level is a choice between its first half, its half in the next cycle and its idle level. The
    // cycle count is a thermometer code, so a pulse of a pin over cycles a to b - 1 is
    // th[a-1] & !th[b-1], two inputs, where a decoded count would need wide ORs (a four-input OR
    // alone takes 1.15 ns there).
    logic [CYCLES-1:0] th;          // thermometer: th[k] while cycle k or a later one of the access runs
    logic          held_q;          // an access runs past this rising edge
    logic          rd;              // the current or last access is a read
    logic          ran;             // an access has run since reset
    logic          pd_q;            // the pin; a flip-flop set by reset is slow (1.2 ns), so the logic
    logic          asleep;          // reads this copy of it, which reset sets synchronously
    logic          awake_q;
    logic          waking;
    logic [WW-1:0] wcnt;            // thermometer of the cycles since pd fell: wcnt[k] after k + 1 (no adder)
    logic          wake_done_q;     // this rising edge completes the wake count
    logic          ready_q;         // awake, or awake from this rising edge on
    logic          may_q;           // ready_q and no access runs past this rising edge

    logic          free;            // no access runs past this rising edge
    logic          cont;            // the access runs on past this rising edge
    logic          asked;           // a request, and no sleep, at the inputs
    logic          start;           // an access starts at this rising edge
    logic          held_n;          // an access runs past the next rising edge
    logic          rd_n;

    assign cont   = held_q;
    assign free   = !held_q;
    assign asked  = req && !sleep;
    assign start  = may_q && asked;
    assign held_n = start || (held_q && !th[CYCLES-2]);
    assign rd_n   = start ? !write : rd;

    // power state after this rising edge: power-down is entered and left only between accesses,
    // and sleep wins over a request
    logic          pd_n, awake_n, waking_n, wake_done_n, ready_n;
    logic [WW-1:0] wcnt_n;
    logic          wake_last;       // the count completes at the next rising edge, if it goes on
    assign wake_last = wcnt[WW-1];
    always_comb begin
        pd_n        = asleep;
        awake_n     = awake_q;
        waking_n    = waking;
        wcnt_n      = wcnt;
        wake_done_n = 1'b0;
        ready_n     = ready_q;
        if (free && sleep) begin
            pd_n     = 1'b1;
            awake_n  = 1'b0;
            waking_n = 1'b0;
            wcnt_n   = '0;
            ready_n  = 1'b0;
        end else if (free && asleep) begin
            pd_n        = 1'b0;
            waking_n    = 1'b1;
            wcnt_n      = WW'(1);
            wake_done_n = WAKE_CYCLES == 1;
            ready_n     = WAKE_CYCLES == 1;
        end else if (waking) begin
            if (wake_done_q) begin
                awake_n  = 1'b1;
                waking_n = 1'b0;
            end else begin
                wcnt_n      = (wcnt << 1) | WW'(1);
                wake_done_n = wake_last;
                ready_n     = wake_done_n;
            end
        end
    end

    // Outputs take reset at once (asynchronously). The state behind them is cleared synchronously,
    // at each rising edge while the synchroniser holds reset, which it does for two edges at least
    // after rst_n rises: a flip-flop without a reset leaves its clock 0.2 ns sooner at the slow corner.
    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n) begin
            pd_q    <= 1'b1;
            awake_q <= 1'b0;
            ack     <= 1'b0;
            ra      <= '0;
            ca      <= 1'b0;
            we      <= 1'b0;
            din     <= '0;
        end else begin
            pd_q    <= pd_n;
            awake_q <= awake_n;
            ack     <= start;
            if (start) begin
                ra <= addr[4:1];
                ca <= addr[0];
                we <= write;
            end
            if (start && write) din <= wdata;   // a read leaves din as it was: no toggles, and wdata may float
        end

    always_ff @(posedge clk)
        if (!rst_q_n) begin
            th          <= '0;
            held_q      <= 1'b0;
            rd          <= 1'b0;
            ran         <= 1'b0;
            waking      <= 1'b0;
            wcnt        <= '0;
            wake_done_q <= 1'b0;
            ready_q     <= 1'b0;
            may_q       <= 1'b0;
            asleep      <= 1'b1;
        end else begin
            th          <= start ? CYCLES'(1) : cont ? {th[CYCLES-2:0], 1'b1} : '0;
            held_q      <= held_n;
            rd          <= rd_n;
            if (start) ran <= 1'b1;
            waking      <= waking_n;
            wcnt        <= wcnt_n;
            wake_done_q <= wake_done_n;
            ready_q     <= ready_n;
            may_q       <= ready_n && !held_n;
            asleep      <= pd_n;
        end

    // The level of a pin in the half that starts at the next rising edge (odd 0) or at the falling
    // edge after it (odd 1): the access's first cycle, its next cycle, or idle. In the next cycle
    // (cycle c + 1 while th holds cycle c), a pulse over cycles a to b - 1 reads th[a-1] & !th[b-1].
    function automatic logic next_level(input logic [N-1:0] levels, input logic first, input logic go_on,
                                        input logic [CYCLES-1:0] now, input int odd);
        logic level = 1'b0;
        for (int a = 0; a < CYCLES; a++)
            if (levels[2 * a + odd] && (a == 0 || !levels[2 * a - 2 + odd])) begin
                logic term = (a == 0) ? 1'b1 : now[a - 1];
                for (int b = a + 1; b < CYCLES; b++)
                    if (!levels[2 * b + odd]) begin
                        term = term & !now[b - 1];
                        break;
                    end
                level = level | term;
            end
        if (first)      return levels[odd];
        else if (go_on) return level;
        else            return levels[N-1];
    endfunction

    // a status flag from half `from` on: the same choice, with the flag's level between accesses
    function automatic logic next_flag(input int from, input logic on, input logic first, input logic go_on,
                                       input logic [CYCLES-1:0] now, input int odd, input logic idle);
        logic level = 1'b0;
        for (int c = 1; c < CYCLES; c++)
            if (2 * c + odd >= from && 2 * (c - 1) + odd < from) level = now[c - 1];
        if (2 * 1 + odd >= from) level = 1'b1;
        if (first)      return on && odd >= from;
        else if (go_on) return on && level;
        else            return idle;
    endfunction

    assign pd    = pd_q;
    assign awake = awake_q;

    // MACRO PINS OF THE TIMING TABLE
    // pos_d: level of the half that starts at the next rising edge; odd_d: of the half after it
    mobdram_seq_pin #(.POS(changes_on(EQ_LEVELS, 0)), .NEG(changes_on(EQ_LEVELS, 1)), .INIT(EQ_LEVELS[N-1])) u_eq (
        .clk, .rst_n(rst_q_n), .q(eq),
        .pos_d(next_level(EQ_LEVELS, start, cont, th, 0)),
        .odd_d(next_level(EQ_LEVELS, start, cont, th, 1)));

    mobdram_seq_pin #(.POS(changes_on(WL_EN_LEVELS, 0)), .NEG(changes_on(WL_EN_LEVELS, 1)), .INIT(WL_EN_LEVELS[N-1])) u_wl_en (
        .clk, .rst_n(rst_q_n), .q(wl_en),
        .pos_d(next_level(WL_EN_LEVELS, start, cont, th, 0)),
        .odd_d(next_level(WL_EN_LEVELS, start, cont, th, 1)));

    mobdram_seq_pin #(.POS(changes_on(SAN_EN_LEVELS, 0)), .NEG(changes_on(SAN_EN_LEVELS, 1)), .INIT(SAN_EN_LEVELS[N-1])) u_san_en (
        .clk, .rst_n(rst_q_n), .q(san_en),
        .pos_d(next_level(SAN_EN_LEVELS, start, cont, th, 0)),
        .odd_d(next_level(SAN_EN_LEVELS, start, cont, th, 1)));

    mobdram_seq_pin #(.POS(changes_on(SAP_EN_LEVELS, 0)), .NEG(changes_on(SAP_EN_LEVELS, 1)), .INIT(SAP_EN_LEVELS[N-1])) u_sap_en (
        .clk, .rst_n(rst_q_n), .q(sap_en),
        .pos_d(next_level(SAP_EN_LEVELS, start, cont, th, 0)),
        .odd_d(next_level(SAP_EN_LEVELS, start, cont, th, 1)));

    mobdram_seq_pin #(.POS(changes_on(CSL_EN_LEVELS, 0)), .NEG(changes_on(CSL_EN_LEVELS, 1)), .INIT(CSL_EN_LEVELS[N-1])) u_csl_en (
        .clk, .rst_n(rst_q_n), .q(csl_en),
        .pos_d(next_level(CSL_EN_LEVELS, start, cont, th, 0)),
        .odd_d(next_level(CSL_EN_LEVELS, start, cont, th, 1)));

    mobdram_seq_pin #(.POS(changes_on(WLB_EN_LEVELS, 0)), .NEG(changes_on(WLB_EN_LEVELS, 1)), .INIT(WLB_EN_LEVELS[N-1])) u_wlb_en (
        .clk, .rst_n(rst_q_n), .q(wlb_en),
        .pos_d(next_level(WLB_EN_LEVELS, start, cont, th, 0)),
        .odd_d(next_level(WLB_EN_LEVELS, start, cont, th, 1)));

    // STATUS
    // data_valid: a read's level from half DATA_VALID_HALF on, held between accesses
    mobdram_seq_pin #(.POS(flag_on(DATA_VALID_HALF, 0)), .NEG(flag_on(DATA_VALID_HALF, 1)), .INIT(1'b0)) u_data_valid (
        .clk, .rst_n(rst_q_n), .q(data_valid),
        .pos_d(next_flag(DATA_VALID_HALF, rd_n, start, cont, th, 0, rd)),
        .odd_d(next_flag(DATA_VALID_HALF, rd_n, start, cont, th, 1, rd)));

    // row_ready: from half ROW_READY_HALF on, held between accesses; low after reset until an access ends
    mobdram_seq_pin #(.POS(flag_on(ROW_READY_HALF, 0)), .NEG(flag_on(ROW_READY_HALF, 1)), .INIT(1'b0)) u_row_ready (
        .clk, .rst_n(rst_q_n), .q(row_ready),
        .pos_d(next_flag(ROW_READY_HALF, 1'b1, start, cont, th, 0, ran)),
        .odd_d(next_flag(ROW_READY_HALF, 1'b1, start, cont, th, 1, ran)));

endmodule


// One output of the sequencer, straight from a flip-flop or the XOR of two.
// POS and NEG say on which clock edges the output changes. pos_d is the level wanted in the half
// that starts at the next rising edge, odd_d in the half that starts at the falling edge after it.
module mobdram_seq_pin #(
    parameter bit POS  = 1'b1,
    parameter bit NEG  = 1'b1,
    parameter bit INIT = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pos_d,
    input  logic odd_d,
    output logic q
);
    if (POS && NEG) begin : both_edges
        // q = rise ^ fall. rise toggles at a rising edge where the level changes from the odd half
        // that ends (odd_q) to pos_d. fall toggles at a falling edge where the level changes from
        // pos_d to odd_d: its next value is prepared at the rising edge before (fall_next), and the
        // falling edge only copies it. So each flip-flop changes only when q changes at its edge.
        // odd_q and fall_next drive no output: they are cleared synchronously (see mobdram_seq)
        logic rise, odd_q, fall_next, fall;
        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) rise <= INIT;
            else        rise <= rise ^ pos_d ^ odd_q;
        always_ff @(posedge clk)
            if (!rst_n) begin
                odd_q     <= INIT;
                fall_next <= 1'b0;
            end else begin
                odd_q     <= odd_d;
                fall_next <= fall_next ^ pos_d ^ odd_d;
            end
        always_ff @(negedge clk or negedge rst_n)
            if (!rst_n) fall <= 1'b0;
            else        fall <= fall_next;
        assign q = rise ^ fall;
    end else if (POS) begin : rising_edge
        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) q <= INIT;
            else        q <= pos_d;
    end else if (NEG) begin : falling_edge
        // the level of the coming odd half, prepared at the rising edge before it
        logic odd_q;
        always_ff @(posedge clk)
            if (!rst_n) odd_q <= INIT;
            else        odd_q <= odd_d;
        always_ff @(negedge clk or negedge rst_n)
            if (!rst_n) q <= INIT;
            else        q <= odd_q;
    end else begin : constant
        assign q = INIT;
    end
endmodule
