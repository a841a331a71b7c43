// Real-number model of the converter: the analog core around the conversion logic as built.
`timescale 1ns / 1ps

module adc_model (
    input  real         vin,           // differential input, V
    input  logic        clk,
    input  logic        rst_n,
    output logic [9:0]  data,
    output logic        valid
);

  logic track, arm, start, phase, level, lap;
  logic [16:0] ctl_p, ctl_n;

  adc_core_model core (.*);

  adc_logic logic_block (.*);

endmodule
