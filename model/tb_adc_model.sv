// Converts a list of differential inputs through the model and writes each input with its code.
`timescale 1ns / 1ps

module tb_adc_model;

  localparam real HALF = 31.25;        // 16 MHz clock

  real vin = 0.0;
  logic clk = 1'b0;
  logic rst_n;
  logic [9:0] data;
  logic valid;

  adc_model dut (.*);

  always #(HALF) clk = ~clk;

  // INPUTS
  real inputs[$];
  int codes_file;

  initial begin
    string path;
    int file;
    real value;

    if (!$value$plusargs("inputs=%s", path)) $fatal(1, "no +inputs=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "inputs %s cannot be read", path);
    while ($fscanf(file, "%f\n", value) == 1) inputs.push_back(value);
    $fclose(file);
    if (inputs.size() == 0) $fatal(1, "inputs %s holds no value", path);
    if (!$value$plusargs("codes=%s", path)) $fatal(1, "no +codes=FILE");
    codes_file = $fopen(path, "w");
    if (codes_file == 0) $fatal(1, "codes %s cannot be written", path);
  end

  // RECORD
  // A word is registered as the next track begins. The first frame after reset is invalid and
  // its word is dropped.
  real sampled[$];
  int written = 0;

  always @(negedge dut.track) sampled.push_back(vin);

  always @(posedge dut.track)
    if (sampled.size() > 0) begin
      real value;
      value = sampled.pop_front();
      #1;
      if (valid === 1'b1 && written < inputs.size()) begin
        $fdisplay(codes_file, "%.9f %0d", value, data);
        written++;
      end
    end

  // STIMULUS
  initial begin
    rst_n = 1'b0;
    #100 rst_n = 1'b1;
    @(posedge dut.track);
    foreach (inputs[k]) begin
      @(posedge dut.track);
      vin = inputs[k];
    end
    repeat (2) @(posedge dut.track);
    #2;
    $fclose(codes_file);
    if (written != inputs.size()) $fatal(1, "%0d codes written for %0d inputs", written, inputs.size());
    $finish;
  end

endmodule
