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
  output logic tre,
  output logic tr,
  output logic hd,
  output logic valid,
  output logic rng,
  output logic st,
  output logic over,
  output logic ovl,
  output real  outp,
  output real  outn
);

  localparam real TICK = 312.5;
  localparam real HALF = TICK / 2;

  seq sequencer (.*);

  romer_model #(.NOISE(NOISE)) model (
    .azi, .az, .ree, .re, .x, .ls, .tre, .tr, .hd, .rng, .st,
    .dc, .outp, .outn, .ovl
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
