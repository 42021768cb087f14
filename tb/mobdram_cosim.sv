// Host and sequencer as one top for ngspice's d_cosim, outputs in the benches' bridge order.
`timescale 1ns / 1ps

module mobdram_cosim #(
    parameter STREAM = "stream.hex"           // untyped: Icarus 13 cannot pass a string-typed parameter on
) (
    input  logic       clk,
    input  logic       rst_n,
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
    output logic       data_valid,
    output logic       row_ready,
    output logic       awake,
    output logic       sleep
);
    logic       req, write, ack, done;
    logic [4:0] addr;
    logic [7:0] wdata;

    mobdram_host #(.STREAM(STREAM)) host (
        .clk, .rst_n, .ack, .row_ready, .sleep, .req, .write, .addr, .wdata, .done);

    mobdram_seq seq (
        .clk, .rst_n, .sleep, .req, .write, .addr, .wdata, .ack, .pd, .eq, .ra, .ca, .wl_en, .san_en,
        .sap_en, .wlb_en, .csl_en, .we, .din, .data_valid, .row_ready, .awake);
endmodule
