// ------------------------------------------------------------------------------
// seq.sv  phase sequencer of the readout channel
// ------------------------------------------------------------------------------

module seq (
  input  logic clk,
  input  logic rst_n,
  input  logic range,
  input  logic ovl,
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
  // counts as tick 30. tre and tr then open at 30.5 and 31.0 and hd closes at
  // 31.5 as at the end of any period, and the first period starts at tick 0 on
  // the fourth rising edge after RST_N rises.
  localparam logic [4:0] TICK_RESET = 5'd30;

  logic [4:0] tick;
  logic [4:0] tick_next;

  assign tick_next = tick + 5'd1;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) tick <= TICK_RESET;
    else             tick <= tick_next;

  // ------------------------------------------------------------------------------
  // Whole-tick registers
  // ------------------------------------------------------------------------------

  // No library flip-flop moves on both clock edges, so an output with edges on
  // both phases is the OR of a register on each phase. The pair hands over while
  // both are high, so one input of the OR moves at any edge and the output cannot
  // glitch. Both halves reset to the output's reset level, so entering reset
  // moves them the same way.
  logic azi_body, ree_body, re_body, x_body, ls_body, hd_body, st_body;
  logic azi_lead, ree_lead, re_tail, x_lead, ls_tail, hd_lead, st_gate;
  logic primed;

  // Overload decision of this period, taken at 18.5, and of the held sample,
  // taken when hd closes at 31.5
  logic ovl_reg;
  logic over_held;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      tr       <= 1'b1;
      azi_body <= 1'b1;
      ree_body <= 1'b1;
      re_body  <= 1'b1;
      x_body   <= 1'b0;
      ls_body  <= 1'b0;
      hd_body  <= 1'b0;
      st_body  <= 1'b0;
      primed   <= 1'b0;
    end else begin
      // An overloaded period does not track, so the hold capacitors never take
      // the clipped estimate and OUT keeps the last sample, flagged by OVER
      if      (tick_next == 5'd21) tr <= !ovl_reg;
      else if (tick_next == 5'd31) tr <= 1'b0;

      if      (tick_next == 5'd1)  azi_body <= azi_lead;
      else if (tick_next == 5'd4)  azi_body <= 1'b0;

      // An overloaded period keeps C_CLS on VCM and vout on vo, and skips the
      // level shift, so vout stays inside the OTA's own swing
      if      (tick_next == 5'd1)  ree_body <= ree_lead;
      else if (tick_next == 5'd19) ree_body <= ovl_reg;

      // re is high in reset, so the OTA outputs and with them the sense nodes
      // sit at VCM through re and az; it opens on the first edge after release
      if      (tick_next == 5'd5)  re_body <= 1'b1;
      else if (tick_next == 5'd19) re_body <= ovl_reg;
      else if (tick_next == 5'd31) re_body <= 1'b0;

      if      (tick_next == 5'd6)  x_body <= x_lead;
      else if (tick_next == 5'd1)  x_body <= 1'b0;

      if      (tick_next == 5'd20) ls_body <= !ovl_reg;
      else if (tick_next == 5'd31) ls_body <= 1'b0;

      if      (tick_next == 5'd0)  hd_body <= hd_lead;
      else if (tick_next == 5'd20) hd_body <= ovl_reg;

      if      (tick_next == 5'd18) st_body <= 1'b1;
      else if (tick_next == 5'd19) st_body <= 1'b0;

      // The first period after release samples the held reset level, so VALID
      // waits for the period after it
      if (tick_next == 5'd1) primed <= 1'b1;
    end

  // ------------------------------------------------------------------------------
  // Half-tick registers
  // ------------------------------------------------------------------------------

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      az        <= 1'b1;
      tre       <= 1'b1;
      valid     <= 1'b0;
      over      <= 1'b0;
      azi_lead  <= 1'b1;
      ree_lead  <= 1'b1;
      re_tail   <= 1'b0;
      x_lead    <= 1'b0;
      ls_tail   <= 1'b0;
      hd_lead   <= 1'b0;
      st_gate   <= 1'b0;
      ovl_reg   <= 1'b0;
      over_held <= 1'b0;
    end else begin
      if      (tick == 5'd0)  az <= 1'b1;
      else if (tick == 5'd4)  az <= 1'b0;

      if      (tick == 5'd20) tre <= !ovl_reg;
      else if (tick == 5'd30) tre <= 1'b0;

      if      (tick == 5'd0)  valid <= primed & !over_held;
      else if (tick == 5'd19) valid <= 1'b0;

      if      (tick == 5'd0)  over <= primed & over_held;
      else if (tick == 5'd19) over <= 1'b0;

      // OVL follows the comparator while st is high, from 18.0, and keeps its
      // level until the next strobe
      if (tick == 5'd18) ovl_reg <= ovl;

      if (tick == 5'd31) over_held <= ovl_reg;

      if      (tick == 5'd0)  azi_lead <= 1'b1;
      else if (tick == 5'd1)  azi_lead <= 1'b0;

      if      (tick == 5'd0)  ree_lead <= 1'b1;
      else if (tick == 5'd1)  ree_lead <= 1'b0;

      if      (tick == 5'd18) re_tail <= re_body;
      else if (tick == 5'd19) re_tail <= 1'b0;
      else if (tick == 5'd30) re_tail <= re_body & ovl_reg;
      else if (tick == 5'd31) re_tail <= 1'b0;

      if      (tick == 5'd5)  x_lead <= 1'b1;
      else if (tick == 5'd6)  x_lead <= 1'b0;

      if      (tick == 5'd30) ls_tail <= ls_body;
      else if (tick == 5'd31) ls_tail <= 1'b0;

      if      (tick == 5'd31) hd_lead <= 1'b1;
      else if (tick == 5'd0)  hd_lead <= 1'b0;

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

  assign azi = azi_body | azi_lead;
  assign ree = ree_body | ree_lead;
  assign re  = re_body  | re_tail;
  assign x   = x_body   | x_lead;
  assign ls  = ls_body  | ls_tail;
  assign hd  = hd_body  | hd_lead;

  // The strobe is the overlap of a whole-tick and a half-tick register, so
  // it lasts from 18.0 to 18.5 and one input moves at each edge
  assign st  = st_body  & st_gate;

endmodule
