// Top of the Icarus side of a co-simulated macro bench: the host and mobdram_seq, for ngspice's d_cosim.
//
// d_cosim maps the XSPICE nodes onto these ports in their order, a vector most significant bit first:
//   inputs  [clk rst_n]
//   outputs [pd eq ra3 ra2 ra1 ra0 ca wl_en san_en sap_en wlb_en csl_en we din7 .. din0
//            data_valid row_ready awake sleep]
// sleep is the host's, so the bench can time the release of a power-down. The request stream is the
// string parameter STREAM, set when compiling: iverilog -P mobdram_cosim.STREAM='"/abs/stream.hex"'.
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
