// Records every output change of mobdram_cosim, clocked as the co-simulated benches clock it.
`timescale 1ns / 1ps

module tb_record;
    parameter STREAM = "stream.hex";
    parameter realtime END_NS = 20000;

    logic clk = 1'b0, rst_n = 1'b0;
    logic pd, eq, ca, wl_en, san_en, sap_en, wlb_en, csl_en, we, data_valid, row_ready, awake, sleep;
    logic [3:0] ra;
    logic [7:0] din;
    logic [24:0] outputs;

    mobdram_cosim #(.STREAM(STREAM)) dut (.*);

    // rising 50% crossings at 1.3 + 2.5 k ns and the reset's release at 10.35 ns, as in the benches
    initial begin
        #0.05;
        forever #1.25 clk = ~clk;
    end
    initial #10.35 rst_n = 1'b1;

    assign outputs = {pd, eq, ra, ca, wl_en, san_en, sap_en, wlb_en, csl_en, we, din, data_valid, row_ready, awake, sleep};
    always @(outputs) $display("record: %0.3f %b", $realtime, outputs);

    initial begin
        wait (dut.host.done === 1'b1);
        $display("record: done %0.3f", $realtime);
        $finish;
    end
    initial begin
        #(END_NS);
        $display("record: time-out");
        $finish;
    end
endmodule
