// Self-checking testbench of the conversion logic around a behavioural comparator and CDAC.
`timescale 1ns / 1ps

module tb_adc_logic;

  localparam real HALF = 31.25;          // 16 MHz clock
  localparam real VREF = 1.0;
  localparam real LSB = VREF / 512.0;
  localparam logic [16:0] TRACK_PLATES = 17'h1AAAB;
  localparam int LAP_LIMIT = 24;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic phase = 1'b1;
  logic level = 1'b0;
  logic lap = 1'b0;
  logic track, arm, start, valid;
  logic [16:0] ctl_p, ctl_n;
  logic [9:0] data;

  adc_logic dut (.*);

  always #(HALF) clk = ~clk;

  int errors = 0;
  int conversions = 0;
  int halted_decisions = 0;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      errors++;
      $display("FAIL %t: %s", $realtime, message);
    end
  endtask

  // INPUT AND CDAC MODEL
  real lap_period = 1.1;
  real vd_in = 0.0;                      // differential input, V
  real held_p, held_n;

  function automatic int plate_units(input int index);
    return index == 16 ? 1 : 2 ** (7 - index / 2);
  endfunction

  function automatic real plate_shift(input logic [16:0] now, input logic [16:0] then_);
    real shift = 0.0;
    for (int i = 0; i < 17; i++)
      shift += plate_units(i) * ((now[i] ? 0.0 : VREF) - (then_[i] ? 0.0 : VREF)) / 512.0;
    return shift;
  endfunction

  function automatic real residue();
    return (held_p + plate_shift(ctl_p, TRACK_PLATES)) - (held_n + plate_shift(ctl_n, TRACK_PLATES));
  endfunction

  // Each output is tested on its own, because Icarus 13 returned 1 from $isunknown on their
  // concatenation while every part of it was known.
  function automatic int unknown_outputs();
    return $isunknown(track) + $isunknown(arm) + $isunknown(start) + $isunknown(ctl_p)
        + $isunknown(ctl_n) + $isunknown(data) + $isunknown(valid);
  endfunction

  function automatic int ideal_code(input real vd);
    real code = $floor(vd / LSB) + 512.0;
    if (code < 0.0) return 0;
    if (code > 1023.0) return 1023;
    return int'(code);
  endfunction

  // The lift group moves on the sampling edge here, and the core delays it, so the charge
  // is referred to the track state rather than to the plates seen at that edge.
  always @(negedge track)
    if (rst_n) begin
      held_p = 0.5 + vd_in / 2.0;
      held_n = 0.5 - vd_in / 2.0;
    end

  // COMPARATOR MODEL
  // A ring that collapses within two laps gives the right level and a wrong phase (a missed
  // fast collapse), and a ring still running gives the right phase and a wrong level, so a
  // wrongly chosen source shows up in the code.
  int slot_in_frame = 0;
  bit halted_slot[10];

  function automatic int laps_to_collapse(input real difference);
    real size = (difference < 0.0 ? -difference : difference) / LSB;
    if (size < 1e-3) return 1000;
    return int'($ceil(1.4 * 64.0 / size));
  endfunction

  always @(posedge start) begin : ring
    real difference;
    bit sign, collapsed;
    int needed, laps;

    difference = residue();
    sign = difference > 0.0;
    needed = laps_to_collapse(difference);
    collapsed = 1'b0;
    laps = 0;
    phase = 1'b1;
    level = ~sign;
    while (start === 1'b1 && !collapsed) begin
      #(lap_period / 2);
      if (start !== 1'b1) break;
      lap = 1'b1;
      laps++;
      if (laps == needed) begin
        collapsed = 1'b1;
        level = sign;
        phase = needed <= 2 ? ~sign : sign;
      end else phase = sign;
      #(lap_period / 2);
      lap = 1'b0;
    end
    if (start === 1'b1) @(negedge start);
    lap = 1'b0;
    if (dut.window === 1'b1) begin
      halted_slot[slot_in_frame] = 1'b1;
      halted_decisions++;
      check(needed >= LAP_LIMIT, $sformatf("halt after %0d laps of a ring that collapses at %0d", laps, needed));
      check(laps == LAP_LIMIT, $sformatf("start fell after %0d lap edges, expected %0d", laps, LAP_LIMIT));
    end else if (rst_n) check(collapsed, "a window closed on a running ring before the lap limit");
    slot_in_frame++;
    #0.2 level = ~sign;  // ring reset pattern after start falls
  end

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

  function automatic bit window_expected(input int h);
    return h >= 3 && (h - 3) % 3 != 2;
  endfunction

  function automatic bit plates_may_move(input int h);
    return h == 0 || (h >= 2 && (h - 2) % 3 == 0);
  endfunction

  // FRAME CHECKS
  int frames_done = 0;
  logic [33:0] plates_before = {TRACK_PLATES, TRACK_PLATES};
  bit reset_seen = 1'b0;

  always @(posedge clk or negedge clk) begin
    #(HALF / 2);
    if (reset_seen) begin
      check(unknown_outputs() == 0, "unknown output");
      if (!rst_n || !counting) begin
        check(track === 1'b0 && arm === 1'b0 && start === 1'b0, "track, arm and start must be low in reset and idle");
        check(ctl_p === TRACK_PLATES && ctl_n === TRACK_PLATES, "plates must be in the track state in reset and idle");
      end else begin
        check(track === (half <= 1), $sformatf("track wrong in h%0d", half));
        check(arm === (half >= 2), $sformatf("arm wrong in h%0d", half));
        check(dut.window === window_expected(half), $sformatf("window wrong in h%0d", half));
        check(start === (dut.window & ~dut.halt), $sformatf("start is not window and not halt in h%0d", half));
        if (half <= 1)
          check(ctl_p === TRACK_PLATES && ctl_n === TRACK_PLATES, $sformatf("plates not in the track state in h%0d", half));
        if (half == 2)
          check(ctl_p[0] === 1'b0 && ctl_n[0] === 1'b0, "lift group not moved in h2");
        if ({ctl_p, ctl_n} !== plates_before)
          check(plates_may_move(half), $sformatf("plates moved into h%0d", half));
      end
      if (frames_done == 0) check(valid === 1'b0, "valid must stay low through the first frame after reset");
      plates_before = {ctl_p, ctl_n};
    end
  end

  // Looks a little after the change, because the window closing edge moves the plates too.
  always @(ctl_p or ctl_n) begin
    #0.01;
    if (rst_n && dut.window === 1'b1) check(1'b0, "plates moved during a comparison window");
  end

  // SCOREBOARD
  real pending[$];

  always @(negedge track) if (rst_n) pending.push_back(vd_in);

  always @(posedge track)
    if (rst_n && pending.size() > 0) begin
      real vd;
      vd = pending.pop_front();
      frames_done++;
      check(halted_slot[0] == (laps_to_collapse(vd) >= LAP_LIMIT),
            $sformatf("input %.3f LSB: lap limit in slot 0 is %0d", vd / LSB, halted_slot[0]));
      #1;
      if (frames_done == 1) check(valid === 1'b0, "valid must stay low after the first frame");
      else begin
        conversions++;
        check(valid === 1'b1, "valid must be high from the second frame on");
        check(data === 10'(ideal_code(vd)), $sformatf("input %.3f LSB gave code %0d, expected %0d",
                                                      vd / LSB, data, ideal_code(vd)));
      end
    end

  always @(posedge arm) begin
    slot_in_frame = 0;
    foreach (halted_slot[i]) halted_slot[i] = 1'b0;
  end

  // STIMULUS
  task automatic reset_for(input real length);
    rst_n = 1'b0;
    #0.1;
    check(track === 1'b0 && arm === 1'b0 && start === 1'b0 && valid === 1'b0, "reset must clear track, arm, start and valid at once");
    check(ctl_p === TRACK_PLATES && ctl_n === TRACK_PLATES, "reset must put the plates in the track state");
    check(unknown_outputs() == 0, "unknown output in reset");
    pending.delete();
    frames_done = 0;
    #(length - 0.1);
    rst_n = 1'b1;
  endtask

  // Returns a little after the sampling edge, so the next input never races the sample.
  task automatic convert(input real vd);
    vd_in = vd;
    @(negedge track);
    #1;
  endtask

  task automatic drain();
    repeat (2) @(posedge track);
    #2;
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 12);

    // RESET RELEASED WITH THE CLOCK HIGH
    #5 reset_seen = 1'b1;
    reset_for(100.0);  // released at 105 ns, next edge falling
    convert(0.0);

    // SWEEP
    for (int i = 0; i < 64; i++) convert((-512.0 + 16.0 * i + 7.3) * LSB);
    convert(1.0);
    convert(-1.0);
    convert(1.05);
    convert(-1.05);
    convert(511.6 * LSB);
    convert(-511.6 * LSB);

    // RESIDUES LEFT TO THE LAP LIMIT
    convert(0.3 * LSB);
    convert(-0.3 * LSB);
    convert(256.1 * LSB);
    convert(-255.9 * LSB);
    convert(100.05 * LSB);
    convert(-100.05 * LSB);
    drain();
    check(halted_decisions > 20, $sformatf("only %0d decisions used the phase", halted_decisions));

    // RESET IN MID-FRAME, RELEASED WITH THE CLOCK LOW
    @(posedge dut.window);
    repeat (4) @(posedge dut.window);
    @(negedge clk);
    #3;
    reset_for(200.0);
    convert(0.0);
    convert(37.4 * LSB);
    convert(-400.2 * LSB);

    // SLOW RING
    lap_period = 2.2;
    for (int i = 0; i < 16; i++) convert((-500.0 + 64.0 * i + 0.4) * LSB);
    convert(0.5 * LSB);
    convert(-0.5 * LSB);
    drain();

    $display("tb_adc_logic: %0d conversions checked, %0d decisions from phase", conversions, halted_decisions);
    if (errors == 0) $display("PASS tb_adc_logic");
    else $display("FAIL tb_adc_logic: %0d errors", errors);
    $finish;
  end

endmodule
