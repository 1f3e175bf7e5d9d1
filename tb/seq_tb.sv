// ------------------------------------------------------------------------------
// seq_tb.sv  self-checking testbench of the phase sequencer
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_tb;

  localparam real TICK     = 312.5;
  localparam real HALF     = TICK / 2;
  localparam int  PHASES   = 12;
  localparam int  HALVES   = 64;
  localparam int  PERIODS  = 24;

  // ------------------------------------------------------------------------------
  // Phase table in half ticks
  // ------------------------------------------------------------------------------

  int    rise [PHASES];
  int    fall [PHASES];
  logic  held [PHASES];
  string names [PHASES + 1];

  // Filled element by element, which older Icarus releases also accept
  initial begin
    rise[0]  =  1;  fall[0]  =  8;  held[0]  = 1'b1;  names[0]  = "azi";
    rise[1]  =  1;  fall[1]  =  9;  held[1]  = 1'b1;  names[1]  = "az";
    rise[2]  =  1;  fall[2]  = 38;  held[2]  = 1'b1;  names[2]  = "ree";
    rise[3]  = 10;  fall[3]  = 39;  held[3]  = 1'b1;  names[3]  = "re";
    rise[4]  = 11;  fall[4]  =  2;  held[4]  = 1'b0;  names[4]  = "x";
    rise[5]  = 40;  fall[5]  = 63;  held[5]  = 1'b0;  names[5]  = "ls";
    rise[6]  = 41;  fall[6]  = 61;  held[6]  = 1'b1;  names[6]  = "tre";
    rise[7]  = 42;  fall[7]  = 62;  held[7]  = 1'b1;  names[7]  = "tr";
    rise[8]  = 63;  fall[8]  = 40;  held[8]  = 1'b0;  names[8]  = "hd";
    rise[9]  =  1;  fall[9]  = 39;  held[9]  = 1'b0;  names[9]  = "valid";
    rise[10] = 36;  fall[10] = 37;  held[10] = 1'b0;  names[10] = "st";
    rise[11] =  1;  fall[11] = 39;  held[11] = 1'b0;  names[11] = "over";
    names[12] = "rng";
  end

  localparam int REE = 2, RE = 3, LS = 5, TRE = 6, TR = 7, HD = 8, VALID = 9, OVER = 11;

  // An overloaded period keeps ree and re closed to its end and has no level
  // shift. re then falls with ls's usual fall. It does not track either, so
  // hd stays closed through it and tre and tr stay open.
  localparam int RE_OVERLOADED_FALL = 63;

  // The release edge of the synchroniser counts as tick 30 of a period -1
  localparam int RELEASE_HALF = 60;
  localparam int RE_LEAVES = 62;

  function automatic logic tabled(int phase, int at);
    if (rise[phase] < fall[phase]) return at >= rise[phase] && at < fall[phase];
    return at >= rise[phase] || at < fall[phase];
  endfunction

  // ------------------------------------------------------------------------------
  // Device
  // ------------------------------------------------------------------------------

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic range = 1'b1;
  logic ovl = 1'bx;
  logic azi, az, ree, re, x, ls, tre, tr, hd, valid, rng, st, over;
  logic [PHASES - 1:0] phases;

  seq dut (.*);

  assign phases = {over, st, valid, hd, tr, tre, ls, x, re, ree, az, azi};

  always #(HALF) clk = ~clk;

  // ------------------------------------------------------------------------------
  // Reference position
  // ------------------------------------------------------------------------------

  int   failures = 0;
  int   rising_edges = 0;      // rising edges since RST_N rose
  int   position = -1;         // half ticks since the release edge, -1 in reset
  int   period = -2;           // -1 for the ticks before the first period
  int   half = 0;
  int   epoch = 0;             // releases so far
  logic moved [PHASES];
  realtime edge_time = 0;
  logic [1:0] range_sync = 2'b00;
  logic rng_expected = 1'b0;

  task automatic fail(string what);
    failures++;
    if (failures <= 40) $display("%0t ns: %s", $time, what);
  endtask

  initial for (int i = 0; i < PHASES; i++) moved[i] = 1'b0;

  always @(negedge rst_n) begin
    rising_edges = 0;
    position = -1;
    period = -2;
    for (int i = 0; i < PHASES; i++) moved[i] = 1'b0;
  end

  // Reference of the RANGE synchroniser, cleared by RST_N
  always @(posedge clk or negedge rst_n)
    if (!rst_n) range_sync <= 2'b00;
    else        range_sync <= {range_sync[0], range};

  // Position, range register and period check move in one process, so that
  // none of them reads the position of the edge before
  always @(clk) begin
    edge_time = $realtime;
    if (clk && rst_n && position < 0) begin
      rising_edges++;
      if (rising_edges == 2) begin
        position = 0;
        epoch++;
      end
    end else if (position >= 0) begin
      position++;
    end
    if (position >= 0) begin
      half = (RELEASE_HALF + position) % HALVES;
      period = (RELEASE_HALF + position) / HALVES - 1;
      for (int i = 0; i < PHASES; i++)
        if (half == rise[i] || half == fall[i]) moved[i] = 1'b1;
      // re leaves its reset level on the first rising edge after the release
      if (half == RE_LEAVES) moved[RE] = 1'b1;
      if (half == 0) check_period();
    end
    if (!clk && rst_n && (position < 0 || half == 1)) rng_expected = range_sync[1];
  end

  always @(negedge rst_n) rng_expected = 1'b0;

  // ------------------------------------------------------------------------------
  // Overload comparator
  // ------------------------------------------------------------------------------

  // OVL follows the request a few ns after st rises and holds it until the next
  // strobe, as the latch of the comparator does. decided keeps each period's
  // decision, offset by two so that period -2 has a place.
  localparam real DECIDE = 3.0;

  logic overload_request = 1'b0;
  logic decided [PERIODS + 2];
  int   strobes = 0;
  int   overloads = 0;

  function automatic logic overloaded(int at_period);
    if (at_period < -2 || at_period >= PERIODS) return 1'b0;
    return decided[at_period + 2];
  endfunction

  initial for (int i = 0; i < PERIODS + 2; i++) decided[i] = 1'b0;

  always @(negedge rst_n)
    for (int i = 0; i < PERIODS + 2; i++) decided[i] = 1'b0;

  always @(posedge st) begin
    strobes++;
    if (!rst_n || position < 0) fail("st rose in reset");
    else if (period >= 0 && period < PERIODS) decided[period + 2] = overload_request;
    if (overload_request) overloads++;
    #(DECIDE) ovl = overload_request;
  end

  // ------------------------------------------------------------------------------
  // Expected levels
  // ------------------------------------------------------------------------------

  function automatic logic planned(int phase, int at, int in_period);
    logic current, earlier;
    current = overloaded(in_period);
    earlier = overloaded(in_period - 1);
    case (phase)
      REE:   return tabled(phase, at) || (current && at >= fall[REE]) || (earlier && at < rise[REE]);
      RE:    return current ? at >= rise[RE] && at < RE_OVERLOADED_FALL : tabled(phase, at);
      LS:    return !current && tabled(phase, at);
      TRE:   return !current && tabled(phase, at);
      TR:    return !current && tabled(phase, at);
      HD:    return current || tabled(phase, at);
      VALID: return !earlier && tabled(phase, at);
      OVER:  return earlier && tabled(phase, at);
      default: return tabled(phase, at);
    endcase
  endfunction

  // An output keeps its reset level until the table first moves it after the
  // release, and VALID and OVER stay low through the first period
  function automatic logic expected(int phase);
    if (position < 0) return held[phase];
    if ((phase == VALID || phase == OVER) && period < 1) return 1'b0;
    if (!moved[phase]) return held[phase];
    return planned(phase, half, period);
  endfunction

  // ------------------------------------------------------------------------------
  // Levels, sampled after every edge and before the next
  // ------------------------------------------------------------------------------

  task automatic check_levels(string when);
    string place;
    int    sample_period;
    if (position < 0) place = "in reset";
    else place = $sformatf("%s half tick %0d of period %0d", when, half, period);
    for (int i = 0; i < PHASES; i++)
      if (phases[i] !== expected(i))
        fail($sformatf("%s is %b %s, table gives %b", names[i], phases[i], place, expected(i)));
    if (rng !== rng_expected)
      fail($sformatf("rng is %b %s, synchroniser gives %b", rng, place, rng_expected));

    // VALID and OVER name the conversion whose sample is held
    if (position >= 0) begin
      sample_period = half >= rise[8] ? period : period - 1;
      if (valid === 1'b1 && overloaded(sample_period))
        fail($sformatf("VALID is high %s for the overloaded sample of period %0d", place, sample_period));
      if (over === 1'b1 && !overloaded(sample_period))
        fail($sformatf("OVER is high %s for the normal sample of period %0d", place, sample_period));
    end
    if (valid === 1'b1 && over === 1'b1) fail($sformatf("VALID and OVER are high together %s", place));
  endtask

  always @(clk) begin
    #1 check_levels("after");
    #(HALF - 2) check_levels("before the end of");
  end

  always @(negedge rst_n) #1 check_levels("after reset at");

  // ------------------------------------------------------------------------------
  // Edge times
  // ------------------------------------------------------------------------------

  // Every output moves on a clock edge, or at the assertion of RST_N
  logic [PHASES:0] outputs;
  logic [PHASES:0] last;
  int   rises [PHASES];
  int   falls [PHASES];
  int   rise_half [PHASES];
  int   fall_half [PHASES];

  assign outputs = {rng, phases};

  initial last = 'x;

  always @(outputs) begin
    for (int i = 0; i <= PHASES; i++)
      if (outputs[i] !== last[i]) begin
        if (!$isunknown(last[i]) && rst_n && $realtime != edge_time)
          fail($sformatf("%s moved %0.3f ns after a clock edge", names[i],
                         $realtime - edge_time));
        if (i < PHASES && rst_n && position >= 0) begin
          if (outputs[i] === 1'b1) begin
            rises[i]++;
            rise_half[i] = half;
          end else if (outputs[i] === 1'b0) begin
            falls[i]++;
            fall_half[i] = half;
          end
        end
      end
    last = outputs;
  end

  // Edges of one output in a whole period, -1 where it has none
  task automatic planned_edges(int phase, int in_period, output int rise_at, output int fall_at);
    logic current, earlier;
    current = overloaded(in_period);
    earlier = overloaded(in_period - 1);
    rise_at = rise[phase];
    fall_at = fall[phase];
    case (phase)
      REE: begin
        if (earlier) rise_at = -1;
        if (current) fall_at = -1;
      end
      RE: if (current) fall_at = RE_OVERLOADED_FALL;
      LS, TRE, TR, HD: if (current) begin
        rise_at = -1;
        fall_at = -1;
      end
      VALID: if (earlier) begin
        rise_at = -1;
        fall_at = -1;
      end
      OVER: if (!earlier) begin
        rise_at = -1;
        fall_at = -1;
      end
      default: ;
    endcase
  endtask

  // Each output of a whole period rises and falls at most once, at its planned
  // ticks
  task automatic check_period();
    int rise_at, fall_at;
    if (period >= 2)
      for (int i = 0; i < PHASES; i++) begin
        planned_edges(i, period - 1, rise_at, fall_at);
        if (rises[i] != (rise_at >= 0) || falls[i] != (fall_at >= 0)
            || rise_half[i] != rise_at || fall_half[i] != fall_at)
          fail($sformatf("%s in period %0d rose %0d times (last at %0.1f) and fell %0d times (last at %0.1f), plan %0.1f and %0.1f",
                         names[i], period - 1, rises[i], rise_half[i] / 2.0, falls[i],
                         fall_half[i] / 2.0, rise_at / 2.0, fall_at / 2.0));
      end
    for (int i = 0; i < PHASES; i++) begin
      rises[i] = 0;
      falls[i] = 0;
      rise_half[i] = -1;
      fall_half[i] = -1;
    end
  endtask

  // ------------------------------------------------------------------------------
  // Non-overlap, break before make by at least half a tick
  // ------------------------------------------------------------------------------

  realtime low_since [PHASES];
  logic [PHASES - 1:0] previous;

  initial previous = 'x;

  always @(phases) begin
    for (int i = 0; i < PHASES; i++)
      if (phases[i] === 1'b0 && previous[i] !== 1'b0) low_since[i] = $realtime;
    previous = phases;
  end

  // Checked 10 ps after the closing edge, once every move of that instant is in
  task automatic check_gap(int closing, int other);
    #0.01;
    if (phases[closing] === 1'b1 && phases[other] === 1'b1)
      fail($sformatf("%s and %s are high together", names[closing], names[other]));
    else if (phases[closing] === 1'b1 && $realtime - 0.01 - low_since[other] < HALF - 0.001)
      fail($sformatf("%s closed %0.3f ns after %s opened", names[closing],
                     $realtime - 0.01 - low_since[other], names[other]));
  endtask

  always @(posedge az)  if (rst_n) check_gap(1, 3);
  always @(posedge re)  if (rst_n) check_gap(3, 1);
  always @(posedge re)  if (rst_n) check_gap(3, 5);
  always @(posedge ls)  if (rst_n) check_gap(5, 3);
  always @(posedge ree) if (rst_n) check_gap(2, 5);
  always @(posedge ls)  if (rst_n) check_gap(5, 2);
  always @(posedge tr)  if (rst_n) check_gap(7, 8);
  always @(posedge hd)  if (rst_n) check_gap(8, 7);
  always @(posedge tre) if (rst_n) check_gap(6, 8);
  always @(posedge hd)  if (rst_n) check_gap(8, 6);

  // Every half tick, after the edge and before the next
  task automatic check_pairs();
    if (az && re && moved[RE]) fail("az and re are high together");
    if (ree && ls) fail("ree and ls are high together");
    if (re && ls) fail("re and ls are high together");
    if (tr && hd) fail("tr and hd are high together");
    if (tre && hd) fail("tre and hd are high together");
  endtask

  always @(clk) if (rst_n) begin
    #1 check_pairs();
    #(HALF - 2) if (rst_n) check_pairs();
  end

  // ------------------------------------------------------------------------------
  // VALID and OVER
  // ------------------------------------------------------------------------------

  realtime hd_rose = -1;
  int      valid_rises = 0;
  int      over_rises = 0;

  always @(posedge hd) hd_rose = $realtime;

  always @(posedge valid) begin
    valid_rises++;
    if (!rst_n || period < 1)
      fail($sformatf("VALID rose in period %0d after release", period));
    else if ($realtime - hd_rose != TICK)
      fail($sformatf("VALID rose %0.3f ns after hd", $realtime - hd_rose));
  end

  always @(posedge over) begin
    over_rises++;
    if (!rst_n || period < 1)
      fail($sformatf("OVER rose in period %0d after release", period));
    // hd stays closed through overloaded periods, so it may have risen whole
    // periods earlier
    else if (hd !== 1'b1 || $realtime - hd_rose < TICK
             || $rtoi($realtime - hd_rose - TICK) % $rtoi(32 * TICK) != 0)
      fail($sformatf("OVER rose %0.3f ns after hd", $realtime - hd_rose));
  end

  // ------------------------------------------------------------------------------
  // Range change only at tick 0.5
  // ------------------------------------------------------------------------------

  int rng_moves = 0;

  always @(rng) if (rst_n && position >= 0 && !$isunknown(rng)) begin
    rng_moves++;
    if (half != 1) fail($sformatf("rng moved at half tick %0d", half));
  end

  // ------------------------------------------------------------------------------
  // Stimulus
  // ------------------------------------------------------------------------------

  // Overloaded conversions of each release, requested from tick 5 of their
  // period until the next request
  function automatic logic plan(int in_epoch, int in_period);
    case (in_epoch)
      1: return in_period == 0 || (in_period >= 3 && in_period <= 5);
      2: return in_period == 1;
      3: return in_period == 2 || in_period == 3;
      default: return 1'b0;
    endcase
  endfunction

  always @(clk) if (position >= 0 && half == 10) overload_request = plan(epoch, period);

  // Short pulses on OVL across each edge that acts on the decision after the
  // strobe, none of which the sequencer may take
  task automatic ovl_pulse(real at_tick);
    logic kept;
    #(at_tick * TICK);
    kept = ovl;
    ovl = !kept;
    #(0.3 * TICK) ovl = kept;
  endtask

  task automatic ovl_glitches();
    fork
      ovl_pulse(18.85);
      ovl_pulse(19.35);
      ovl_pulse(19.85);
      ovl_pulse(30.35);
      ovl_pulse(31.35);
    join
  endtask

  initial begin
    // power-up in reset, with RANGE and OVL moving while the logic is held
    #0.5 rst_n = 1'b0;
    #(2.3 * TICK) range = 1'b1;
    #(1.1 * TICK) ovl = 1'b1;
    #(4.1 * TICK) range = 1'b0;
    #(3.0 * TICK) ovl = 1'b0;
    #(3.1 * TICK) ovl = 1'bx;
    #(4.4 * TICK) rst_n = 1'b1;

    // an overload in the first period, then a normal one with glitches on
    // OVL, range changes away from tick 0.5 and on both sides of the tick 31
    // sample, and overloads in periods 3 to 5
    wait (period == 1);
    fork
      #(10.3 * TICK) range = 1'b0;
      ovl_glitches();
    join
    wait (period == 2);
    #(30.75 * TICK) range = 1'b1;
    wait (period == 3);
    #(31.25 * TICK) range = 1'b0;

    // glitches on OVL in an overloaded period
    wait (period == 4);
    ovl_glitches();

    // reset in the middle of the track phase of an overloaded period, with
    // OVL unknown until the first strobe after the release
    wait (period == 5);
    #(25.3 * TICK) rst_n = 1'b0;
    #(1.0 * TICK) ovl = 1'bx;
    #(3.6 * TICK) range = 1'b1;
    #(1.2 * TICK) rst_n = 1'b1;

    // a reset pulse shorter than half a tick, after the overload of period 1
    wait (period == 2);
    #(12.6 * TICK) rst_n = 1'b0;
    #(0.2 * TICK) rst_n = 1'b1;

    wait (period == 3);
    #(3 * 32 * TICK);

    if (valid_rises < 6) fail($sformatf("VALID rose only %0d times", valid_rises));
    if (over_rises < 5) fail($sformatf("OVER rose only %0d times", over_rises));
    if (rng_moves < 3) fail($sformatf("rng moved only %0d times", rng_moves));
    $display("st rose %0d times with %0d overloads, VALID %0d times, OVER %0d times, and rng moved %0d times",
             strobes, overloads, valid_rises, over_rises, rng_moves);
    $display("sequence_failures = %0d", failures);
    $finish;
  end

  initial begin
    #(PERIODS * 32 * TICK * 2);
    fail("the stimulus did not finish");
    $display("sequence_failures = %0d", failures);
    $finish;
  end

endmodule
