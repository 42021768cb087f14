// Counts the output bits of mobdram_seq that are x or z after reset.
`timescale 1ns / 1ps

module tb_reset;
    parameter realtime CLK_NS = 2.5;

    logic clk = 1'b0, rst_n = 1'bx, sleep = 1'b0, req = 1'b0, write = 1'b0;
    logic [4:0] addr = '0;
    logic [7:0] wdata = '0;
    logic ack, pd, eq, ca, wl_en, san_en, sap_en, wlb_en, csl_en, we, data_valid, row_ready, awake;
    logic [3:0] ra;
    logic [7:0] din;

    mobdram_seq dut (.*);

    // every output bit, in the port order
    wire [24:0] outputs = {ack, pd, eq, ra, ca, wl_en, san_en, sap_en, wlb_en, csl_en, we, din, data_valid, row_ready, awake};
    localparam string NAMES = "ack pd eq ra[3:0] ca wl_en san_en sap_en wlb_en csl_en we din[7:0] data_valid row_ready awake";
    logic [24:0] unknown = '0;

    task automatic look(input string when);
        for (int i = 0; i < 25; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
        $display("tb_reset: %s: ack pd eq ra ca wl san sap wlb csl we din dv rr awake = %b %b %b %b %b %b%b%b%b%b %b %b %b%b%b",
                 when, ack, pd, eq, ra, ca, wl_en, san_en, sap_en, wlb_en, csl_en, we, din, data_valid, row_ready, awake);
    endtask

    initial begin
        int count;
        #1 rst_n = 1'b0;
        #1 look("asserted, no clock edge");
        repeat (8) #(CLK_NS / 2) clk = ~clk;
        look("four cycles in reset");
        rst_n = 1'b1;
        repeat (6) #(CLK_NS / 2) clk = ~clk;
        #0.5 look("three cycles after release");
        count = 0;
        for (int i = 0; i < 25; i++) count += unknown[i];
        $display("tb_reset: outputs %s, unknown %b", NAMES, unknown);
        $display("unknown_outputs = %0d", count);
        $finish;
    end
endmodule
