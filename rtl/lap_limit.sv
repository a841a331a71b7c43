// Lap limit of the edge-pursuit comparator.
`timescale 1ns / 1ps

module lap_limit (
    input  logic lap,
    input  logic window,
    output logic halt,
    output logic start
);

  // JOHNSON COUNTER
  // The count and halt are cleared while the window is closed, never from start, so halt
  // holds through the fall of start until the window register captures the bit.
  logic [11:0] laps;

  always_ff @(posedge lap or negedge window)
    if (!window) laps <= '0;
    else laps <= {laps[10:0], ~laps[11]};

  // STICKY HALT
  // State 23 is the only one with laps[11] high and laps[10] low, so the 24th edge sets halt.
  always_ff @(posedge lap or negedge window)
    if (!window) halt <= 1'b0;
    else if (laps[11] && !laps[10]) halt <= 1'b1;

  assign start = window & ~halt;

endmodule
