// ------------------------------------------------------------------------------
// logic_tb.sv  self-checking testbench of seq around the channel model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

  localparam real TICK      = 312.5;
  localparam real HALF      = TICK / 2;
  localparam real RELEASE   = 8100.0;
  localparam int  PERIODS   = 64;
  localparam int  IN_RESET  = -1000;

  // OUT is checked three times in a window: 33 whole windows before the
  // reset and 4 after it, 8 of them overloaded, and once before the reset in
  // period 34
  localparam int  VALID_SAMPLES = 88;
  localparam int  OVER_SAMPLES  = 24;
  localparam int  RESET_CHECKS  = 50;

  // Finite gain of the estimate and the level shift, and the hold gain,
  // leave about 0.12% of full scale at the design values. The memory of the
  // hold is part of the reference.
  localparam real FULL_SCALE = 0.8;
  localparam real TOLERANCE  = 0.002 * FULL_SCALE;

  // A planned dC must stay this far from the overload threshold, in parts of it
  localparam real OVERLOAD_MARGIN = 0.05;

  // ------------------------------------------------------------------------------
  // Parameters
  // ------------------------------------------------------------------------------

  string params_file;
  real   vdd, vexc, cf_unit, ovl_vod, hold_memory;

  function automatic real read_param(string name);
    string line, key;
    real   value;
    int    fd;
    fd = $fopen(params_file, "r");
    if (fd == 0) $fatal(1, "logic_tb: cannot open %s", params_file);
    while ($fgets(line, fd) != 0)
      if ($sscanf(line, "%s %f", key, value) == 2 && key == name) begin
        $fclose(fd);
        return value;
      end
    $fclose(fd);
    $fatal(1, "logic_tb: %s has no %s", params_file, name);
    return 0.0;
  endfunction

  initial begin
    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "logic_tb: no +params=FILE");
    vdd     = read_param("vdd");
    vexc    = read_param("vexc");
    cf_unit = read_param("cf_unit");
    ovl_vod = read_param("ovl_vod");
    hold_memory = read_param("hold_memory");
  end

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

  // ------------------------------------------------------------------------------
  // Reference timing
  // ------------------------------------------------------------------------------

  // Ticks from the start of period 0 of the latest release, from the
  // sequencer's timing: the first rising edge that sees RST_N high is tick 29
  // of period -1, so period 0 starts three edges later.
  int      position = IN_RESET;
  int      epoch = 0;
  realtime edge_time = 0;
  logic    range_next = 1'b0;

  // Each period's conversion takes dc when x rises at 5.5, unless a shock
  // moves it after the strobe. expected_out is what OUT holds in the next
  // period: the conversion with the memory of the sample before it, or the
  // last normal one when the period is overloaded.
  logic range_of     [PERIODS];
  real  ideal        [PERIODS];
  logic overloaded   [PERIODS];
  real  expected_out [PERIODS];

  // ------------------------------------------------------------------------------
  // Failures
  // ------------------------------------------------------------------------------

  int failures = 0;

  task automatic fail(string what);
    failures++;
    if (position >= 0)
      $display("%0.3f us, period %0d of release %0d, tick %0.2f: %s", $realtime / 1e3,
               position / 32, epoch, ($realtime - edge_time) / TICK + position % 32, what);
    else
      $display("%0.3f us, before period 0 of release %0d: %s", $realtime / 1e3, epoch, what);
  endtask

  always @(negedge rst_n) begin
    position = IN_RESET;
    epoch++;
  end

  always @(posedge clk) begin
    edge_time = $realtime;
    if (rst_n === 1'b1) begin
      if (position == IN_RESET) position = -3;
      else position++;
    end

    // RANGE passes two flops and is taken at tick 0.5, so each period runs in
    // the range that RANGE had at the edge of tick 31 before it
    if (position >= -1 && (position + 32) % 32 == 31) range_next = range;
    if (position >= 0 && position % 32 == 0) range_of[position / 32] = range_next;
  end

  // ------------------------------------------------------------------------------
  // Reference conversions
  // ------------------------------------------------------------------------------

  always @(posedge clk) begin
    #(0.25 * TICK);
    if (position >= 0 && position % 32 == 5) take_conversion(position / 32);
    if (position >= 0 && position % 32 == 31) hand_over(position / 32);
  end

  function automatic real magnitude(real value);
    return value > 0.0 ? value : -value;
  endfunction

  function automatic logic near_threshold(real vod);
    return magnitude(vod) > (1.0 - OVERLOAD_MARGIN) * ovl_vod
           && magnitude(vod) < (1.0 + OVERLOAD_MARGIN) * ovl_vod;
  endfunction

  function automatic real converted(int k, real dc_now);
    return vexc * dc_now / (cf_unit * (range_of[k] ? 4.0 : 1.0));
  endfunction

  task automatic take_conversion(int k);
    if (k >= PERIODS) begin
      fail("the stimulus ran past the reference's periods");
      return;
    end
    ideal[k]      = converted(k, dc);
    overloaded[k] = magnitude(ideal[k]) > ovl_vod;
    if (near_threshold(ideal[k]))
      fail($sformatf("planned %0.2f fF is too near the overload threshold", dc * 1e15));
  endtask

  // A shock after the strobe must trip the comparator on vout or the one on
  // vo, which sees the shock less the estimate that C_CLS holds
  task automatic take_shock(int k);
    real vout_shock, vo_shock;
    vout_shock = converted(k, dc);
    vo_shock   = vout_shock - ideal[k];
    if (near_threshold(vout_shock) || near_threshold(vo_shock))
      fail($sformatf("planned shock to %0.2f fF is too near the overload threshold", dc * 1e15));
    if (magnitude(vout_shock) < ovl_vod && magnitude(vo_shock) < ovl_vod)
      fail($sformatf("planned shock to %0.2f fF trips neither comparator", dc * 1e15));
    overloaded[k] = 1'b1;
  endtask

  // The pair that takes the hold at 31.5 keeps hold_memory of OUT before it
  task automatic hand_over(int k);
    real shown;
    shown = k > 0 ? expected_out[k - 1] : 0.0;
    expected_out[k] = overloaded[k] ? shown : ideal[k] + hold_memory * shown;
  endtask

  // ------------------------------------------------------------------------------
  // Checks
  // ------------------------------------------------------------------------------

  int valid_samples = 0;
  int over_samples  = 0;
  int reset_checks  = 0;

  // VALID and OVER from tick 2.5 to 30.5 of period k name the conversion of
  // period k - 1, once a whole period has run since the release
  task automatic check_levels(int half);
    int   k;
    logic window, valid_expected, over_expected;
    real  vod;

    k      = position >= 0 ? position / 32 : -1;
    window = k >= 1 && half >= 5 && half < 61;
    valid_expected = window ? !overloaded[k - 1] : 1'b0;
    over_expected  = window ? overloaded[k - 1] : 1'b0;
    vod = outp - outn;

    if ($isunknown(valid) || $isunknown(over) || $isunknown(ovl) || $isunknown(ovlv))
      fail($sformatf("VALID is %b, OVER is %b, OVL is %b and OVLV is %b", valid, over, ovl, ovlv));
    if (!(outp >= 0.0 && outp <= vdd && outn >= 0.0 && outn <= vdd))
      fail($sformatf("OUTP %g V or OUTN %g V is outside the rails", outp, outn));

    if (valid !== valid_expected)
      fail($sformatf("VALID is %b, expected %b", valid, valid_expected));
    if (over !== over_expected)
      fail($sformatf("OVER is %b, expected %b", over, over_expected));
    if (rst_n !== 1'b1) reset_checks++;

    // OUT at the rise, the middle and the end of the window
    if (window && (half == 5 || half == 30 || half == 60)) begin
      if (valid_expected) valid_samples++;
      else over_samples++;
      if (magnitude(vod - expected_out[k - 1]) > TOLERANCE)
        fail($sformatf("OUT is %0.6f V in the slot of conversion %0d, expected %0.6f V, range %0d",
                       vod, k - 1, expected_out[k - 1], range_of[k - 1]));
    end
  endtask

  always @(posedge clk) begin
    #(0.25 * TICK) check_levels(position >= 0 ? 2 * (position % 32) : -1);
    #(0.5 * TICK)  check_levels(position >= 0 ? 2 * (position % 32) + 1 : -1);
  end

  // The range may move only while Cf is reset
  always @(rng)
    if ($realtime > 1.0 && az !== 1'b1) fail($sformatf("rng moved to %b while az was low", rng));

  // ------------------------------------------------------------------------------
  // Stimulus
  // ------------------------------------------------------------------------------

  task automatic at(int period, real tick);
    wait (position == 32 * period + $rtoi(tick));
    #((tick - $rtoi(tick)) * TICK);
  endtask

  task automatic convert(int period, real dc_ff);
    at(period, 2.3);
    dc = dc_ff * 1e-15;
  endtask

  // dC jumps after the strobe at 18.5 and stays to the next conversion
  task automatic shock(int period, real tick, real dc_ff);
    at(period, tick);
    dc = dc_ff * 1e-15;
    take_shock(period);
  endtask

  initial begin
    // Power-up in reset, with RANGE low
    #0.5 rst_n = 1'b0;
    #(RELEASE - 0.5) rst_n = 1'b1;

    // Conversions of both signs in the low range
    convert(0, 0.0);
    convert(1, 10.0);
    convert(2, -10.0);
    convert(3, 25.0);
    convert(4, -25.0);
    convert(5, 3.7);
    convert(6, -17.2);

    // RANGE rises at an odd time in period 7, so period 8 converts in the
    // high range at the same dC
    convert(7, 20.0);
    at(7, 13.37);
    range = 1'b1;

    // Conversions of both signs in the high range
    convert(9, 100.0);
    convert(10, -100.0);
    convert(11, 47.3);
    convert(12, -61.9);

    // RANGE falls just before the edge of tick 31, so period 13 is low
    at(12, 30.9);
    range = 1'b0;
    convert(13, 12.0);

    // RANGE rises just after the edge of tick 31, so period 15 stays low
    // and period 16 is high
    at(14, 31.1);
    range = 1'b1;

    // RANGE falls just after the start of period 17, so period 18 is low
    at(17, 0.2);
    range = 1'b0;

    // Overloads of the estimate of both signs in the low range, each followed
    // by a normal conversion
    convert(19, 15.0);
    convert(20, 40.0);
    convert(21, 8.0);
    convert(22, -40.0);
    convert(23, -40.0);
    convert(24, -22.0);

    // Shocks of both signs after the strobe: early and late in the watch of
    // the level shift, and between the strobe and the watch
    convert(25, 15.0);
    shock(25, 21.3, 45.0);
    convert(26, -9.0);
    convert(27, 12.0);
    shock(27, 26.3, -30.0);
    convert(28, -20.0);
    convert(29, -6.0);
    shock(29, 30.2, -50.0);
    convert(30, 24.0);
    convert(31, 5.0);
    shock(31, 19.2, 44.0);
    convert(32, -24.0);

    // Reset in the middle of period 34, released at an odd time with RANGE
    // changed while it is held
    convert(33, 6.0);
    at(34, 13.3);
    rst_n = 1'b0;
    #(1.3 * TICK) range = 1'b1;
    dc = 50.0e-15;
    #(1.6 * TICK) rst_n = 1'b1;

    // Conversions after the release in the high range, and a shock there
    convert(1, -75.0);
    convert(2, 30.0);
    shock(2, 24.3, -180.0);
    convert(3, 90.0);
    at(5, 0.0);

    if (valid_samples != VALID_SAMPLES)
      fail($sformatf("%0d VALID samples were checked, the plan has %0d", valid_samples, VALID_SAMPLES));
    if (over_samples != OVER_SAMPLES)
      fail($sformatf("%0d overloaded samples were checked, the plan has %0d", over_samples, OVER_SAMPLES));
    if (reset_checks < RESET_CHECKS)
      fail($sformatf("only %0d checks ran in reset", reset_checks));
    $display("%0d VALID and %0d overloaded samples and %0d reset levels checked",
             valid_samples, over_samples, reset_checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(RELEASE + 48 * 32 * TICK);
    fail("the stimulus did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
