`timescale 1ns / 1ps

module logic_reset;

  localparam real HALF = 31.25;          // 16 MHz clock, both edges used
  localparam real LSB = 1.0 / 512.0;     // V
  localparam int FRAME_EDGES = 32;

  real vin = 0.0;
  logic clk = 1'b0;
  logic rst_n;
  logic [9:0] data;
  logic valid;

  adc_model dut (.*);

  always #(HALF) clk = ~clk;

  // UNKNOWN COUNT
  // Each output is tested on its own, because Icarus 13 returned 1 from $isunknown on a
  // concatenation whose parts were all known.
  int unknown_outputs = 0;
  int observations = 0;

  task automatic observe(input string name, input bit unknown);
    observations++;
    if (unknown) begin
      unknown_outputs++;
      $display("UNKNOWN %t: %s", $realtime, name);
    end
  endtask

  task automatic observe_outputs();
    observe("track", $isunknown(dut.track));
    observe("arm", $isunknown(dut.arm));
    observe("start", $isunknown(dut.start));
    observe("ctl_p", $isunknown(dut.ctl_p));
    observe("ctl_n", $isunknown(dut.ctl_n));
    observe("data", $isunknown(data));
    observe("valid", $isunknown(valid));
  endtask

  always @(posedge clk or negedge clk) begin
    #1;
    observe_outputs();
  end

  // INPUTS
  // A new input each frame, near a comparison level every other frame, so the lap limit is
  // reached in some slots.
  real inputs[4] = '{0.37 * LSB, 200.6 * LSB, -255.63 * LSB, -411.2 * LSB};
  int frame = 0;

  always @(posedge dut.track) begin
    vin = inputs[frame % 4];
    frame++;
  end

  // STIMULUS
  // Reset is driven low at time zero from its unknown start, because Icarus sees no edge on a
  // variable declared low and the flops would stay unknown until their own clock edge.
  initial begin
    $timeformat(-9, 3, " ns", 12);
    rst_n = 1'b0;

    // POWER-UP
    repeat (12) @(clk);
    #5;
    rst_n = 1'b1;
    repeat (4 * FRAME_EDGES) @(clk);

    // MID-FRAME
    repeat (20) @(clk);
    #7;
    rst_n = 1'b0;
    #0.1;
    observe_outputs();
    repeat (5) @(clk);
    #9;
    rst_n = 1'b1;
    repeat (3 * FRAME_EDGES) @(clk);
    #2;

    $display("logic_reset: %0d observations of %0d frames", observations, frame);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
