// ------------------------------------------------------------------------------
// romer.sv  real-number model of the readout channel
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// The state moves in zero time at each phase edge and each step reads the one
// before, so the edge processes assign with '=' as a model does
/* verilator lint_off DECLFILENAME */
/* verilator lint_off BLKSEQ */

// st is a transparent latch enable, so the process it gates is a latch by
// intent, and the latch reads vo and vout that the phase edges also sample
/* verilator lint_off LATCH */
/* verilator lint_off SYNCASYNCNET */

module romer_model #(
  parameter int NOISE = 1,
  parameter int SEED  = 1
) (
  input  logic azi,
  input  logic az,
  input  logic ree,
  input  logic re,
  input  logic x,
  input  logic ls,
  input  logic tre_a,
  input  logic tr_a,
  input  logic hde_a,
  input  logic hd_a,
  input  logic tre_b,
  input  logic tr_b,
  input  logic hde_b,
  input  logic hd_b,
  input  logic rng,
  input  logic st,
  input  real  dc,
  output real  outp,
  output real  outn,
  output logic ovl,
  output logic ovlv
);

  localparam real PI = 3.141592653589793;

  // ota_gain_ends is measured at VCM +/- 0.42 V a side
  localparam real VOD_GAIN_END = 0.84;

  // ------------------------------------------------------------------------------
  // Parameters
  // ------------------------------------------------------------------------------

  localparam int NAMES = 18;

  localparam int VDD           = 0;
  localparam int VEXC          = 1;
  localparam int CF_UNIT       = 2;
  localparam int C_SENSE       = 3;
  localparam int A_MID         = 4;
  localparam int A_END         = 5;
  localparam int BETA_ES_LOW   = 6;
  localparam int BETA_ES_HIGH  = 7;
  localparam int BETA_LS_LOW   = 8;
  localparam int BETA_LS_HIGH  = 9;
  localparam int G_SH          = 10;
  localparam int VOD_SWING     = 11;
  localparam int OVL_VOD       = 12;
  localparam int SENSE_SIGMA   = 13;
  localparam int FLICKER_SIGMA = 14;
  localparam int OUT_SIGMA     = 15;
  localparam int HOLD_SIGMA    = 16;
  localparam int HOLD_MEMORY   = 17;

  string names [NAMES];
  real   param [NAMES];
  bit    found [NAMES];

  real vdd, vexc, cf_unit, c_sense, a_mid, a_end;
  real beta_es_low, beta_es_high, beta_ls_low, beta_ls_high;
  real g_sh, vod_swing, ovl_vod;
  real sense_sigma, flicker_sigma, out_sigma, hold_sigma, hold_memory;
  real vcm;

  int noise = NOISE;

  // The seed of $random counts as written only in Verilator's lint
  /* verilator lint_off UNUSEDSIGNAL */
  int seed = SEED;
  /* verilator lint_on UNUSEDSIGNAL */

  function automatic int slot(string name);
    for (int i = 0; i < NAMES; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  // Text from the first '#' on is a comment
  function automatic string uncommented(string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") return line.substr(0, i - 1);
    return line;
  endfunction

  task automatic read_params();
    string file, line, name, rest;
    real   value;
    int    fd, count, index, number;

    names[VDD]           = "vdd";
    names[VEXC]          = "vexc";
    names[CF_UNIT]       = "cf_unit";
    names[C_SENSE]       = "c_sense";
    names[A_MID]         = "a_mid";
    names[A_END]         = "a_end";
    names[BETA_ES_LOW]   = "beta_es_low";
    names[BETA_ES_HIGH]  = "beta_es_high";
    names[BETA_LS_LOW]   = "beta_ls_low";
    names[BETA_LS_HIGH]  = "beta_ls_high";
    names[G_SH]          = "g_sh";
    names[VOD_SWING]     = "vod_swing";
    names[OVL_VOD]       = "ovl_vod";
    names[SENSE_SIGMA]   = "sense_sigma";
    names[FLICKER_SIGMA] = "flicker_sigma";
    names[OUT_SIGMA]     = "out_sigma";
    names[HOLD_SIGMA]    = "hold_sigma";
    names[HOLD_MEMORY]   = "hold_memory";
    for (int i = 0; i < NAMES; i++) found[i] = 1'b0;

    if (!$value$plusargs("params=%s", file))
      $fatal(1, "romer_model: no parameter file, give +params=FILE");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "romer_model: cannot open %s", file);

    number = 0;
    while ($fgets(line, fd) != 0) begin
      number++;
      count = $sscanf(uncommented(line), "%s %f %s", name, value, rest);
      if (count <= 0) continue;
      if (count == 3) $fatal(1, "romer_model: %s line %0d has %s after its value", file, number, rest);
      if (count != 2) $fatal(1, "romer_model: %s line %0d is not 'name value'", file, number);
      index = slot(name);
      if (index < 0) $fatal(1, "romer_model: %s line %0d names unknown parameter %s", file, number, name);
      if (found[index]) $fatal(1, "romer_model: %s line %0d repeats %s", file, number, name);
      param[index] = value;
      found[index] = 1'b1;
    end
    $fclose(fd);

    for (int i = 0; i < NAMES; i++)
      if (!found[i]) $fatal(1, "romer_model: %s has no %s", file, names[i]);

    vdd           = param[VDD];
    vexc          = param[VEXC];
    cf_unit       = param[CF_UNIT];
    c_sense       = param[C_SENSE];
    a_mid         = param[A_MID];
    a_end         = param[A_END];
    beta_es_low   = param[BETA_ES_LOW];
    beta_es_high  = param[BETA_ES_HIGH];
    beta_ls_low   = param[BETA_LS_LOW];
    beta_ls_high  = param[BETA_LS_HIGH];
    g_sh          = param[G_SH];
    vod_swing     = param[VOD_SWING];
    ovl_vod       = param[OVL_VOD];
    sense_sigma   = param[SENSE_SIGMA];
    flicker_sigma = param[FLICKER_SIGMA];
    out_sigma     = param[OUT_SIGMA];
    hold_sigma    = param[HOLD_SIGMA];
    hold_memory   = param[HOLD_MEMORY];
    vcm           = vdd / 2.0;
  endtask

  // ------------------------------------------------------------------------------
  // Noise
  // ------------------------------------------------------------------------------

  // Box-Muller on $random, whose sequence the language fixes, so a seed
  // repeats exactly
  function automatic real normal();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = $unsigned($random(seed)) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // ------------------------------------------------------------------------------
  // State
  // ------------------------------------------------------------------------------

  real  cf;          // feedback capacitance of the range
  logic high;        // range of cf
  real  sense;       // frozen sense-node noise, differential
  real  v;           // ideal output of the charge now on cf
  real  k_e;         // loop gain of the estimate
  real  v_e;         // ideal output when ree opened
  real  k_e_held;    // loop gain of that estimate
  real  vo_e;        // estimate held on C_CLS
  real  vo;          // OTA output, differential
  real  vout;        // channel output, differential
  logic estimating;  // ree as the last evaluation saw it
  real  taken_a;     // sample of pair A, from its last track
  real  taken_b;
  real  held_a;      // pair A on the buffer input, sample and memory
  real  held_b;
  logic holding_a;   // hde_a as the last hold evaluation saw it
  logic holding_b;
  real  out;         // OUT, differential

  initial begin
    void'($value$plusargs("noise=%d", noise));
    void'($value$plusargs("seed=%d", seed));
    if (noise != 0 && noise != 1) $fatal(1, "romer_model: +noise=%0d is neither 0 nor 1", noise);
    read_params();

    high       = 1'b0;
    cf         = cf_unit;
    sense      = 0.0;
    v          = 0.0;
    k_e        = 1.0;
    v_e        = 0.0;
    k_e_held   = 1.0;
    vo_e       = 0.0;
    vo         = 0.0;
    vout       = 0.0;
    estimating = 1'b0;
    taken_a    = 0.0;
    taken_b    = 0.0;
    held_a     = 0.0;
    held_b     = 0.0;
    holding_a  = 1'b0;
    holding_b  = 1'b0;
    out        = 0.0;
    ovl        = 1'b0;
    ovlv       = 1'b0;
    outp       = vcm;
    outn       = vcm;
  end

  function automatic real ota_gain(real vod);
    return 1.0 / (1.0 / a_mid + (1.0 / a_end - 1.0 / a_mid) * (vod / VOD_GAIN_END) ** 2);
  endfunction

  function automatic real clipped(real vod);
    if (vod > vod_swing)  return vod_swing;
    if (vod < -vod_swing) return -vod_swing;
    return vod;
  endfunction

  function automatic real magnitude(real vod);
    return vod < 0.0 ? -vod : vod;
  endfunction

  // ------------------------------------------------------------------------------
  // Sense noise
  // ------------------------------------------------------------------------------

  always @(negedge azi)
    if (azi === 1'b0) sense = noise * (sense_sigma * normal() + flicker_sigma * normal());

  // ------------------------------------------------------------------------------
  // Charge amplifier
  // ------------------------------------------------------------------------------

  // Correlated level shifting: 1 + K_EQ = (1 + K_E)(1 + K_LS), after Shiah,
  // "Design Techniques for Low-Power Low-Noise CMOS Capacitive-Sensor Readout
  // Circuits", Section 4.1, with the lambda of C_CLS held in beta_ls. Charge
  // that arrives after ree opens (a shock) sees the level-shift loop alone.
  // vo is then vout less the estimate on C_CLS, which the watch compares.
  task automatic amplifier();
    real k_ls, settled;
    if (az === 1'b1) begin
      // Cf reset, vo and vout on VCM; the range changes only here
      high = rng === 1'b1;
      cf   = cf_unit * (high ? 4.0 : 1.0);
      v    = 0.0;
      vo   = 0.0;
      vout = 0.0;
    end else begin
      v = (x === 1'b1 ? vexc * dc / cf : 0.0) + c_sense / cf * sense;

      if (re === 1'b1) begin
        k_e  = ota_gain(v) * (high ? beta_es_high : beta_es_low);
        vo   = clipped(v / (1.0 + 1.0 / k_e));
        vout = vo;
      end

      if (estimating && ree !== 1'b1) begin
        v_e      = v;
        k_e_held = k_e;
        vo_e     = vo;
      end

      if (ls === 1'b1) begin
        k_ls    = a_mid * (high ? beta_ls_high : beta_ls_low);
        settled = v - v_e / ((1.0 + k_e_held) * (1.0 + k_ls)) - (v - v_e) / (1.0 + k_ls);
        vo      = clipped(settled - vo_e);
        vout    = vo + vo_e;
      end
    end
    estimating = ree === 1'b1;
  endtask

  always @(az or rng or x or dc or sense or re or ree or ls) amplifier();

  // ------------------------------------------------------------------------------
  // Overload comparators
  // ------------------------------------------------------------------------------

  // ovl on vo and ovlv on vout, transparent while st is high
  always @(st or vo or vout)
    if (st === 1'b1) begin
      ovl  = magnitude(vo) > ovl_vod;
      ovlv = magnitude(vout) > ovl_vod;
    end

  // ------------------------------------------------------------------------------
  // Ping-pong hold
  // ------------------------------------------------------------------------------

  // A tracking pair takes its sample when its top plate leaves VCM
  function automatic real sample();
    return g_sh * (vout + noise * out_sigma * normal()) + noise * hold_sigma * normal();
  endfunction

  always @(negedge tre_a)
    if (tre_a === 1'b0 && tr_a === 1'b1) taken_a = sample();

  always @(negedge tre_b)
    if (tre_b === 1'b0 && tr_b === 1'b1) taken_b = sample();

  // A pair that closes hde takes the hold and keeps hold_memory of the
  // sample on OUT before it. OUT is the buffer's copy of the pair whose top
  // plate is on the buffer input and bottom plate on OUT, and keeps its level
  // while neither pair is.
  always @(hde_a or hd_a or hde_b or hd_b) begin
    if (hde_a === 1'b1 && !holding_a) held_a = taken_a + hold_memory * out;
    if (hde_b === 1'b1 && !holding_b) held_b = taken_b + hold_memory * out;
    holding_a = hde_a === 1'b1;
    holding_b = hde_b === 1'b1;

    if (hde_a === 1'b1 && hd_a === 1'b1)      out = held_a;
    else if (hde_b === 1'b1 && hd_b === 1'b1) out = held_b;
    outp = vcm + out / 2.0;
    outn = vcm - out / 2.0;
  end

endmodule
