// Behavioural model of the macro that stores data and checks the order of the control edges.
`timescale 1ns / 1ps

module mobdram_model #(
    parameter realtime DOUT_NS   = 3.5,   // csl_en to dout settled: 9.75 ns less 6.25 ns at ss_cold (access bench, 5f970f8)
    parameter realtime SETTLE_NS = 0.1,
    parameter realtime GAP_NS    = 0.5,
    parameter int      VERBOSE   = 40      // failures printed in full
) (
    input  logic       rst_n,
    input  logic       pd,
    input  logic       eq,
    input  logic [3:0] ra,
    input  logic       ca,
    input  logic       wl_en,
    input  logic       san_en,
    input  logic       sap_en,
    input  logic       wlb_en,
    input  logic       csl_en,
    input  logic       we,
    input  logic [7:0] din,
    output logic [7:0] dout
);
    localparam realtime NEVER = -1.0e9;

    logic [7:0] cells [0:31];              // word {row, ca}
    logic [7:0] latch [0:1];               // the row's two words on the latches
    int         failures = 0;
    int         accesses = 0;
    int         restores = 0;

    // access state
    logic       open_access = 1'b0;        // eq has fallen
    logic       shared      = 1'b0;        // the first opening put the row on the lines
    logic       resolved    = 1'b0;        // both latch halves on after a share
    logic       restoring   = 1'b0;        // the wordline is open on a resolved latch
    logic       boosted     = 1'b0;
    logic       restored    = 1'b0;
    logic [3:0] row         = '0;
    int         read_tag    = 0;

    initial begin
        for (int w = 0; w < 32; w++) cells[w] = 8'hxx;
        latch[0] = 8'hxx;
        latch[1] = 8'hxx;
        dout = 8'hxx;
    end

    task automatic fail(input string what);
        failures++;
        if (failures <= VERBOSE)
            $display("%10.3f ns  model: %s", $realtime, what);
    endtask

    // EDGE TIMES
    realtime t_eq_fall = NEVER, t_eq_rise = NEVER, t_wl_rise = NEVER, t_wl_fall = NEVER;
    realtime t_san_rise = NEVER, t_san_fall = NEVER, t_sap_rise = NEVER, t_sap_fall = NEVER;
    realtime t_csl_rise = NEVER, t_csl_fall = NEVER, t_wlb_rise = NEVER, t_wlb_fall = NEVER;
    realtime t_pd_rise = NEVER, t_addr = NEVER, t_rst_fall = NEVER;
    always @(negedge eq) t_eq_fall = $realtime;
    always @(posedge eq) t_eq_rise = $realtime;
    always @(posedge wl_en) t_wl_rise = $realtime;
    always @(negedge wl_en) t_wl_fall = $realtime;
    always @(posedge san_en) t_san_rise = $realtime;
    always @(negedge san_en) t_san_fall = $realtime;
    always @(posedge sap_en) t_sap_rise = $realtime;
    always @(negedge sap_en) t_sap_fall = $realtime;
    always @(posedge csl_en) t_csl_rise = $realtime;
    always @(negedge csl_en) t_csl_fall = $realtime;
    always @(posedge wlb_en) t_wlb_rise = $realtime;
    always @(negedge wlb_en) t_wlb_fall = $realtime;
    always @(posedge pd) t_pd_rise = $realtime;
    always @(ra or ca or we or din) t_addr = $realtime;
    always @(negedge rst_n) t_rst_fall = $realtime;

    // a reset has been seen, so the pins are known and the checks run
    logic checking = 1'b0;
    always @(posedge rst_n) checking = 1'b1;

    // GLITCHES
    task automatic glitch(input string pin, inout realtime last);
        if (checking && rst_n === 1'b1 && $realtime - last < GAP_NS)
            fail($sformatf("%s changes twice within %0.2f ns", pin, GAP_NS));
        last = $realtime;
    endtask
    realtime g_pd = NEVER, g_eq = NEVER, g_wl = NEVER, g_san = NEVER, g_sap = NEVER, g_wlb = NEVER, g_csl = NEVER;
    always @(pd) glitch("pd", g_pd);
    always @(eq) glitch("eq", g_eq);
    always @(wl_en) glitch("wl_en", g_wl);
    always @(san_en) glitch("san_en", g_san);
    always @(sap_en) glitch("sap_en", g_sap);
    always @(wlb_en) glitch("wlb_en", g_wlb);
    always @(csl_en) glitch("csl_en", g_csl);

    // SETTLED EVALUATION
    // pins as last evaluated: pd eq wl_en san_en sap_en wlb_en csl_en
    logic [6:0] last_ctl = 7'b1100000;
    logic [6:0] now_ctl;
    realtime    last_t_addr = NEVER;

    function automatic logic ahead(input realtime t_edge, input realtime t_ref);
        // t_edge happened at least GAP_NS before t_ref
        return t_ref - t_edge >= GAP_NS;
    endfunction

    task automatic lose_row(input string why);
        cells[{row, 1'b0}] = 8'hxx;
        cells[{row, 1'b1}] = 8'hxx;
        if (why != "") fail(why);
    endtask

    task automatic start_read(input logic word);
        int tag;
        read_tag++;
        tag = read_tag;
        dout = 8'hxx;
        fork
            begin
                #(DOUT_NS);
                if (read_tag == tag) dout = latch[word];
            end
        join_none
    endtask

    task automatic evaluate();
        logic rise_eq, fall_eq, rise_wl, fall_wl, rise_san, fall_san, rise_sap, fall_sap;
        logic rise_wlb, fall_wlb, rise_csl, fall_csl, rise_pd;
        realtime now;
        now = $realtime;
        now_ctl = {pd, eq, wl_en, san_en, sap_en, wlb_en, csl_en};
        if ((^now_ctl) === 1'bx && checking && rst_n === 1'b1)
            fail($sformatf("a control pin is unknown: pd eq wl san sap wlb csl = %b", now_ctl));

        // the sequencer's reset: the access, if any, is cut and its row lost
        if (rst_n !== 1'b1 || now - t_rst_fall < SETTLE_NS + GAP_NS) begin
            if (shared && !restored) lose_row("");
            open_access = 1'b0; shared = 1'b0; resolved = 1'b0; restoring = 1'b0;
            boosted = 1'b0; restored = 1'b0;
            last_ctl = now_ctl;
            last_t_addr = t_addr;
            return;
        end

        rise_pd  = now_ctl[6] && !last_ctl[6];
        fall_eq  = !now_ctl[5] && last_ctl[5];
        rise_eq  = now_ctl[5] && !last_ctl[5];
        rise_wl  = now_ctl[4] && !last_ctl[4];
        fall_wl  = !now_ctl[4] && last_ctl[4];
        rise_san = now_ctl[3] && !last_ctl[3];
        fall_san = !now_ctl[3] && last_ctl[3];
        rise_sap = now_ctl[2] && !last_ctl[2];
        fall_sap = !now_ctl[2] && last_ctl[2];
        rise_wlb = now_ctl[1] && !last_ctl[1];
        fall_wlb = !now_ctl[1] && last_ctl[1];
        rise_csl = now_ctl[0] && !last_ctl[0];
        fall_csl = !now_ctl[0] && last_ctl[0];
        last_ctl = now_ctl;

        // ORDER CHECKS
        if (wl_en && eq) fail("wordline open while eq is high");
        if (rise_eq && !ahead(t_wl_fall, t_eq_rise) && t_wl_rise > t_eq_fall)
            fail("eq rises with the wordline not shut at an earlier edge");
        if (rise_san) begin
            if (wl_en || !ahead(t_wl_fall, t_san_rise))
                fail("san_en rises with the wordline not shut at an earlier edge");
            if (!shared) fail("san_en rises with no share since eq fell");
        end
        if (rise_sap && !(san_en && ahead(t_san_rise, t_sap_rise)))
            fail("sap_en rises before san_en");
        if ((csl_en || wlb_en) && !(san_en && sap_en))
            fail("csl_en or wlb_en on without both latch halves");
        if (rise_csl && !(san_en && sap_en && ahead(t_san_rise, t_csl_rise) && ahead(t_sap_rise, t_csl_rise)))
            fail("csl_en rises with a latch half that is not on at an earlier edge");
        if (rise_wlb && !(san_en && sap_en && ahead(t_san_rise, t_wlb_rise) && ahead(t_sap_rise, t_wlb_rise)))
            fail("wlb_en rises with a latch half that is not on at an earlier edge");
        if (fall_san && !(ahead(t_csl_fall, t_san_fall) && ahead(t_wlb_fall, t_san_fall)))
            fail("san_en falls with csl_en or wlb_en not off at an earlier edge");
        if (fall_sap && !(ahead(t_csl_fall, t_sap_fall) && ahead(t_wlb_fall, t_sap_fall)))
            fail("sap_en falls with csl_en or wlb_en not off at an earlier edge");
        if (eq && (san_en || sap_en)) fail("eq high with a latch half on");
        if (pd && (!eq || wl_en || san_en || sap_en || wlb_en || csl_en))
            fail("pd high with an access running");
        if (rise_pd && !(ahead(t_eq_rise, t_pd_rise) && ahead(t_wl_fall, t_pd_rise) && ahead(t_san_fall, t_pd_rise)
                && ahead(t_sap_fall, t_pd_rise) && ahead(t_csl_fall, t_pd_rise) && ahead(t_wlb_fall, t_pd_rise)))
            fail("pd rises at the edge of an access");
        if (t_addr != last_t_addr) begin
            if (!eq && t_addr > t_eq_fall && ahead(t_eq_fall, t_addr))
                fail("ra, ca, we or din changes during an access");
            last_t_addr = t_addr;
        end

        // DATA
        if (fall_eq) begin
            open_access = 1'b1; shared = 1'b0; resolved = 1'b0; restoring = 1'b0;
            boosted = 1'b0; restored = 1'b0;
            accesses++;
        end
        if (rise_wl) begin
            if (eq) begin
                row = ra;
                lose_row("");          // the cell is shorted to VBLP
            end else if (!shared && !san_en) begin
                row = ra;
                latch[0] = cells[{ra, 1'b0}];
                latch[1] = cells[{ra, 1'b1}];
                cells[{ra, 1'b0}] = 8'hxx;
                cells[{ra, 1'b1}] = 8'hxx;
                shared = 1'b1;
            end else if (resolved) begin
                if (ra != row) fail("the restore opens another row than the share");
                restoring = 1'b1;
            end else begin
                fail("wordline opens again with the latch not resolved");
                lose_row("");
            end
        end
        if ((rise_san || rise_sap) && san_en && sap_en) begin
            resolved = 1'b1;
            if (!shared) begin
                latch[0] = 8'hxx;
                latch[1] = 8'hxx;
            end
        end
        if (csl_en && we && resolved) latch[ca] = din;
        if (rise_csl && !we) start_read(ca);
        if (rise_csl && !resolved) dout = 8'hxx;
        if (wlb_en && restoring) boosted = 1'b1;
        if (fall_wl && restoring) begin
            if (san_en && sap_en) begin
                cells[{row, 1'b0}] = latch[0];
                cells[{row, 1'b1}] = latch[1];
                restored = 1'b1;
                restores++;
                if (!boosted) fail("row restored without the wordline boost");
            end
            restoring = 1'b0;
        end
        if ((fall_san || fall_sap) && resolved) begin
            if (wl_en) lose_row("a latch half turns off with the wordline open");
            resolved = 1'b0;
        end
        if (rise_eq && open_access) begin
            if (shared && !restored) fail("eq rises on a row that was shared and not restored");
            open_access = 1'b0;
        end
    endtask

    always begin
        @(pd or eq or wl_en or san_en or sap_en or wlb_en or csl_en or ra or ca or we or din or rst_n);
        #(SETTLE_NS);
        evaluate();
    end
endmodule
