// ------------------------------------------------------------------------------
// seq_reset_tb.sv  unknown outputs of seq after reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_reset_tb;

  localparam real TICK    = 312.5;
  localparam int  OUTPUTS = 13;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic range = 1'b0;
  logic ovl = 1'bx;

  logic azi, az, ree, re, x, ls, tre, tr, hd, valid, rng, st, over;
  logic [OUTPUTS - 1:0] outputs;
  logic [OUTPUTS - 1:0] unknown;
  logic        armed = 1'b0;
  int          samples = 0;

  string names [OUTPUTS];

  seq dut (.*);

  assign outputs = {azi, az, ree, re, x, ls, tre, tr, hd, valid, rng, st, over};

  always #(TICK / 2) clk = ~clk;

  // ------------------------------------------------------------------------------
  // Overload comparator
  // ------------------------------------------------------------------------------

  // OVL is unknown until the first strobe, then alternates between strobes
  logic decision = 1'b1;

  always @(posedge st) begin
    #3 ovl = decision;
    decision = !decision;
  end

  // ------------------------------------------------------------------------------
  // Sampling
  // ------------------------------------------------------------------------------

  task automatic sample();
    samples++;
    for (int i = 0; i < OUTPUTS; i++)
      if ($isunknown(outputs[i]) && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("%0t ns: %s is %b after reset", $time, names[OUTPUTS - 1 - i], outputs[i]);
      end
  endtask

  always @(clk) if (armed) begin
    #1 sample();
    #(TICK / 2 - 2) sample();
  end

  // ------------------------------------------------------------------------------
  // Stimulus
  // ------------------------------------------------------------------------------

  initial begin
    names[0] = "azi";  names[1] = "az";    names[2]  = "ree";  names[3]  = "re";
    names[4] = "x";    names[5] = "ls";    names[6]  = "tre";  names[7]  = "tr";
    names[8] = "hd";   names[9] = "valid"; names[10] = "rng";  names[11] = "st";
    names[12] = "over";
    unknown = '0;

    // power-up with every register unknown, then reset between clock edges
    #100 rst_n = 1'b0;
    #1 armed = 1'b1;
    sample();

    repeat (10) @(posedge clk);
    #40 rst_n = 1'b1;

    // three periods, then reset again in the middle of a period, with OVL
    // unknown again until the next strobe
    #(3 * 32 * TICK + 11.3 * TICK) rst_n = 1'b0;
    #1 sample();
    range = 1'b1;
    ovl = 1'bx;
    #(5 * TICK) rst_n = 1'b1;
    #(2 * 32 * TICK);

    $display("%0d samples of the outputs", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
