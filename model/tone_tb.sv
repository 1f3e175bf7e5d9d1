// ------------------------------------------------------------------------------
// tone_tb.sv  sine input record of the channel model, low range
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tone_tb;

  localparam real TICK      = 312.5;
  localparam real HALF      = TICK / 2;
  localparam real PERIOD    = 32 * TICK;
  localparam real RELEASE   = 8100.0;
  localparam int  PATIENCE  = 4;
  localparam real PI        = 3.141592653589793;

  // ------------------------------------------------------------------------------
  // Channel
  // ------------------------------------------------------------------------------

  logic clk;
  logic rst_n;
  logic range = 1'b0;
  real  dc = 0.0;

  logic azi, az, ree, re, x, ls, valid, rng, st, over, ovl, ovlv;
  logic tre_a, tr_a, hde_a, hd_a, tre_b, tr_b, hde_b, hd_b;
  real  outp, outn;

  romer_channel #(.NOISE(1)) channel (.*);

  initial begin
    #0.5 rst_n = 1'b0;
    #(RELEASE - 0.5) rst_n = 1'b1;
  end

  // ------------------------------------------------------------------------------
  // Input
  // ------------------------------------------------------------------------------

  real amplitude_ff = 20.0;
  real frequency    = 500.0;

  // x rises on a falling clock edge, so each rising edge sets dc to its value
  // half a tick later and the model reads it there without a race
  always @(posedge clk)
    dc = amplitude_ff * 1e-15 * $sin(2.0 * PI * frequency * ($realtime + HALF) * 1e-9);

  // ------------------------------------------------------------------------------
  // Conversion on OUT
  // ------------------------------------------------------------------------------

  real taken_dc;
  real shown_dc;

  always @(posedge x) taken_dc = dc;
  always @(posedge hde_a or posedge hde_b) shown_dc = taken_dc;

  // ------------------------------------------------------------------------------
  // Record
  // ------------------------------------------------------------------------------

  realtime deadline = RELEASE + PATIENCE * PERIOD;

  always #(PERIOD)
    if ($realtime > deadline) $fatal(1, "tone_tb: VALID stopped rising at %0.3f us", $realtime / 1e3);

  initial begin
    string out_file;
    int    out_fd, periods;
    real   valid_time;

    periods = 1000;
    void'($value$plusargs("amplitude_fF=%f", amplitude_ff));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("periods=%d", periods));
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "tone_tb: no +out=FILE");
    if (periods < 1) $fatal(1, "tone_tb: +periods=%0d records nothing", periods);
    out_fd = $fopen(out_file, "w");
    if (out_fd == 0) $fatal(1, "tone_tb: cannot write %s", out_file);

    repeat (periods) begin
      @(posedge valid);
      valid_time = $realtime;
      deadline   = valid_time + PATIENCE * PERIOD;
      #1 $fdisplay(out_fd, "%.12e %.9e %.9e", valid_time * 1e-9, outp - outn, shown_dc * 1e15);
    end

    $fclose(out_fd);
    $display("tone_tb: %0d samples written to %s", periods, out_file);
    $finish;
  end

endmodule
