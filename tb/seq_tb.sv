// ------------------------------------------------------------------------------
// seq_tb.sv  self-checking testbench of the phase sequencer
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_tb;

  localparam real TICK    = 312.5;
  localparam real HALF    = TICK / 2;
  localparam int  PHASES  = 17;
  localparam int  HALVES  = 64;
  localparam int  PERIODS = 32;

  // Phase indices, in the order of the phases vector
  localparam int AZI = 0, AZ = 1, REE = 2, RE = 3, X = 4, LS = 5;
  localparam int TRE_A = 6, TR_A = 7, HDE_A = 8, HD_A = 9;
  localparam int TRE_B = 10, TR_B = 11, HDE_B = 12, HD_B = 13;
  localparam int VALID = 14, ST = 15, OVER = 16;

  // Hold pairs
  localparam int A = 0, B = 1;

  // The strobe of the estimate is taken at this half tick, the watch of the
  // level shift from WATCH_FIRST to WATCH_LAST
  localparam int STROBE      = 37;
  localparam int WATCH_FIRST = 43;
  localparam int WATCH_LAST  = 61;

  // The release edge of the synchroniser counts as tick 30 of period -1
  localparam int RELEASE_HALF = 60;

  string names [PHASES + 1];
  logic  reset_level [PHASES];

  initial begin
    names[AZI]   = "azi";    reset_level[AZI]   = 1'b1;
    names[AZ]    = "az";     reset_level[AZ]    = 1'b1;
    names[REE]   = "ree";    reset_level[REE]   = 1'b1;
    names[RE]    = "re";     reset_level[RE]    = 1'b0;
    names[X]     = "x";      reset_level[X]     = 1'b0;
    names[LS]    = "ls";     reset_level[LS]    = 1'b0;
    names[TRE_A] = "tre_a";  reset_level[TRE_A] = 1'b1;
    names[TR_A]  = "tr_a";   reset_level[TR_A]  = 1'b1;
    names[HDE_A] = "hde_a";  reset_level[HDE_A] = 1'b0;
    names[HD_A]  = "hd_a";   reset_level[HD_A]  = 1'b0;
    names[TRE_B] = "tre_b";  reset_level[TRE_B] = 1'b0;
    names[TR_B]  = "tr_b";   reset_level[TR_B]  = 1'b0;
    names[HDE_B] = "hde_b";  reset_level[HDE_B] = 1'b1;
    names[HD_B]  = "hd_b";   reset_level[HD_B]  = 1'b1;
    names[VALID] = "valid";  reset_level[VALID] = 1'b0;
    names[ST]    = "st";     reset_level[ST]    = 1'b0;
    names[OVER]  = "over";   reset_level[OVER]  = 1'b0;
    names[PHASES] = "rng";
  end

  // ------------------------------------------------------------------------------
  // Device
  // ------------------------------------------------------------------------------

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic range = 1'b1;
  logic ovl = 1'bx;
  logic ovlv = 1'bx;
  logic azi, az, ree, re, x, ls, valid, rng, st, over;
  logic tre_a, tr_a, hde_a, hd_a, tre_b, tr_b, hde_b, hd_b;
  logic [PHASES - 1:0] phases;

  seq dut (.*);

  assign phases = {over, st, valid, hd_b, hde_b, tr_b, tre_b, hd_a, hde_a, tr_a, tre_a,
                   ls, x, re, ree, az, azi};

  always #(HALF) clk = ~clk;

  // ------------------------------------------------------------------------------
  // Overload plan
  // ------------------------------------------------------------------------------

  // Each period of each release has a code: bits 1:0 the lines (ovl, ovlv)
  // that the strobe at 18.0 raises, bits 3:2 the line of a shock in the level
  // shift, bit 4 keeps that line high from the shock to the next strobe, bit 5
  // puts pulses across the falling edges that no decision reads, bits 15:8 the
  // half tick whose falling edge the shock straddles.
  localparam int OVL_LINE = 1, OVLV_LINE = 2, BOTH_LINES = 3;

  function automatic int shock(int line, int at_half, logic held);
    return (at_half << 8) | (line << 2) | (held << 4);
  endfunction

  function automatic int plan(int in_epoch, int k);
    case (in_epoch)
      // Strobe overloads on each line and on both, shocks early and late,
      // glitches, a shock held to the next strobe, two overloads in a row
      1: case (k)
        0:  return OVL_LINE;
        1:  return 32;
        2:  return shock(OVLV_LINE, 43, 0);
        3:  return 32;
        4:  return shock(OVL_LINE, 61, 1);
        5:  return 32;
        6:  return OVLV_LINE;
        7:  return shock(OVLV_LINE, 51, 0);
        8:  return shock(OVL_LINE, 45, 0) | 32;
        9:  return BOTH_LINES;
        10: return shock(OVLV_LINE, 57, 0);
        11: return 32;
        13: return shock(OVL_LINE, 47, 1);
        default: return 0;
      endcase
      // The watch at every half tick from 21.5 to 30.5 on alternate lines,
      // each followed by a normal period
      2: if (k % 2 == 1 && k <= 19)
           return shock(k % 4 == 1 ? OVL_LINE : OVLV_LINE, WATCH_FIRST + k - 1, 0);
         else
           return k % 4 == 2 ? 32 : 0;
      3: case (k)
        1: return OVL_LINE;
        3: return shock(OVLV_LINE, 53, 0);
        default: return 0;
      endcase
      default: return 0;
    endcase
  endfunction

  function automatic int strobe_lines(int code); return code & 3; endfunction
  function automatic int shock_line(int code);   return (code >> 2) & 3; endfunction
  function automatic logic held_shock(int code); return code[4]; endfunction
  function automatic logic glitched(int code);   return code[5]; endfunction
  function automatic int shock_half(int code);   return (code >> 8) & 8'hff; endfunction

  // ------------------------------------------------------------------------------
  // Reference position
  // ------------------------------------------------------------------------------

  int   failures = 0;
  int   rising_edges = 0;      // rising edges since RST_N rose
  int   position = -1;         // half ticks since the release edge, -1 in reset
  int   period = -2;           // -1 for the ticks before the first period
  int   half = 0;
  int   epoch = 0;             // releases so far
  logic stale_lines = 1'b0;
  realtime edge_time = 0;
  logic [1:0] range_sync = 2'b00;
  logic rng_expected = 1'b0;
  event placed;

  task automatic fail(string what);
    failures++;
    if (failures <= 40) $display("%0t ns: %s", $time, what);
  endtask

  always @(negedge rst_n) begin
    rising_edges = 0;
    position = -1;
    period = -2;
    stale_lines = 1'b0;
  end

  // Reference of the RANGE synchroniser, cleared by RST_N
  always @(posedge clk or negedge rst_n)
    if (!rst_n) range_sync <= 2'b00;
    else        range_sync <= {range_sync[0], range};

  // Position and range register move in one process, so that neither reads
  // the position of the edge before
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
      // The lines carry what they held through reset to 30.5 after the release
      if (period == -1 && half == WATCH_LAST) stale_lines = (ovl | ovlv) === 1'b1;
    end
    if (!clk && rst_n && (position < 0 || half == 1)) rng_expected = range_sync[1];
    -> placed;
  end

  always @(negedge rst_n) rng_expected = 1'b0;

  // ------------------------------------------------------------------------------
  // Reference decisions and hold pairs
  // ------------------------------------------------------------------------------

  // Half tick of the overload decision of a period, 0 for none. The strobe
  // wins over a shock, and the ticks before the first period decide nothing.
  function automatic int decision(int k);
    int code;
    if (k < 0) return 0;
    code = plan(epoch, k);
    if (strobe_lines(code) != 0) return STROBE;
    return shock_half(code);
  endfunction

  function automatic logic overloaded(int k);
    return decision(k) != 0;
  endfunction

  // Pair that holds OUT through period k. B holds in reset, the release hands
  // the hold to A at 31.5, and every normal period swaps the pairs.
  function automatic int holder(int k);
    int pair;
    pair = B;
    for (int j = -1; j < k; j++)
      if (!overloaded(j)) pair = 1 - pair;
    return pair;
  endfunction

  // Last period before k whose sample was normal, -1 for the sample that pair
  // A takes as the release ends
  function automatic int last_normal(int k);
    for (int j = k - 1; j >= 0; j--)
      if (!overloaded(j)) return j;
    return -1;
  endfunction

  // ------------------------------------------------------------------------------
  // Expected levels
  // ------------------------------------------------------------------------------

  // The channel phases of period -1 keep their reset levels, and period 0
  // starts as after an overloaded period, with the sample phase already on
  function automatic logic channel_phase(int phase, int k, int h);
    int   decided, recover;
    logic current, earlier;
    decided = decision(k);
    current = decided != 0;
    earlier = k == 0 || overloaded(k - 1);
    recover = decided == STROBE ? 40 : decided + 1;
    case (phase)
      AZI:   return (h >= 1 && h < 8) || (current && h >= recover) || (earlier && h < 1);
      AZ:    return (h >= 1 && h < 9) || (current && h >= recover) || (earlier && h < 1);
      REE:   return (h >= 1 && h < 38) || (current && h >= (decided == STROBE ? 38 : recover))
                    || (earlier && h < 1);
      RE:    return h >= 10 && h < 39;
      X:     return (h >= 11 && !(current && h >= recover + 1)) || (h < 2 && !earlier);
      LS:    return h >= 40 && h < 63 && !(current && h >= decided);
      ST:    return h == 36 || (h >= 42 && h < 62);
      VALID: return k >= 1 && h >= 5 && h < 61 && !overloaded(k - 1);
      OVER:  return k >= 1 && h >= 5 && h < 61 && overloaded(k - 1);
      default: return 1'bx;
    endcase
  endfunction

  // A pair tracks from 0.5 (top plate) and 1.0 (bottom plate) to 30.5 and
  // 31.0. The pair that takes the hold closes both plates at 31.5, and the
  // pair that lets go opens its top plate at 31.0 and leaves OUT at 0.5.
  function automatic logic pair_phase(int phase, int k, int h);
    int   pair, step, now, after, prior;
    pair   = phase < TRE_B ? A : B;
    step   = (phase - TRE_A) % 4;
    now    = holder(k);
    after  = holder(k + 1);
    prior  = holder(k - 1);
    case (step)
      0: return pair != now && h >= 1 && h < 61;
      1: return pair != now && h >= 2 && h < 62;
      2: return (pair == now && (h < 62 || overloaded(k))) || (pair == after && h == 63);
      default: return pair == now || (h == 0 && pair == prior) || (h == 63 && pair == after);
    endcase
  endfunction

  function automatic logic expected(int phase);
    if (position < 0) return reset_level[phase];
    if (phase >= TRE_A && phase <= HD_B) return pair_phase(phase, period, half);
    if (period < 0) return reset_level[phase];
    return channel_phase(phase, period, half);
  endfunction

  // ------------------------------------------------------------------------------
  // Levels, sampled after every edge and before the next
  // ------------------------------------------------------------------------------

  int moves [PHASES + 1];

  task automatic check_levels(string when, logic after_edge);
    string place;
    if (position < 0) place = "in reset";
    else place = $sformatf("%s half tick %0d of period %0d", when, half, period);
    for (int i = 0; i < PHASES; i++)
      if (phases[i] !== expected(i))
        fail($sformatf("%s is %b %s, reference gives %b", names[i], phases[i], place, expected(i)));
    if (rng !== rng_expected)
      fail($sformatf("rng is %b %s, synchroniser gives %b", rng, place, rng_expected));

    // One move at most at an edge, so no output glitches there
    if (after_edge) begin
      for (int i = 0; i <= PHASES; i++) begin
        if (moves[i] > 1) fail($sformatf("%s moved %0d times at one edge %s", names[i], moves[i], place));
        moves[i] = 0;
      end
    end
  endtask

  always @(clk) begin
    #1 check_levels("after", 1'b1);
    #(HALF - 2) check_levels("before the end of", 1'b0);
  end

  always @(negedge rst_n) #1 check_levels("after reset at", 1'b1);

  // ------------------------------------------------------------------------------
  // Edge times
  // ------------------------------------------------------------------------------

  // Every output moves on a clock edge, or at the assertion of RST_N
  logic [PHASES:0] outputs;
  logic [PHASES:0] last;

  assign outputs = {rng, phases};

  initial begin
    last = 'x;
    for (int i = 0; i <= PHASES; i++) moves[i] = 0;
  end

  always @(outputs) begin
    for (int i = 0; i <= PHASES; i++)
      if (outputs[i] !== last[i]) begin
        moves[i]++;
        if (!$isunknown(last[i]) && rst_n && $realtime != edge_time)
          fail($sformatf("%s moved %0.3f ns after a clock edge", names[i], $realtime - edge_time));
      end
    last = outputs;
  end

  // ------------------------------------------------------------------------------
  // Non-overlap
  // ------------------------------------------------------------------------------

  realtime low_since [PHASES];
  realtime high_since [PHASES];
  logic [PHASES - 1:0] previous;

  initial previous = 'x;

  always @(phases) begin
    for (int i = 0; i < PHASES; i++) begin
      if (phases[i] === 1'b0 && previous[i] !== 1'b0) low_since[i] = $realtime;
      if (phases[i] === 1'b1 && previous[i] !== 1'b1) high_since[i] = $realtime;
    end
    previous = phases;
  end

  // Break before make by at least half a tick, checked 10 ps after the
  // closing edge, once every move of that instant is in
  task automatic check_gap(int closing, int other);
    #0.01;
    if (phases[closing] === 1'b1 && phases[other] === 1'b1)
      fail($sformatf("%s and %s are high together", names[closing], names[other]));
    else if (phases[closing] === 1'b1 && $realtime - 0.01 - low_since[other] < HALF - 0.001)
      fail($sformatf("%s closed %0.3f ns after %s opened", names[closing],
                     $realtime - 0.01 - low_since[other], names[other]));
  endtask

  // The plate named first moves at least half a tick after the plate named
  // second has moved to the level given
  task automatic check_order(int later, int earlier, logic level);
    realtime since;
    #0.01;
    since = level ? high_since[earlier] : low_since[earlier];
    if (phases[earlier] !== level || $realtime - 0.01 - since < HALF - 0.001)
      fail($sformatf("%s moved with %s %s for %0.3f ns only", names[later], names[earlier],
                     level ? "closed" : "open", $realtime - 0.01 - since));
  endtask

  // Charge amplifier
  always @(posedge az)  if (rst_n) check_gap(AZ, RE);
  always @(posedge re)  if (rst_n) check_gap(RE, AZ);
  always @(posedge re)  if (rst_n) check_gap(RE, LS);
  always @(posedge ls)  if (rst_n) check_gap(LS, RE);
  always @(posedge ree) if (rst_n) check_gap(REE, LS);
  always @(posedge ls)  if (rst_n) check_gap(LS, REE);

  // Each plate of a pair is on one node at a time
  always @(posedge tre_a) if (rst_n) check_gap(TRE_A, HDE_A);
  always @(posedge hde_a) if (rst_n) check_gap(HDE_A, TRE_A);
  always @(posedge tr_a)  if (rst_n) check_gap(TR_A, HD_A);
  always @(posedge hd_a)  if (rst_n) check_gap(HD_A, TR_A);
  always @(posedge tre_b) if (rst_n) check_gap(TRE_B, HDE_B);
  always @(posedge hde_b) if (rst_n) check_gap(HDE_B, TRE_B);
  always @(posedge tr_b)  if (rst_n) check_gap(TR_B, HD_B);
  always @(posedge hd_b)  if (rst_n) check_gap(HD_B, TR_B);

  // The top plate leaves first and joins the track first: the sample is
  // taken when tre opens, and the held charge is let go when hde opens
  always @(negedge tr_a)  if (rst_n) check_order(TR_A, TRE_A, 1'b0);
  always @(negedge hd_a)  if (rst_n) check_order(HD_A, HDE_A, 1'b0);
  always @(posedge tr_a)  if (rst_n) check_order(TR_A, TRE_A, 1'b1);
  always @(negedge tr_b)  if (rst_n) check_order(TR_B, TRE_B, 1'b0);
  always @(negedge hd_b)  if (rst_n) check_order(HD_B, HDE_B, 1'b0);
  always @(posedge tr_b)  if (rst_n) check_order(TR_B, TRE_B, 1'b1);

  // Every half tick, after the edge and before the next
  task automatic check_pairs();
    if (az && re) fail("az and re are high together");
    if (ree && ls) fail("ree and ls are high together");
    if (re && ls) fail("re and ls are high together");
    if (tre_a && (hde_a || hd_a)) fail("pair A tracks and holds together");
    if (tr_a && (hde_a || hd_a)) fail("pair A tracks and holds together");
    if (tre_b && (hde_b || hd_b)) fail("pair B tracks and holds together");
    if (tr_b && (hde_b || hd_b)) fail("pair B tracks and holds together");
    if (tr_a && tr_b) fail("both pairs are on vout");
    if (hde_a && hde_b) fail("both pairs are on the buffer input");
    if (!(hd_a || hd_b)) fail("no pair drives OUT");
  endtask

  always @(clk) if (rst_n) begin
    #0.01 check_pairs();
    #(HALF - 0.02) if (rst_n) check_pairs();
  end

  // ------------------------------------------------------------------------------
  // The sample on OUT
  // ------------------------------------------------------------------------------

  // The period whose sample each pair took when its top plate opened, -2 for
  // the reset level. VALID names the sample of the period before, OVER the
  // last normal one kept through an overloaded period.
  int taken [2];
  int valid_rises = 0;
  int over_rises = 0;

  always @(negedge rst_n) begin
    taken[A] = -2;
    taken[B] = -2;
  end

  always @(negedge tre_a) if (rst_n && position >= 0) taken[A] = period;
  always @(negedge tre_b) if (rst_n && position >= 0) taken[B] = period;

  task automatic check_sample();
    int shown, wanted;
    if (!rst_n || position < 0 || half < 5 || half >= 61 || !(valid || over)) return;
    if (hde_a === hde_b) begin
      fail($sformatf("hde_a is %b and hde_b %b with VALID or OVER high", hde_a, hde_b));
      return;
    end
    shown  = hde_a ? taken[A] : taken[B];
    wanted = valid ? period - 1 : last_normal(period - 1);
    if (shown != wanted)
      fail($sformatf("OUT holds the sample of period %0d with %s high in period %0d, expected %0d",
                     shown, valid ? "VALID" : "OVER", period, wanted));
  endtask

  always @(clk) #2 check_sample();

  always @(posedge valid) valid_rises++;
  always @(posedge over) over_rises++;

  // ------------------------------------------------------------------------------
  // Range change only at tick 0.5
  // ------------------------------------------------------------------------------

  int rng_moves = 0;

  always @(rng) if (rst_n && position >= 0 && !$isunknown(rng)) begin
    rng_moves++;
    if (half != 1) fail($sformatf("rng moved at half tick %0d", half));
  end

  // ------------------------------------------------------------------------------
  // Overload comparators
  // ------------------------------------------------------------------------------

  // A latch follows its comparator while st is high and keeps its level while
  // st is low. The strobe's decision appears DECIDE after st rises at 18.0
  // and stays to 21.0, where the watch starts and the line follows the level
  // shift. A shock is a pulse across one falling edge, or a level held to the
  // next strobe. In period 0 the lines keep what they held in reset up to
  // the first strobe.
  localparam real DECIDE = 3.0;

  function automatic logic [1:0] line_level(int k, int h);
    int code;
    code = plan(epoch, k);
    if (h >= 36 && h < 42) return strobe_lines(code);
    if (h >= 42 && h < 62)
      return held_shock(code) && shock_half(code) != 0 && h >= shock_half(code) ? shock_line(code) : 2'b00;
    if (h >= 62) return held_shock(code) ? shock_line(code) : 2'b00;
    if (k == 0) return {ovlv, ovl};
    code = plan(epoch, k - 1);
    return held_shock(code) ? shock_line(code) : 2'b00;
  endfunction

  // Pulse across the edge that starts half tick h
  function automatic logic [1:0] line_pulse(int k, int h);
    int code;
    code = plan(epoch, k);
    if (h == shock_half(code)) return shock_line(code);
    if (!glitched(code)) return 2'b00;
    case (h)
      1:  return OVLV_LINE;
      35: return OVL_LINE;
      39: return OVLV_LINE;
      41: return BOTH_LINES;
      63: return OVL_LINE;
      default: return 2'b00;
    endcase
  endfunction

  task automatic drive_lines(logic [1:0] level);
    {ovlv, ovl} = level;
  endtask

  // Each edge drives the lines up to the next one
  task automatic comparators(int k, int h, int in_epoch);
    #(DECIDE);
    if (position < 0 || epoch != in_epoch || (k == 0 && h < 36)) return;
    drive_lines(line_level(k, h) | line_pulse(k, h));
    #(0.3 * HALF - DECIDE);
    if (position < 0 || epoch != in_epoch) return;
    drive_lines(line_level(k, h));
    #(0.4 * HALF);
    if (position < 0 || epoch != in_epoch) return;
    drive_lines(line_level(k, h) | (h == 63 ? 2'b00 : line_pulse(k, h + 1)));
  endtask

  always @(placed) if (rst_n === 1'b1 && position >= 0 && period >= 0 && period < PERIODS)
    comparators(period, half, epoch);

  // Overloads by hold pair, and the half ticks where a shock was taken
  int overloads [2];
  int shock_halves [HALVES];
  int strobes = 0;

  initial begin
    overloads[A] = 0;
    overloads[B] = 0;
    for (int h = 0; h < HALVES; h++) shock_halves[h] = 0;
  end

  always @(placed) if (clk && rst_n && position >= 0 && half == 62 && period >= 0) begin
    if (overloaded(period)) overloads[holder(period)]++;
    if (decision(period) > STROBE) shock_halves[decision(period)]++;
  end

  always @(placed) if (rst_n && position >= 0 && half == 36) #0.01 if (st === 1'b1) strobes++;

  // ------------------------------------------------------------------------------
  // Stimulus
  // ------------------------------------------------------------------------------

  int missing;

  initial begin
    // Power-up in reset, with RANGE and the lines moving while the logic is
    // held, and the lines unknown at the release
    #0.5 rst_n = 1'b0;
    #(2.3 * TICK) range = 1'b1;
    #(1.1 * TICK) ovl = 1'b1;
    #(4.1 * TICK) range = 1'b0;
    #(3.0 * TICK) ovl = 1'b0;
    #(0.4 * TICK) ovlv = 1'b1;
    #(3.1 * TICK) {ovl, ovlv} = 2'bxx;
    #(4.4 * TICK) rst_n = 1'b1;

    // RANGE away from tick 0.5 and on both sides of its sample at 31.0, and
    // in the shocks of periods 7 and 8
    wait (period == 1);
    #(10.3 * TICK) range = 1'b0;
    wait (period == 2);
    #(30.75 * TICK) range = 1'b1;
    wait (period == 3);
    #(31.25 * TICK) range = 1'b0;
    wait (period == 7);
    #(25.7 * TICK) range = 1'b1;
    wait (period == 8);
    #(22.6 * TICK) range = 1'b0;

    // Reset in the level shift after a held shock, so the lines are still
    // high at 30.5 after the release, where no decision may read them
    wait (period == 13);
    #(25.3 * TICK) rst_n = 1'b0;
    #(3.6 * TICK) range = 1'b1;
    #(1.2 * TICK) rst_n = 1'b1;
    wait (period == 0);
    if (!stale_lines) fail("the lines were not high at 30.5 after the release");

    // A reset pulse shorter than half a tick in the estimate, with OVL
    // unknown until the first strobe after it
    wait (period == 21);
    #(12.6 * TICK) rst_n = 1'b0;
    {ovl, ovlv} = 2'bx0;
    #(0.2 * TICK) rst_n = 1'b1;

    wait (period == 5);
    #(2 * 32 * TICK);

    missing = 0;
    for (int h = WATCH_FIRST; h <= WATCH_LAST; h += 2)
      if (shock_halves[h] == 0) missing++;
    if (missing != 0) fail($sformatf("%0d half ticks of the watch took no shock", missing));
    if (overloads[A] < 3 || overloads[B] < 3)
      fail($sformatf("overloads with A holding %0d, with B holding %0d", overloads[A], overloads[B]));
    if (valid_rises < 20) fail($sformatf("VALID rose only %0d times", valid_rises));
    if (over_rises < 15) fail($sformatf("OVER rose only %0d times", over_rises));
    if (rng_moves < 5) fail($sformatf("rng moved only %0d times", rng_moves));
    $display("st strobed %0d times, overloads with A holding %0d and with B holding %0d, VALID rose %0d times, OVER %0d times, rng moved %0d times",
             strobes, overloads[A], overloads[B], valid_rises, over_rises, rng_moves);
    $display("sequence_failures = %0d", failures);
    $finish;
  end

  initial begin
    #(3 * PERIODS * 32 * TICK);
    fail("the stimulus did not finish");
    $display("sequence_failures = %0d", failures);
    $finish;
  end

endmodule
