// Top level of the wake-up sequencer for ngspice's d_cosim
`timescale 1ns/1ps

module wake_sequencer_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [7:0] wait_bias,
    input  logic [7:0] wait_gate,
    output logic       bias_en,
    output logic       gate_en,
    output logic       rdy
);

    wake_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .pd(pd), .wait_bias(wait_bias), .wait_gate(wait_gate),
        .bias_en(bias_en), .gate_en(gate_en), .rdy(rdy)
    );

endmodule
