// ------------------------------------------------------------------------------
// levels_tb.sv  sequencer levels through a period in which pair A tracks
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module levels_tb;

  localparam real TICK = 312.5;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic range = 1'b0;
  logic ovl = 1'b0;
  logic ovlv = 1'b0;
  logic azi, az, ree, re, x, ls, tre_a, tr_a, hde_a, hd_a, tre_b, tr_b, hde_b, hd_b;
  logic valid, rng, st, over;

  seq dut (.*);

  always #(TICK / 2) clk = ~clk;

  // The period starts half a tick before az rises, and tre of the tracking
  // pair rises with az. Levels are printed every tenth of a tick from 0.6 on,
  // in the first period after the release in which pair A tracks.
  initial begin
    #(3.3 * TICK) rst_n = 1'b1;
    forever begin
      @(posedge az);
      #1;
      if (tre_a === 1'b1) break;
    end
    #(0.1 * TICK - 1.0 + 0.05 * TICK);
    for (int tenth = 6; tenth < 320; tenth++) begin
      $display("level %0d %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b", tenth,
               azi, az, ree, re, x, ls, rng, tre_a, tr_a, hde_a, hd_a, tre_b, tr_b, hde_b, hd_b);
      #(0.1 * TICK);
    end
    $finish;
  end

endmodule
