// Self-checking bench of mobdram_seq against the behavioural model of the macro.
`timescale 1ns / 1ps

module tb_seq;
`include "mobdram_timing.svh"

    parameter realtime CLK_NS = 2.5;      // the sequencer's 400 MHz clock, used on both edges
    parameter int WAKE_CYCLES = 12;
    parameter int SEED = 20261226;
    parameter int RANDOM_ACCESSES = 1200;

    localparam realtime HALF = CLK_NS / 2;
    localparam realtime DRIVE = 0.3;      // inputs change this long after a rising edge
    localparam int N = ACCESS_HALVES;

    // DUT AND MODEL
    logic clk = 1'b0, rst_n = 1'b0, sleep = 1'b0, req = 1'b0, write = 1'b0;
    logic [4:0] addr = '0;
    logic [7:0] wdata = '0;
    logic ack, pd, eq, ca, wl_en, san_en, sap_en, wlb_en, csl_en, we, data_valid, row_ready, awake;
    logic [3:0] ra;
    logic [7:0] din, dout;

    mobdram_seq #(.WAKE_CYCLES(WAKE_CYCLES)) dut (.*);

    mobdram_model model (.rst_n, .pd, .eq, .ra, .ca, .wl_en, .san_en, .sap_en, .wlb_en, .csl_en, .we, .din, .dout);

    always #(HALF) clk = ~clk;            // rising edges at HALF + k CLK_NS

    // FAILURES
    int failures = 0;
    int reads_checked = 0, reads_unknown = 0, accesses = 0, writes = 0;
    task automatic fail(input string what);
        failures++;
        if (failures <= 60) $display("%10.3f ns  bench: %s", $realtime, what);
    endtask

    // the rising edge at or just before time t
    function automatic realtime edge_at(input realtime t);
        return HALF + $floor((t - HALF + 0.001) / CLK_NS) * CLK_NS;
    endfunction

    // SCOREBOARD
    logic [7:0] expect_word [0:31];
    logic       known [0:31];
    initial for (int w = 0; w < 32; w++) known[w] = 1'b0;

    int      epoch = 0;                   // counts resets, so a cut access stops its checks
    realtime cur_t0 = -1.0e9;             // start edge of the current or last access
    logic    cur_write = 1'b0;
    logic [4:0] cur_addr = '0;
    logic [7:0] cur_data = '0, cur_expect = '0;
    logic    cur_known = 1'b0, cur_dv_seen = 1'b0;
    logic [7:0] last_din = '0;            // a read leaves din at the last write's data
    int      cur_epoch = -1;

    function automatic logic in_access(input realtime t);
        return cur_epoch == epoch && t >= cur_t0 && t < cur_t0 + N * HALF;
    endfunction

    task automatic check_access(input realtime t0, input logic wr, input logic [4:0] a, input logic [7:0] d,
                                input int ep);
        for (int h = 0; h < N; h++) begin
            #(t0 + h * HALF + HALF / 2 - $realtime);
            if (epoch != ep) return;
            if (eq !== EQ_LEVELS[h] || wl_en !== WL_EN_LEVELS[h] || san_en !== SAN_EN_LEVELS[h]
                    || sap_en !== SAP_EN_LEVELS[h] || csl_en !== CSL_EN_LEVELS[h] || wlb_en !== WLB_EN_LEVELS[h])
                fail($sformatf("half %0d: eq wl san sap csl wlb = %b%b%b%b%b%b, table %b%b%b%b%b%b", h,
                     eq, wl_en, san_en, sap_en, csl_en, wlb_en, EQ_LEVELS[h], WL_EN_LEVELS[h],
                     SAN_EN_LEVELS[h], SAP_EN_LEVELS[h], CSL_EN_LEVELS[h], WLB_EN_LEVELS[h]));
            if (ra !== a[4:1] || ca !== a[0] || we !== wr || din !== (wr ? d : last_din))
                fail($sformatf("half %0d: ra ca we din = %h %b %b %h for %s of %0d data %h", h, ra, ca, we, din,
                     wr ? "write" : "read", a, d));
            if (ack !== (h < 2))
                fail($sformatf("half %0d: ack = %b", h, ack));
            if (data_valid !== (!wr && h >= DATA_VALID_HALF))
                fail($sformatf("half %0d of a %s: data_valid = %b", h, wr ? "write" : "read", data_valid));
            if (row_ready !== (h >= ROW_READY_HALF))
                fail($sformatf("half %0d: row_ready = %b", h, row_ready));
            if (pd !== 1'b0 || awake !== 1'b1)
                fail($sformatf("half %0d: pd = %b, awake = %b during an access", h, pd, awake));
        end
        if (!wr && !cur_dv_seen && cur_t0 == t0) fail($sformatf("read of %0d: no data_valid", a));
    endtask

    // an access starts where ack rises; the requester still holds what was taken
    always @(posedge ack) begin
        realtime t0;
        t0 = edge_at($realtime);
        if (cur_epoch == epoch && t0 < cur_t0 + N * HALF - 0.001)
            fail($sformatf("access starts %0.2f ns after the last one, before it ended", t0 - cur_t0));
        if (!req) fail("ack with no request");
        cur_t0 = t0; cur_write = write; cur_addr = addr; cur_data = wdata; cur_epoch = epoch;
        cur_known = known[addr]; cur_expect = expect_word[addr]; cur_dv_seen = 1'b0;
        accesses++;
        if (write) begin
            last_din = wdata;
            expect_word[addr] = wdata;
            known[addr] = 1'b1;
            writes++;
        end
        fork
            check_access(t0, write, addr, wdata, epoch);
        join_none
    end

    always @(posedge data_valid) begin
        if (rst_n === 1'b1 && cur_epoch == epoch) begin
            cur_dv_seen = 1'b1;
            if (cur_write) fail("data_valid on a write");
            else if ($realtime - cur_t0 < DATA_VALID_HALF * HALF - 0.001 || $realtime - cur_t0 > DATA_VALID_HALF * HALF + 0.2)
                fail($sformatf("data_valid at %0.3f ns into the access", $realtime - cur_t0));
            else if (!cur_known) reads_unknown++;
            else begin
                reads_checked++;
                if (dout !== cur_expect)
                    fail($sformatf("read of %0d: dout = %h, expected %h", cur_addr, dout, cur_expect));
            end
        end
    end

    // IDLE PINS AND KNOWN OUTPUTS, in the middle of every half cycle
    logic checking = 1'b0;
    always @(clk) begin
        #(HALF / 2);
        if (checking && rst_n === 1'b1) begin
            if ((^{ack, pd, eq, ra, ca, wl_en, san_en, sap_en, wlb_en, csl_en, we, din, data_valid, row_ready, awake}) === 1'bx)
                fail($sformatf("an output is unknown: ack pd eq ra ca wl san sap wlb csl we din dv rr awake = %b %b %b %b %b %b%b%b%b%b %b %h %b%b%b", ack, pd, eq, ra, ca, wl_en, san_en, sap_en, wlb_en, csl_en, we, din, data_valid, row_ready, awake));
            if (!in_access($realtime)) begin
                if (eq !== EQ_LEVELS[N-1] || wl_en !== WL_EN_LEVELS[N-1] || san_en !== SAN_EN_LEVELS[N-1]
                        || sap_en !== SAP_EN_LEVELS[N-1] || csl_en !== CSL_EN_LEVELS[N-1] || wlb_en !== WLB_EN_LEVELS[N-1])
                    fail($sformatf("between accesses: eq wl san sap csl wlb = %b%b%b%b%b%b", eq, wl_en, san_en,
                         sap_en, csl_en, wlb_en));
                if (ack !== 1'b0) fail("ack between accesses");
            end
            if (pd === 1'b1 && awake !== 1'b0) fail("awake in power-down");
        end
    end

    // POWER STATE AT EVERY RISING EDGE
    int      edges_since_reset = 0;
    realtime t_pd_fall = -1.0e9;
    int      wake_seen = 0, sleeps_seen = 0, held_off = 0;
    always @(posedge clk) begin
        logic s, r, pd0, aw0, ack0, busy_past, may_start, started;
        realtime t;
        t = $realtime;
        s = sleep; r = req; pd0 = pd; aw0 = awake; ack0 = ack;
        busy_past = in_access(t + 0.001);
        if (rst_n === 1'b1) edges_since_reset++;
        #(0.2);
        // the first rising edge after the synchroniser's two lets the sequencer move
        if (rst_n === 1'b1 && edges_since_reset >= 3) begin
            started = ack === 1'b1 && ack0 === 1'b0;
            if (busy_past) begin
                if (pd !== pd0 || awake !== aw0) fail("pd or awake changes inside an access");
                if (started) fail("ack inside an access");
            end else if (s) begin
                if (pd !== 1'b1 || awake !== 1'b0) fail($sformatf("sleep taken between accesses: pd = %b, awake = %b", pd, awake));
                if (started) fail("ack with sleep high");
                if (!pd0) sleeps_seen++;
                if (r) held_off++;
            end else if (pd0) begin
                if (pd !== 1'b0) fail("pd does not fall at the first rising edge with sleep low");
                if (started) fail("ack as pd falls");
                if (awake !== 1'b0) fail("awake as pd falls");
                t_pd_fall = t;
                if (r) held_off++;
            end else begin
                if (pd !== 1'b0) fail("pd rises with sleep low");
                if (!aw0 && awake === 1'b1) begin
                    wake_seen++;
                    if (t - t_pd_fall < WAKE_CYCLES * CLK_NS - 0.001 || t - t_pd_fall > WAKE_CYCLES * CLK_NS + 0.001)
                        fail($sformatf("awake %0.2f ns after pd fell, expected %0d cycles", t - t_pd_fall, WAKE_CYCLES));
                end
                if (aw0 && awake !== 1'b1) fail("awake falls with sleep low");
                may_start = r && awake === 1'b1;
                if (started && !may_start) fail("ack while waking");
                if (!started && may_start) fail("a request waits with the sequencer awake and free");
                if (!started && r && awake !== 1'b1) held_off++;
            end
        end
    end

    // REQUESTER
    int seed = SEED;
    task automatic at_drive();
        @(posedge clk);
        #(DRIVE);
    endtask

    task automatic idle(input int cycles);
        repeat (cycles) at_drive();
    endtask

    // present a request, hold it until ack is seen at a rising edge, and return then
    task automatic request(input logic wr, input logic [4:0] a, input logic [7:0] d);
        int waited = 0;
        req = 1'b1; write = wr; addr = a; wdata = d;
        forever begin
            @(posedge clk);
            if (ack === 1'b1) break;
            if (++waited > 400) begin
                fail($sformatf("no ack for a %s of %0d", wr ? "write" : "read", a));
                break;
            end
        end
        #(DRIVE);
        req = 1'b0; write = 1'b0; addr = $random(seed); wdata = $random(seed);
    endtask

    task automatic wait_idle();
        // until no access runs and the sequencer is awake
        int waited = 0;
        while ((in_access($realtime + HALF) || awake !== 1'b1) && waited < 400) begin
            at_drive();
            waited++;
        end
        if (waited >= 400) fail("the sequencer does not come back awake and free");
    endtask

    task automatic reset_pulse(input realtime low_ns);
        rst_n = 1'b0;
        epoch++;
        last_din = '0;
        edges_since_reset = 0;
        #(0.05);
        if ({pd, eq, ack, ra, ca, wl_en, san_en, sap_en, wlb_en, csl_en, we, din, data_valid, row_ready, awake}
                !== {1'b1, 1'b1, 23'b0})
            fail($sformatf("reset: pd eq ack ra ca wl san sap wlb csl we din dv rr awake = %b %b %b %b %b %b%b%b%b%b %b %h %b%b%b",
                 pd, eq, ack, ra, ca, wl_en, san_en, sap_en, wlb_en, csl_en, we, din, data_valid, row_ready, awake));
        #(low_ns - 0.05);
        rst_n = 1'b1;
    endtask

    // CASES
    initial begin
        logic [4:0] a;
        logic [7:0] d;
        $display("tb_seq: ACCESS_HALVES %0d, data_valid at half %0d, row_ready at half %0d, wake %0d cycles, seed %0d",
                 N, DATA_VALID_HALF, ROW_READY_HALF, WAKE_CYCLES, SEED);
        #(3 * CLK_NS + 0.4);
        rst_n = 1'b1;
        checking = 1'b1;

        // 1. every word written, then fixed-seed random reads and writes back to back
        for (int w = 0; w < 32; w++) request(1'b1, 5'(w), 8'($random(seed)));
        for (int w = 0; w < 32; w++) request(1'b0, 5'(w), 8'hxx);
        for (int i = 0; i < RANDOM_ACCESSES; i++) begin
            a = $random(seed);
            d = $random(seed);
            request(($random(seed) & 1) == 1, a, d);
            if (($random(seed) & 15) == 0) idle(1 + ($random(seed) & 3));
        end
        $display("tb_seq: random accesses done at %0.1f ns, failures %0d", $realtime, failures + model.failures);

        // 2. sleep asserted in every half cycle of an access, with the next request waiting
        for (int s = 0; s < N; s++) begin
            realtime t0;
            wait_idle();
            t0 = edge_at($realtime) + CLK_NS;   // the request below starts at the next rising edge
            fork
                begin
                    #(t0 + s * HALF + 0.4 - $realtime);
                    sleep = 1'b1;
                end
            join_none
            a = $random(seed);
            d = $random(seed);
            request(s % 2 == 1, a, d);
            if (cur_t0 != t0) fail($sformatf("sleep case %0d: the access starts %0.2f ns late", s, cur_t0 - t0));
            req = 1'b1; write = 1'b0; addr = a; wdata = '0;     // read it back as soon as it may
            wait (sleep === 1'b1);
            #((N / 2 + 3 + s % 3) * CLK_NS + 0.17 * (s % 5));
            sleep = 1'b0;
            request(1'b0, a, '0);
        end
        $display("tb_seq: sleep cases done at %0.1f ns, failures %0d", $realtime, failures + model.failures);

        // 3. a request during sleep, during the wake count, and sleep again during the wake count
        for (int k = 0; k < WAKE_CYCLES + 2; k += 3) begin
            wait_idle();
            sleep = 1'b1;
            idle(4);
            sleep = 1'b0;
            idle(k);                            // k cycles into the wake count (or past it)
            request(1'b0, 5'(k), '0);
        end
        wait_idle();
        sleep = 1'b1;
        idle(3);
        sleep = 1'b0;
        idle(WAKE_CYCLES / 2);
        req = 1'b1; write = 1'b1; addr = 5'd7; wdata = 8'h5a;
        sleep = 1'b1;                           // sleep again, halfway through the wake count
        idle(3);
        sleep = 1'b0;
        request(1'b1, 5'd7, 8'h5a);
        request(1'b0, 5'd7, '0);
        $display("tb_seq: wake cases done at %0.1f ns, failures %0d", $realtime, failures + model.failures);

        // 4. reset in every half cycle of an access; the cut access loses its row, and only that row
        for (int s = 0; s < N; s++) begin
            realtime t0;
            int ep;
            wait_idle();
            t0 = edge_at($realtime) + CLK_NS;
            ep = epoch;
            a = $random(seed);
            d = $random(seed);
            fork
                begin
                    #(t0 + s * HALF + 0.37 - $realtime);
                    known[{a[4:1], 1'b0}] = 1'b0;
                    known[{a[4:1], 1'b1}] = 1'b0;
                    reset_pulse(CLK_NS * 1.5);
                end
            join_none
            request(s % 2 == 0, a, d);         // cut before ack is seen, the request waits for the wake
            wait (epoch == ep + 1 && rst_n === 1'b1);
            for (int w = 0; w < 4; w++) request(1'b0, 5'($random(seed)), '0);
        end
        $display("tb_seq: reset cases done at %0.1f ns, failures %0d", $realtime, failures + model.failures);

        // 5. every word read back
        for (int w = 0; w < 32; w++) request(1'b0, 5'(w), '0);
        idle(N);

        if (sleeps_seen < N) fail($sformatf("only %0d sleeps seen", sleeps_seen));
        if (wake_seen < N) fail($sformatf("only %0d wake-ups seen", wake_seen));
        $display("tb_seq: %0d accesses (%0d writes), %0d reads checked, %0d reads of lost rows, %0d sleeps, %0d wake-ups, %0d edges with a request held off",
                 accesses, writes, reads_checked, reads_unknown, sleeps_seen, wake_seen, held_off);
        $display("tb_seq: model saw %0d accesses and %0d restores", model.accesses, model.restores);
        if (reads_checked < 500) fail($sformatf("only %0d reads checked", reads_checked));
        if (model.failures > 60) $display("tb_seq: %0d model failures in all", model.failures);
        $display("failures = %0d", failures + model.failures);
        $finish;
    end

    // a hung bench still ends, with a failure
    initial begin
        #(200000);
        fail("time-out");
        $display("failures = %0d", failures + model.failures);
        $finish;
    end
endmodule
