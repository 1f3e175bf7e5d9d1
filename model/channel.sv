// ------------------------------------------------------------------------------
// channel.sv  sequencer and channel model on the master clock
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module romer_channel #(
  parameter int NOISE = 1
) (
  input  logic rst_n,
  input  logic range,
  input  real  dc,
  output logic clk,
  output logic azi,
  output logic az,
  output logic ree,
  output logic re,
  output logic x,
  output logic ls,
  output logic tre_a,
  output logic tr_a,
  output logic hde_a,
  output logic hd_a,
  output logic tre_b,
  output logic tr_b,
  output logic hde_b,
  output logic hd_b,
  output logic valid,
  output logic rng,
  output logic st,
  output logic over,
  output logic ovl,
  output logic ovlv,
  output real  outp,
  output real  outn
);

  localparam real TICK = 312.5;
  localparam real HALF = TICK / 2;

  seq sequencer (.*);

  romer_model #(.NOISE(NOISE)) model (
    .azi, .az, .ree, .re, .x, .ls, .tre_a, .tr_a, .hde_a, .hd_a, .tre_b, .tr_b,
    .hde_b, .hd_b, .rng, .st, .dc, .outp, .outn, .ovl, .ovlv
  );

  // Rising edges on whole ticks
  initial begin
    clk = 1'b0;
    #(TICK);
    forever begin
      clk = 1'b1;
      #(HALF) clk = 1'b0;
      #(HALF);
    end
  end

endmodule
