// Runs the co-simulation top against the macro model in Icarus alone and logs each access.
`timescale 1ns / 1ps

module tb_cosim;
    parameter STREAM = "stream.hex";
    parameter realtime CLK_NS = 2.5;
    parameter realtime END_NS = 20000;

    logic clk = 1'b0, rst_n = 1'b0;
    logic pd, eq, ca, wl_en, san_en, sap_en, wlb_en, csl_en, we, data_valid, row_ready, awake, sleep;
    logic [3:0] ra;
    logic [7:0] din, dout;

    mobdram_cosim #(.STREAM(STREAM)) dut (.*);
    mobdram_model model (.rst_n, .pd, .eq, .ra, .ca, .wl_en, .san_en, .sap_en, .wlb_en, .csl_en, .we, .din, .dout);

    always #(CLK_NS / 2) clk = ~clk;
    initial #(4 * CLK_NS + 0.3) rst_n = 1'b1;

    always @(negedge eq) if (rst_n) #0.1 $display("cosim: %0s %0d %h at %0.2f", we ? "write" : "read", {ra, ca}, din, $realtime - 0.1);
    always @(posedge data_valid) #0.1 $display("cosim: data %0d %h at %0.2f", {ra, ca}, dout, $realtime - 0.1);
    always @(posedge sleep) $display("cosim: sleep from %0.2f", $realtime);
    always @(negedge sleep) if (rst_n) $display("cosim: sleep to %0.2f", $realtime);
    always @(posedge awake) $display("cosim: awake at %0.2f", $realtime);

    initial begin
        wait (dut.host.done === 1'b1);
        $display("cosim: done at %0.2f", $realtime);
        #(20 * CLK_NS);
        $display("model_failures = %0d", model.failures);
        $finish;
    end
    initial begin
        #(END_NS);
        $display("cosim: time-out");
        $display("model_failures = %0d", model.failures);
        $finish;
    end
endmodule
