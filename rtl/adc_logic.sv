// Conversion-control logic of the converter, as seen by the analog core.
`timescale 1ns / 1ps

module adc_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        phase,
    input  logic        level,
    input  logic        lap,
    output logic        track,
    output logic        arm,
    output logic        start,
    output logic [16:0] ctl_p,
    output logic [16:0] ctl_n,
    output logic [9:0]  data,
    output logic        valid
);

  logic window, halt;

  sar_ctrl control (
      .clk(clk),
      .rst_n(rst_n),
      .phase(phase),
      .level(level),
      .halt(halt),
      .track(track),
      .arm(arm),
      .window(window),
      .ctl_p(ctl_p),
      .ctl_n(ctl_n),
      .data(data),
      .valid(valid)
  );

  lap_limit limit (
      .lap(lap),
      .window(window),
      .halt(halt),
      .start(start)
  );

endmodule
