// Real-number model of the analog core: sampling, both capacitor arrays and the edge-pursuit comparator.
`timescale 1ns / 1ps

module adc_core_model (
    input  real         vin,           // differential input, V
    input  logic        track,
    input  logic        arm,
    input  logic        start,
    input  logic [16:0] ctl_p,
    input  logic [16:0] ctl_n,
    output logic        phase,
    output logic        level,
    output logic        lap
);

  localparam logic [16:0] TRACK_PLATES = 17'h1AAAB;
  localparam int GROUPS = 17;
  localparam real PI = 3.14159265358979;

  // PARAMETERS
  // The defaults are the ideal converter. A file named by +model_params=FILE, of "name value"
  // lines, replaces any of them with figures of the block benches.
  real vref = 1.0;
  real weight_p[GROUPS];               // top-plate step of each bottom-plate group, vref/512 units
  real weight_n[GROUPS];
  real dac_scale = 1.0;                // converter's DAC step over the array bench's
  real sampling_gain = 1.0;            // held differential over input differential
  real held_offset = 0.0;              // V, held differential at 0 V input, plates as tracked
  real ktc_noise = 0.0;                // V rms, differential
  real trip_point = 0.0;               // V
  real comparator_noise = 0.0;         // V rms, input-referred over the lap limit's laps
  real lap_time = 1.5;                 // ns
  real drift_gain = 3.4;               // ns of drift a lap for each volt from the trip point
  integer seed = 1;

  function automatic real ideal_weight(input int group);
    return group == 16 ? 1.0 : real'(2 ** (7 - group / 2));
  endfunction

  task automatic set_parameter(input string name, input real value);
    int group;
    if (name == "vref") vref = value;
    else if (name == "dac_scale") dac_scale = value;
    else if (name == "sampling_gain") sampling_gain = value;
    else if (name == "held_offset") held_offset = value;
    else if (name == "ktc_noise") ktc_noise = value;
    else if (name == "trip_point") trip_point = value;
    else if (name == "comparator_noise") comparator_noise = value;
    else if (name == "lap_time") lap_time = value;
    else if (name == "drift_gain") drift_gain = value;
    else if (name == "seed") seed = int'(value);
    else if ($sscanf(name, "weight_p%d", group) == 1 && group >= 0 && group < GROUPS) weight_p[group] = value;
    else if ($sscanf(name, "weight_n%d", group) == 1 && group >= 0 && group < GROUPS) weight_n[group] = value;
    else $fatal(1, "model parameter %s is unknown", name);
  endtask

  initial begin
    string path, name;
    int file, fields;
    real value;

    for (int group = 0; group < GROUPS; group++) begin
      weight_p[group] = ideal_weight(group);
      weight_n[group] = ideal_weight(group);
    end
    if ($value$plusargs("model_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "model parameters %s cannot be read", path);
      while (!$feof(file)) begin
        fields = $fscanf(file, "%s %f\n", name, value);
        if (fields == 2) set_parameter(name, value);
        else if (fields > 0) $fatal(1, "model parameters %s: line not of the form 'name value'", path);
      end
      $fclose(file);
    end
  end

  // Box-Muller on the seeded generator, so that a run repeats exactly.
  function automatic real gaussian();
    real first, second;
    first = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    second = $unsigned($random(seed)) / 4294967296.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
  endfunction

  // SAMPLING
  real held;

  always @(negedge track) held = sampling_gain * vin + held_offset + ktc_noise * gaussian();

  // ARRAYS
  // A group whose control line is low has its bottom plate at vref. Moves are counted from the
  // track state, which held_offset refers to.
  function automatic real plate_move(input logic [16:0] lines, input logic negative_side);
    real move = 0.0;
    for (int group = 0; group < GROUPS; group++)
      move += (negative_side ? weight_n[group] : weight_p[group])
          * (real'(TRACK_PLATES[group]) - real'(lines[group]));
    return move * dac_scale * vref / 512.0;
  endfunction

  function automatic real top_difference();
    return held + plate_move(ctl_p, 1'b0) - plate_move(ctl_n, 1'b1);
  endfunction

  // COMPARATOR
  // The two edges start half a lap apart and the gap changes by the drift each lap. A ring whose
  // gap closes settles and its level is the bit. A ring still running when the lap limit
  // stops it gives the bit from phase, which has followed the sign of the drift since the
  // first lap. A lap edge is given only for a lap that the ring runs whole before its collapse.
  real residue;
  real laps_to_collapse;
  logic decision;

  initial begin
    phase = 1'b1;
    level = 1'b1;
    lap = 1'b0;
  end

  always @(posedge start) begin : ring
    int laps;

    residue = top_difference() - trip_point + comparator_noise * gaussian();
    decision = residue >= 0.0;
    laps_to_collapse = residue == 0.0 ? 1.0e9 : 0.5 * lap_time / (drift_gain * (residue > 0.0 ? residue : -residue));
    phase = 1'b1;
    level = 1'b0;
    laps = 0;

    while (start === 1'b1 && laps + 1 <= laps_to_collapse) begin
      #(lap_time / 2.0);
      if (start !== 1'b1) break;
      lap = 1'b1;
      level = 1'b1;
      laps++;
      phase = decision;
      #(lap_time / 2.0);
      if (start !== 1'b1) break;
      lap = 1'b0;
      level = 1'b0;
    end
    if (start === 1'b1) #((laps_to_collapse - laps) * lap_time);
    if (start === 1'b1) begin
      lap = 1'b0;
      level = decision;
    end
  end

  // The ring is disarmed into its reset pattern once start falls.
  always @(negedge start) begin
    #0.2;
    lap = 1'b0;
    level = 1'b1;
  end

endmodule
