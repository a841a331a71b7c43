// Self-checking testbench of the lap limit at the fastest lap.
`timescale 1ns / 1ps

module tb_lap_limit;

  localparam real LAP_PERIOD = 1.1;  // fast_hot ring, lower bound

  logic lap = 1'b0;
  logic window = 1'bx;  // falls at 0.5 ns as a reset would drive it
  logic running = 1'b0;
  logic halt, start;
  int errors = 0;
  int edges = 0;

  lap_limit dut (.lap(lap), .window(window), .halt(halt), .start(start));

  // LAP SOURCE
  always begin
    #(LAP_PERIOD / 2);
    if (running) lap = ~lap;
    else lap = 1'b0;
  end

  always @(posedge lap) edges++;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      errors++;
      $display("FAIL %t: %s", $realtime, message);
    end
  endtask

  // Counts lap edges from window opening until start falls, with laps running on after halt.
  task automatic run_window(input int laps_before_close, output int edges_at_halt);
    edges_at_halt = -1;
    edges = 0;
    window = 1'b1;
    #0.3;
    check(start === 1'b1 && halt === 1'b0, "start must rise with the window");
    running = 1'b1;
    fork
      begin
        @(posedge halt);
        edges_at_halt = edges;
      end
      begin
        wait (edges == laps_before_close);
        #0.2;
      end
    join_any
    disable fork;
    #(3 * LAP_PERIOD);
    if (edges_at_halt > 0) begin
      check(halt === 1'b1, "halt must be sticky while the window is open");
      check(start === 1'b0, "start must stay low after halt");
    end
    running = 1'b0;
    #2;
    if (edges_at_halt > 0) check(halt === 1'b1, "halt must hold until the window closes");
    window = 1'b0;
    #0.05;
    check(halt === 1'b0 && start === 1'b0, "window closing must clear halt and start");
    check(dut.laps === 12'd0, "window closing must clear the counter");
    #5;
  endtask

  initial begin
    int at_halt;

    $timeformat(-9, 3, " ns", 12);

    // IDLE
    #0.5 window = 1'b0;
    #0.5;
    check(halt === 1'b0 && start === 1'b0, "outputs must be low with the window closed");

    // LAP LIMIT REACHED
    run_window(40, at_halt);
    check(at_halt == 24, $sformatf("halt after %0d lap edges, expected 24", at_halt));

    // COLLAPSE BEFORE THE LIMIT
    run_window(23, at_halt);
    check(at_halt == -1, "halt must not fire after 23 lap edges");

    // LIMIT AGAIN AFTER A SHORT WINDOW
    run_window(30, at_halt);
    check(at_halt == 24, $sformatf("halt after %0d lap edges in a later window, expected 24", at_halt));

    // LAPS WITH THE WINDOW CLOSED
    running = 1'b1;
    #(30 * LAP_PERIOD);
    check(halt === 1'b0 && start === 1'b0 && dut.laps === 12'd0, "laps must be ignored while the window is closed");
    running = 1'b0;

    // WINDOW CLOSING MID-LAP
    window = 1'b1;
    running = 1'b1;
    #(10.3 * LAP_PERIOD);
    window = 1'b0;
    #0.01;
    check(dut.laps === 12'd0 && halt === 1'b0, "mid-lap closing must clear the counter");
    running = 1'b0;
    #5;
    run_window(40, at_halt);
    check(at_halt == 24, $sformatf("halt after %0d lap edges after a mid-lap close, expected 24", at_halt));

    if (errors == 0) $display("PASS tb_lap_limit");
    else $fatal(1, "tb_lap_limit: %0d errors", errors);
    $finish;
  end

endmodule
