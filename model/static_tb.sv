// ------------------------------------------------------------------------------
// static_tb.sv  static transfer points of the channel model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module static_tb;

  localparam real TICK      = 312.5;
  localparam real PERIOD    = 32 * TICK;
  localparam real RELEASE   = 8100.0;
  localparam int  PATIENCE  = 6;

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

  romer_channel #(.NOISE(0)) channel (.*);

  // RST_N falls just after time 0, so every flop of seq sees the edge
  initial begin
    #0.5 rst_n = 1'b0;
    #(RELEASE - 0.5) rst_n = 1'b1;
  end

  // ------------------------------------------------------------------------------
  // Conversion on OUT
  // ------------------------------------------------------------------------------

  // Each conversion is counted when x rises; the pair that takes the hold at
  // 31.5 puts the latest one on OUT
  int   conversions = 0;
  logic taken_range;
  int   shown = 0;
  logic shown_range;

  always @(posedge x) begin
    conversions++;
    taken_range = rng;
  end

  always @(posedge hde_a or posedge hde_b) begin
    shown       = conversions;
    shown_range = taken_range;
  end

  // ------------------------------------------------------------------------------
  // Points
  // ------------------------------------------------------------------------------

  function automatic string uncommented(string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") return line.substr(0, i - 1);
    return line;
  endfunction

  // A point that gives no VALID sample in time stops the run
  realtime deadline = RELEASE + PATIENCE * PERIOD;
  string   awaited = "the first VALID sample";

  always #(TICK)
    if ($realtime > deadline) $fatal(1, "static_tb: %s never came", awaited);

  initial begin
    string points_file, out_file, line, rest;
    int    points_fd, out_fd, count, number, level, first, written;
    real   dc_ff, vod;

    if (!$value$plusargs("points=%s", points_file)) $fatal(1, "static_tb: no +points=FILE");
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "static_tb: no +out=FILE");
    points_fd = $fopen(points_file, "r");
    if (points_fd == 0) $fatal(1, "static_tb: cannot open %s", points_file);
    out_fd = $fopen(out_file, "w");
    if (out_fd == 0) $fatal(1, "static_tb: cannot write %s", out_file);

    @(posedge valid);

    number  = 0;
    written = 0;
    while ($fgets(line, points_fd) != 0) begin
      number++;
      count = $sscanf(uncommented(line), "%d %f %s", level, dc_ff, rest);
      if (count <= 0) continue;
      if (count != 2 || (level != 0 && level != 1))
        $fatal(1, "static_tb: %s line %0d is not 'range dc_fF'", points_file, number);

      // Set just after VALID rises, so the x of this period takes the new dc
      #1;
      range    = level[0];
      dc       = dc_ff * 1e-15;
      first    = conversions + 1;
      deadline = $realtime + PATIENCE * PERIOD;
      awaited  = $sformatf("a VALID sample of point %0d (range %0d, %g fF)", number, level, dc_ff);

      do @(posedge valid);
      while (shown < first || shown_range !== range);
      #1 vod = outp - outn;

      $fdisplay(out_fd, "%0d %.9e %.9e", level, dc_ff, vod);
      written++;
    end

    $fclose(points_fd);
    $fclose(out_fd);
    if (written == 0) $fatal(1, "static_tb: %s holds no point", points_file);
    $display("static_tb: %0d points written to %s", written, out_file);
    $finish;
  end

endmodule
