`timescale 1ns / 1ps

module logic_bench;

  localparam real HALF = 31.25;          // 16 MHz clock, both edges used
  localparam real LSB = 1.0 / 512.0;     // V, vref over 512
  localparam logic [16:0] TRACK_PLATES = 17'h1AAAB;
  localparam int SLOTS = 10;
  localparam int LAP_LIMIT = 24;
  localparam int MIN_SLOT_PATHS = 4;     // conversions on each path in every slot
  localparam int EDGE_LIMIT = 100000;

  real vin = 0.0;
  logic clk = 1'b0;
  logic rst_n;
  logic [9:0] data;
  logic valid;

  adc_model dut (.*);

  wire window = dut.logic_block.window;
  wire halt = dut.logic_block.halt;

  always #(HALF) clk = ~clk;

  int failures = 0;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL %t: %s", $realtime, message);
    end
  endtask

  // Each output is tested on its own, because Icarus 13 returned 1 from $isunknown on their
  // concatenation while every part of it was known.
  function automatic int unknown_outputs();
    return $isunknown(dut.track) + $isunknown(dut.arm) + $isunknown(dut.start) + $isunknown(dut.ctl_p)
        + $isunknown(dut.ctl_n) + $isunknown(data) + $isunknown(valid);
  endfunction

  // IDEAL CONVERTER
  function automatic logic [9:0] ideal_code(input real volts);
    real code = $floor(volts / LSB) + 512.0;
    if (code < 0.0) return 10'd0;
    if (code > 1023.0) return 10'd1023;
    return 10'(int'(code));
  endfunction

  // Comparison level of a slot, in LSB, after the earlier slots have moved the plates
  // towards the given code.
  function automatic real slot_threshold(input logic [9:0] code, input int slot);
    real threshold = 0.0;
    for (int k = 0; k < slot; k++) threshold += code[9-k] ? 2.0 ** (8 - k) : -(2.0 ** (8 - k));
    return threshold;
  endfunction

  function automatic logic [33:0] expected_plates(input int half_cycle, input logic [9:0] code);
    logic [16:0] plates_p, plates_n;
    plates_p = TRACK_PLATES;
    plates_n = TRACK_PLATES;
    if (half_cycle >= 2) begin
      plates_p[0] = 1'b0;
      plates_n[0] = 1'b0;
      for (int k = 0; k < 8; k++)
        if (half_cycle >= 5 + 3 * k) begin
          if (code[9-k]) begin
            plates_p[2*k] = 1'b1;
            plates_n[2*k+1] = 1'b0;
          end else begin
            plates_n[2*k] = 1'b1;
            plates_p[2*k+1] = 1'b0;
          end
        end
      if (half_cycle >= 29) begin
        if (code[1]) plates_n[16] = 1'b0;
        else plates_p[16] = 1'b0;
      end
    end
    return {plates_p, plates_n};
  endfunction

  function automatic bit window_expected(input int half_cycle);
    return half_cycle >= 3 && (half_cycle - 3) % 3 != 2;
  endfunction

  // FRAME POSITION
  logic counting = 1'b0;
  int half = 0;

  always @(posedge clk or negedge clk or negedge rst_n)
    if (!rst_n) counting <= 1'b0;
    else if (!counting) begin
      if (clk) begin
        counting <= 1'b1;
        half <= 0;
      end
    end else half <= (half + 1) % 32;

  // EXPECTED FRAME
  real frame_vin;
  logic [9:0] frame_code;
  real frame_residue[SLOTS];             // V
  bit frame_halts[SLOTS];
  int completed_frames = 0;

  // The model gives lap edge n only while n is within laps_to_collapse, so a ring reaches the
  // 24th edge, and the limit, when laps_to_collapse is 24 or more.
  task automatic sample_frame();
    real size, laps_to_collapse;
    frame_vin = vin;
    frame_code = ideal_code(vin);
    for (int k = 0; k < SLOTS; k++) begin
      frame_residue[k] = vin - slot_threshold(frame_code, k) * LSB;
      size = frame_residue[k] < 0.0 ? -frame_residue[k] : frame_residue[k];
      laps_to_collapse = size == 0.0 ? 1.0e9 : 0.5 * dut.core.lap_time / (dut.core.drift_gain * size);
      frame_halts[k] = laps_to_collapse >= LAP_LIMIT;
    end
  endtask

  function automatic string halted_slots();
    string list = "";
    for (int k = 0; k < SLOTS; k++) if (frame_halts[k]) list = {list, $sformatf(" %0d", k)};
    if (list == "") list = " none";
    return list;
  endfunction

  // SLOT RECORD
  int lap_edges = 0;
  int laps_at_halt = -1;
  int start_rises = 0;
  int phase_slots[SLOTS];
  int level_slots[SLOTS];

  always @(posedge dut.lap) lap_edges++;
  always @(posedge halt) laps_at_halt = lap_edges;
  always @(posedge dut.start) start_rises++;

  task automatic open_slot();
    lap_edges = 0;
    laps_at_halt = -1;
    start_rises = 0;
  endtask

  // Runs on the edge that closes the window, before any register has taken it.
  task automatic close_slot(input int slot);
    logic bit_expected;
    real residue_error;
    bit_expected = frame_code[9-slot];
    residue_error = dut.core.residue - frame_residue[slot];
    check(start_rises == 1, $sformatf("slot %0d: start rose %0d times in the window", slot, start_rises));
    check(residue_error < 1.0e-9 && residue_error > -1.0e-9,
          $sformatf("slot %0d: residue %.4f LSB at the comparator, expected %.4f LSB", slot,
                    dut.core.residue / LSB, frame_residue[slot] / LSB));
    if (frame_halts[slot]) begin
      phase_slots[slot]++;
      check(halt === 1'b1,
            $sformatf("slot %0d: residue %.3f LSB collapsed after %0d lap edges, the lap limit was expected",
                      slot, frame_residue[slot] / LSB, lap_edges));
      check(laps_at_halt == LAP_LIMIT && lap_edges == LAP_LIMIT,
            $sformatf("slot %0d: halt rose at lap edge %0d with %0d lap edges in the window, expected %0d",
                      slot, laps_at_halt, lap_edges, LAP_LIMIT));
      check(dut.start === 1'b0, $sformatf("slot %0d: start high at the lap limit", slot));
      check(dut.phase === bit_expected,
            $sformatf("slot %0d: phase is %b at the lap limit, expected %b", slot, dut.phase, bit_expected));
    end else begin
      level_slots[slot]++;
      check(halt === 1'b0,
            $sformatf("slot %0d: residue %.3f LSB halted at lap edge %0d, a collapse was expected",
                      slot, frame_residue[slot] / LSB, laps_at_halt));
      check(lap_edges < LAP_LIMIT, $sformatf("slot %0d: %0d lap edges before a collapse", slot, lap_edges));
      check(dut.start === 1'b1, $sformatf("slot %0d: start fell before the window closed on a collapsed ring", slot));
      check(dut.level === bit_expected,
            $sformatf("slot %0d: level is %b after the collapse, expected %b", slot, dut.level, bit_expected));
    end
  endtask

  // EDGE EVENTS
  // The values read here are those before the edge, because every register of the logic
  // updates in the nonblocking region.
  always @(posedge clk or negedge clk)
    if (rst_n === 1'b1 && counting) begin
      if (half == 1) sample_frame();
      if (half >= 2 && half <= 29 && (half - 2) % 3 == 0) open_slot();
      if (half >= 4 && (half - 4) % 3 == 0) close_slot((half - 4) / 3);
      if (half == 31) completed_frames++;
    end

  always @(negedge rst_n) completed_frames = 0;

  // FRAME CHECKS
  logic [9:0] data_before;
  logic [33:0] plates;

  always @(posedge clk or negedge clk) begin
    #(HALF / 2);
    check(unknown_outputs() == 0, "unknown output");
    check(valid === (completed_frames >= 2), $sformatf("valid is %b after %0d frames", valid, completed_frames));
    if (!rst_n || !counting) begin
      check(dut.track === 1'b0 && dut.arm === 1'b0 && dut.start === 1'b0,
            "track, arm and start must be low in reset and before the first frame");
      check(dut.ctl_p === TRACK_PLATES && dut.ctl_n === TRACK_PLATES,
            "plates must be in the track state in reset and before the first frame");
    end else begin
      check(dut.track === (half <= 1), $sformatf("track is %b in h%0d", dut.track, half));
      check(dut.arm === (half >= 2), $sformatf("arm is %b in h%0d", dut.arm, half));
      check(window === window_expected(half), $sformatf("window is %b in h%0d", window, half));
      check(dut.start === (window & ~halt), $sformatf("start is not window and not halt in h%0d", half));
      check(window === 1'b1 || halt === 1'b0, $sformatf("halt high with the window closed in h%0d", half));
      plates = expected_plates(half, frame_code);
      check({dut.ctl_p, dut.ctl_n} === plates, $sformatf("plates %h %h in h%0d, expected %h %h for code %0d", dut.ctl_p,
                                                         dut.ctl_n, half, plates[33:17], plates[16:0], frame_code));
      if (half != 0) check(data === data_before, $sformatf("data changed in h%0d", half));
      else if (completed_frames >= 2)
        check(data === frame_code, $sformatf("input %.3f LSB gave code %0d, expected %0d, lap limit in slots%s",
                                             frame_vin / LSB, data, frame_code, halted_slots()));
    end
    data_before = data;
  end

  // The window closing edge moves the plates too, so the check looks a little after a move.
  always @(dut.ctl_p or dut.ctl_n) begin
    #0.01;
    if (rst_n && window === 1'b1) check(1'b0, "plates moved during a comparison window");
  end

  always @(negedge halt)
    check(window === 1'b0, "halt fell with the window open");

  // WATCHDOG
  int edges = 0;

  always @(posedge clk or negedge clk) begin
    edges++;
    if (edges > EDGE_LIMIT) begin
      $display("FAIL %t: no end after %0d clock edges", $realtime, EDGE_LIMIT);
      $fatal(1, "logic_bench stopped by its edge limit");
    end
  end

  // STIMULUS
  int conversions = 0;
  int seed = 11;
  int spacing, odd;
  real offsets[5] = '{0.37, 1.9, 4.6, 4.8, 6.1};                      // LSB
  real range_ends[6] = '{1.2, 1.05, 1.02, 516.3 * LSB, 511.6 * LSB, 508.37 * LSB};  // V

  task automatic convert(input real volts);
    vin = volts;
    @(negedge dut.track);
    #1;
    conversions++;
  endtask

  task automatic assert_reset();
    rst_n = 1'b0;
    #0.1;
    check(dut.track === 1'b0 && dut.arm === 1'b0 && dut.start === 1'b0 && valid === 1'b0,
          "reset must clear track, arm, start and valid at once");
    check(dut.ctl_p === TRACK_PLATES && dut.ctl_n === TRACK_PLATES,
          "reset must put the plates in the track state at once");
    check(halt === 1'b0, "reset must clear halt at once");
    check(unknown_outputs() == 0, "unknown output in reset");
  endtask

  task automatic release_reset(input logic clock_level);
    if (clock_level) @(posedge clk);
    else @(negedge clk);
    #3;
    rst_n = 1'b1;
  endtask

  task automatic drain();
    repeat (2) @(posedge dut.track);
    #(HALF);
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 12);

    // POWER-UP RESET, RELEASED WITH THE CLOCK HIGH
    // Reset is driven low from its unknown start, because Icarus sees no edge on a variable
    // declared low.
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    assert_reset();
    release_reset(1'b1);
    convert(0.63 * LSB);

    // SWEEP OF FAR INPUTS
    for (int i = 0; i < 64; i++) convert((-512.0 + 16.0 * i + 7.37) * LSB);

    // NEAR THE COMPARISON LEVELS OF EACH SLOT
    // The offset is the residue of the slot. 4.6 LSB runs to the lap limit and 4.8 LSB collapses
    // after 23 lap edges, so the pair sits either side of the limit.
    for (int slot = 0; slot < 7; slot++)
      foreach (offsets[i]) begin
        spacing = 2 ** (9 - slot);
        odd = slot == 0 ? 0 : 2 * ($unsigned($random(seed)) % (2 ** slot)) - (2 ** slot - 1);
        convert((odd * spacing + offsets[i]) * LSB);
        convert((odd * spacing - offsets[i]) * LSB);
      end

    // RANGE ENDS
    // Inputs out of range leave large residues in the last slots, so those slots collapse too.
    foreach (range_ends[i]) begin
      convert(range_ends[i]);
      convert(-range_ends[i]);
    end

    // SCATTERED INPUTS
    repeat (120) convert((-520.0 + ($unsigned($random(seed)) % 1040000) / 1000.0 + 0.0005) * LSB);

    // RESET AT THE LAP LIMIT, RELEASED WITH THE CLOCK LOW
    convert(0.37 * LSB);
    repeat (2) @(clk);
    #20;
    check(halt === 1'b1, "input 0.37 LSB must be at the lap limit in slot 0 before the reset");
    assert_reset();
    repeat (3) @(posedge clk);
    release_reset(1'b0);
    check(clk === 1'b0, "reset must be released with the clock low");
    convert(-0.37 * LSB);
    convert(37.4 * LSB);
    convert(-400.2 * LSB);

    // RESET WHILE TRACKING, RELEASED WITH THE CLOCK HIGH
    @(posedge dut.track);
    @(negedge clk);
    #10;
    assert_reset();
    repeat (2) @(posedge clk);
    release_reset(1'b1);
    check(clk === 1'b1, "reset must be released with the clock high");
    convert(255.63 * LSB);
    convert(-128.37 * LSB);
    convert(3.9 * LSB);
    drain();

    // COVERAGE
    for (int k = 0; k < SLOTS; k++)
      check(phase_slots[k] >= MIN_SLOT_PATHS && level_slots[k] >= MIN_SLOT_PATHS,
            $sformatf("slot %0d took %0d bits from phase and %0d from level", k, phase_slots[k], level_slots[k]));

    $display("logic_bench: %0d conversions", conversions);
    for (int k = 0; k < SLOTS; k++)
      $display("logic_bench: slot %0d, %0d bits from phase, %0d from level", k, phase_slots[k], level_slots[k]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
