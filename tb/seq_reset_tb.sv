// ------------------------------------------------------------------------------
// seq_reset_tb.sv  unknown outputs of seq after reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_reset_tb;

  localparam real TICK    = 312.5;
  localparam int  OUTPUTS = 18;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic range = 1'b0;
  logic ovl = 1'bx;
  logic ovlv = 1'bx;

  logic azi, az, ree, re, x, ls, valid, rng, st, over;
  logic tre_a, tr_a, hde_a, hd_a, tre_b, tr_b, hde_b, hd_b;
  logic [OUTPUTS - 1:0] outputs;
  logic [OUTPUTS - 1:0] unknown;
  logic        armed = 1'b0;
  int          samples = 0;

  string names [OUTPUTS];

  seq dut (.*);

  assign outputs = {azi, az, ree, re, x, ls, tre_a, tr_a, hde_a, hd_a, tre_b, tr_b, hde_b, hd_b,
                    valid, rng, st, over};

  always #(TICK / 2) clk = ~clk;

  // ------------------------------------------------------------------------------
  // Overload comparator
  // ------------------------------------------------------------------------------

  // Both lines are unknown until the first strobe, then OVL alternates
  // between strobes and OVLV rises in every third watch of the level shift
  logic decision = 1'b1;
  int   strobes = 0;

  always @(posedge st) begin
    strobes++;
    #3;
    if (strobes % 2 == 1) begin
      ovl  = decision;
      ovlv = 1'b0;
      decision = !decision;
    end else begin
      ovl = 1'b0;
      if (strobes % 6 == 0) #(3 * TICK) ovlv = 1'b1;
    end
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
    names[0]  = "azi";    names[1]  = "az";     names[2]  = "ree";    names[3]  = "re";
    names[4]  = "x";      names[5]  = "ls";     names[6]  = "tre_a";  names[7]  = "tr_a";
    names[8]  = "hde_a";  names[9]  = "hd_a";   names[10] = "tre_b";  names[11] = "tr_b";
    names[12] = "hde_b";  names[13] = "hd_b";   names[14] = "valid";  names[15] = "rng";
    names[16] = "st";     names[17] = "over";
    unknown = '0;

    // power-up with every register unknown, then reset between clock edges
    #100 rst_n = 1'b0;
    #1 armed = 1'b1;
    sample();

    repeat (10) @(posedge clk);
    #40 rst_n = 1'b1;

    // six periods, then reset again in the middle of a period, with both
    // lines unknown again until the next strobe
    #(6 * 32 * TICK + 11.3 * TICK) rst_n = 1'b0;
    #1 sample();
    range = 1'b1;
    {ovl, ovlv} = 2'bxx;
    #(5 * TICK) rst_n = 1'b1;
    #(2 * 32 * TICK);

    $display("%0d samples of the outputs", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
