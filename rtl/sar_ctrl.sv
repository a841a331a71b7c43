// Conversion sequencer and successive-approximation register, clocked on both edges.
`timescale 1ns / 1ps

module sar_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        phase,
    input  logic        level,
    input  logic        halt,
    output logic        track,
    output logic        arm,
    output logic        window,
    output logic [16:0] ctl_p,
    output logic [16:0] ctl_n,
    output logic [9:0]  data,
    output logic        valid
);

  localparam logic [16:0] TRACK_PLATES = 17'h1AAAB;  // gnd halves, bot16 and bot0 at vss

  typedef struct packed {
    logic        running;
    logic [4:0]  half;
    logic [9:0]  bits;
    logic        track;
    logic        arm;
    logic        window;
    logic [16:0] ctl_p;
    logic [16:0] ctl_n;
  } state_t;

  localparam state_t IDLE = {1'b0, 5'd31, 10'd0, 3'b000, TRACK_PLATES, TRACK_PLATES};

  // NEXT STATE
  // The bit of slot k is taken at the edge that closes its window (start of h5+3k), from the
  // values present before that edge. lap_limit clears halt only after the window flop has
  // switched, so the clock-to-halt path is a hold path of this register.
  function automatic state_t advance(input state_t now, input logic rising, input logic decision);
    logic        running;
    logic [4:0]  half;
    logic [9:0]  bits;
    logic        open;
    logic [16:0] plates_p, plates_n;

    if (!now.running && !rising) return now;

    running = 1'b1;
    half = now.running ? now.half + 5'd1 : 5'd0;
    bits = now.bits;
    if (now.running)
      for (int k = 0; k < 10; k++)
        if (half == 5'((5 + 3 * k) % 32)) bits[9-k] = decision;

    open = 1'b0;
    for (int k = 0; k < 10; k++)
      if (half == 5'(3 + 3 * k) || half == 5'(4 + 3 * k)) open = 1'b1;

    plates_p = TRACK_PLATES;
    plates_n = TRACK_PLATES;
    if (half >= 5'd2) begin
      plates_p[0] = 1'b0;
      plates_n[0] = 1'b0;
      for (int k = 0; k < 8; k++)
        if (half >= 5'(5 + 3 * k)) begin
          if (bits[9-k]) begin
            plates_p[2*k]   = 1'b1;
            plates_n[2*k+1] = 1'b0;
          end else begin
            plates_n[2*k]   = 1'b1;
            plates_p[2*k+1] = 1'b0;
          end
        end
      if (half >= 5'd29) begin
        if (bits[1]) plates_n[16] = 1'b0;
        else plates_p[16] = 1'b0;
      end
    end

    return {running, half, bits, half <= 5'd1, half >= 5'd2, open, plates_p, plates_n};
  endfunction

  // BOTH-EDGE STATE
  // Every state bit is the XOR of a rising-edge and a falling-edge flop. Each edge rewrites
  // only its own half, so every output switches once, from one flop, without a glitch.
  state_t rise_half, fall_half, now;
  logic decision;

  assign now = rise_half ^ fall_half;
  assign decision = halt ? phase : level;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rise_half <= IDLE;
    else rise_half <= advance(now, 1'b1, decision) ^ fall_half;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) fall_half <= '0;
    else fall_half <= advance(now, 1'b0, decision) ^ rise_half;

  assign track  = now.track;
  assign arm    = now.arm;
  assign window = now.window;
  assign ctl_p  = now.ctl_p;
  assign ctl_n  = now.ctl_n;

  // OUTPUT REGISTER
  // The first frame after reset is flagged invalid because its sample is not trusted.
  logic converted;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      data <= '0;
      valid <= 1'b0;
      converted <= 1'b0;
    end else if (now.running && now.half == 5'd31) begin
      data <= {now.bits[9:1], decision};
      valid <= converted;
      converted <= 1'b1;
    end

endmodule
