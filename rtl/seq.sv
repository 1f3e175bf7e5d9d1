// ------------------------------------------------------------------------------
// seq.sv  phase sequencer of the readout channel
// ------------------------------------------------------------------------------

module seq (
  input  logic clk,
  input  logic rst_n,
  input  logic range,
  input  logic ovl,
  input  logic ovlv,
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
  output logic over
);

  // ------------------------------------------------------------------------------
  // Synchronisers
  // ------------------------------------------------------------------------------

  logic [1:0] release_sync;
  logic [1:0] range_sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign rst_sync_n = release_sync[1];

  // Cleared by RST_N itself rather than by the release, so that RANGE is
  // through the synchroniser when the logic starts
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) range_sync <= 2'b00;
    else        range_sync <= {range_sync[0], range};

  // ------------------------------------------------------------------------------
  // Tick counter
  // ------------------------------------------------------------------------------

  // The rising edge that releases the logic, the second after RST_N rises,
  // counts as tick 30. Pair A then leaves the track at 30.5 and 31.0 and takes
  // the hold at 31.5 as at the end of any period, and the first period starts
  // at tick 0 on the fourth rising edge after RST_N rises.
  localparam logic [4:0] TICK_RESET = 5'd30;

  logic [4:0] tick;
  logic [4:0] tick_next;

  assign tick_next = tick + 5'd1;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) tick <= TICK_RESET;
    else             tick <= tick_next;

  // ------------------------------------------------------------------------------
  // Overload decision
  // ------------------------------------------------------------------------------

  // The estimate is judged once, at 18.5, by both comparators while re still
  // ties vout to vo. The level shift is then watched from 21.5 to 30.5, on vo
  // and on vout, so that a shock after the strobe is caught before the track
  // ends. A decision holds to the end of its period.
  logic overload;
  logic over_held;

  // Sample phase entered early in an overloaded period, so that every node the
  // overload saturated is back before the next sample phase ends. recover
  // closes azi, az and ree half a tick after ls and re are open, and
  // recover_x drops the excitation half a tick after that.
  logic recover;
  logic recover_x;

  // Pair that holds the output: 0 for A, 1 for B. The other pair tracks. In
  // reset B holds, so the buffers stay in their loops, and A tracks VCM
  // through az.
  logic holder;

  // ------------------------------------------------------------------------------
  // Whole-tick registers
  // ------------------------------------------------------------------------------

  // No library flip-flop moves on both clock edges, so an output with edges on
  // both phases is the OR of a register on each phase. The pair hands over while
  // both are high, so one input of the OR moves at any edge and the output cannot
  // glitch. Both halves reset to the output's reset level, so entering reset
  // moves them the same way, except the lead of hde_b: B holds in reset and
  // lets go at 31.0 after the release, so its lead must be low by then.
  logic azi_body, ree_body, re_body, x_body, ls_body, st_body, watch;
  logic hde_a_body, hde_b_body;
  logic azi_lead, ree_lead, re_tail, x_lead, ls_tail, st_gate;
  logic hde_a_lead, hde_b_lead;
  logic az_reg;
  logic primed;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      azi_body  <= 1'b1;
      ree_body  <= 1'b1;
      re_body   <= 1'b0;
      x_body    <= 1'b0;
      ls_body   <= 1'b0;
      st_body   <= 1'b0;
      watch     <= 1'b0;
      tr_a      <= 1'b1;
      tr_b      <= 1'b0;
      hde_a_body <= 1'b0;
      hde_b_body <= 1'b1;
      recover   <= 1'b0;
      primed    <= 1'b0;
    end else begin
      if      (tick_next == 5'd1)  azi_body <= azi_lead;
      else if (tick_next == 5'd4)  azi_body <= 1'b0;

      // An overloaded estimate keeps C_CLS on VCM into the early sample phase
      if      (tick_next == 5'd1)  ree_body <= ree_lead;
      else if (tick_next == 5'd19) ree_body <= overload;

      if      (tick_next == 5'd5)  re_body <= 1'b1;
      else if (tick_next == 5'd19) re_body <= 1'b0;

      if      (tick_next == 5'd6)  x_body <= x_lead;
      else if (tick_next == 5'd1)  x_body <= 1'b0;

      if      (tick_next == 5'd20) ls_body <= !overload;
      else if (tick_next == 5'd31) ls_body <= 1'b0;

      if      (tick_next == 5'd18) st_body <= 1'b1;
      else if (tick_next == 5'd19) st_body <= 1'b0;

      if      (tick_next == 5'd21) watch <= 1'b1;
      else if (tick_next == 5'd31) watch <= 1'b0;

      if      (tick_next == 5'd1)                     recover <= 1'b0;
      else if (overload && tick_next >= 5'd20)        recover <= 1'b1;

      // The tracking pair joins vout at 1.0, while az holds vout on VCM, and
      // leaves it at 31.0, half a tick after its top plate
      if (tick_next == 5'd1) begin
        if (holder)  tr_a <= 1'b1;
        else         tr_b <= 1'b1;
      end else if (tick_next == 5'd31) begin
        if (holder)  tr_a <= 1'b0;
        else         tr_b <= 1'b0;
      end

      // The holding pair lets go of the buffer input at 31.0 unless the
      // period is overloaded, in which case it keeps the last normal sample
      // through the next period. Its bottom plate stays on OUT until 0.5, so
      // the charge that the release puts on the buffer input does not depend
      // on the sample it held.
      if (tick_next == 5'd0) begin
        hde_a_body <= hde_a_lead | hde_a_body;
        hde_b_body <= hde_b_lead | hde_b_body;
      end else if (tick_next == 5'd31 && !overload) begin
        if (holder)  hde_b_body <= 1'b0;
        else         hde_a_body <= 1'b0;
      end

      // The first period after release samples the held reset level, so VALID
      // waits for the period after it
      if (tick_next == 5'd3) primed <= 1'b1;
    end

  // ------------------------------------------------------------------------------
  // Half-tick registers
  // ------------------------------------------------------------------------------

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      az_reg    <= 1'b1;
      tre_a     <= 1'b1;
      tre_b     <= 1'b0;
      valid     <= 1'b0;
      over      <= 1'b0;
      azi_lead  <= 1'b1;
      ree_lead  <= 1'b1;
      re_tail   <= 1'b0;
      x_lead    <= 1'b0;
      ls_tail   <= 1'b0;
      hde_a_lead <= 1'b0;
      hde_b_lead <= 1'b0;
      hd_a      <= 1'b0;
      hd_b      <= 1'b1;
      st_gate   <= 1'b0;
      overload  <= 1'b0;
      over_held <= 1'b0;
      recover_x <= 1'b0;
      holder    <= 1'b1;
    end else begin
      if      (tick == 5'd0)  az_reg <= 1'b1;
      else if (tick == 5'd4)  az_reg <= 1'b0;

      if (tick == 5'd0) begin
        if (holder)  tre_a <= 1'b1;
        else         tre_b <= 1'b1;
      end else if (tick == 5'd30) begin
        if (holder)  tre_a <= 1'b0;
        else         tre_b <= 1'b0;
      end

      // The buffers settle from the hand-over at 31.5 for three ticks at
      // ss_cold, so the flags rise at 2.5
      if      (tick == 5'd2)  valid <= primed & !over_held;
      else if (tick == 5'd30) valid <= 1'b0;

      if      (tick == 5'd2)  over <= primed & over_held;
      else if (tick == 5'd30) over <= 1'b0;

      // Either comparator's latch follows it while st is high. The lines are
      // read only while the watch runs, because after the release the latches
      // still hold what reset left in them and 30.5 comes before any strobe.
      if (tick == 5'd18)
        overload <= ovl | ovlv;
      else if (watch && (ovl | ovlv))
        overload <= 1'b1;

      // The hold changes pairs at 31.5 after a normal period, and the pair
      // let go at 31.0 leaves OUT at 0.5
      if (tick == 5'd31) begin
        over_held <= overload;
        if (!overload) begin
          if (holder) begin
            hde_a_lead <= 1'b1;
            hd_a       <= 1'b1;
          end else begin
            hde_b_lead <= 1'b1;
            hd_b       <= 1'b1;
          end
          holder <= !holder;
        end
      end else if (tick == 5'd0) begin
        hde_a_lead <= 1'b0;
        hde_b_lead <= 1'b0;
        hd_a       <= !holder;
        hd_b       <= holder;
      end

      recover_x <= recover;

      if      (tick == 5'd0)  azi_lead <= 1'b1;
      else if (tick == 5'd1)  azi_lead <= 1'b0;

      if      (tick == 5'd0)  ree_lead <= 1'b1;
      else if (tick == 5'd1)  ree_lead <= 1'b0;

      if      (tick == 5'd18) re_tail <= re_body;
      else if (tick == 5'd19) re_tail <= 1'b0;

      if      (tick == 5'd5)  x_lead <= 1'b1;
      else if (tick == 5'd6)  x_lead <= 1'b0;

      if      (tick == 5'd30) ls_tail <= ls_body;
      else if (tick == 5'd31) ls_tail <= 1'b0;

      if      (tick == 5'd17) st_gate <= 1'b1;
      else if (tick == 5'd18) st_gate <= 1'b0;
    end

  // Range register, cleared while RST_N is low, then loaded from the
  // synchroniser until the release and at tick 0.5 after it. The synchronised
  // reset is read here as data on purpose, half a tick after it moves.
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(negedge clk or negedge rst_n)
    if      (!rst_n)                     rng <= 1'b0;
    else if (!rst_sync_n || tick == 5'd0) rng <= range_sync[1];
  /* verilator lint_on SYNCASYNCNET */

  // ------------------------------------------------------------------------------
  // Outputs on both phases
  // ------------------------------------------------------------------------------

  // At the end of an early sample phase, tick 1.0, the leads of azi and ree and
  // az_reg are already high, so recover falls under them without a glitch
  assign azi = azi_body | azi_lead | recover;
  assign az  = az_reg | recover;
  assign ree = ree_body | ree_lead | recover;
  assign re  = re_body  | re_tail;
  assign x   = (x_body | x_lead) & !recover_x;
  assign hde_a = hde_a_body | hde_a_lead;
  assign hde_b = hde_b_body | hde_b_lead;

  // A shock opens the level shift at the edge that decides it
  assign ls  = (ls_body | ls_tail) & !overload;

  // The strobe of the estimate, from 18.0 to 18.5, is the overlap of a
  // whole-tick and a half-tick register; the watch of the level shift runs
  // from 21.0 to 31.0 and is decided at half ticks up to 30.5
  assign st  = (st_body & st_gate) | watch;

endmodule
