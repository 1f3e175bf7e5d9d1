ovd: overload comparator trip points, offset and kickback
* ------------------------------------------------------------------------------
* ovd.sp  overload comparator trip, offset and kickback
* ------------------------------------------------------------------------------

.param tick = 312.5n
.param tst  = 0.5u

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd   VDD  0 {vdd}
vcm   VCM  0 {vdd/2}

* The preamplifier tails take NB from the bias cell
xbias VDD 0 NB PB NC PC VCMB bias

* ------------------------------------------------------------------------------
* OTA outputs as the comparator sees them in the estimate
* ------------------------------------------------------------------------------

* Each output carries C_CLS (4 pF) and its route, and the OTA closes its loop
* through it with a time constant near 0.5 us. The levels are moved with
* alter between runs, so every run starts settled. vpx and vnx add a step in
* the last run only.
vop   ops  0 {vdd/2}
von   ons  0 {vdd/2}
vpx   opx  ops pulse(0 0 0.7u 1n 1n 10u 20u)
vnx   onx  ons pulse(0 0 0.7u 1n 1n 10u 20u)
rop   opx  OP 125k
ron   onx  ON 125k
cop   OP   0  4p
con   ON   0  4p

* Strobes from the sequencer, 1 ns edges through 100 Ohm, high for half a
* tick as from 18.0 to 18.5 of the channel's period
vst   sts  0 pulse(0 {vdd} {tst-0.5n} 1n 1n {tick/2-1n} 5.5u)
rst   sts  ST 100
cst   ST   0  20f

* OVL load: the route and one kit cell input of the sequencer
xdut  VDD 0 OP ON ST NB OVL ovd
covl  OVL  0  20f

* ------------------------------------------------------------------------------
* Cf unit alone
* ------------------------------------------------------------------------------

* One cap_mim_m3_1 of the bank's size driven by a 1 V/us ramp: its current in
* uA is its capacitance in pF.
xcu   cu  0  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
vcu   cu  0  pwl(0 0 1u 1)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Each trip point is found by bisection over one strobe a run, with OP and ON
* placed symmetrically about VCM as the CMFB holds them. A run stops half a
* tick after the strobe, where the sequencer takes OVL. A comparator that
* never trips in the search span gets the span's end, which fails its rows.
.control
* Vectors that outlive an analysis live in the const plot, so every one is
* made there before the first run
setplot const
let cf_unit = 0
let fs_estimate = 0
let vmid = 0
let half = 0
let t_strobe = 0.5e-6
let t_tick = 312.5e-9
let t_stop = t_strobe + t_tick / 2
let low = 0
let high = 0
let found = 0
let level = 0
let step = 0
let at_low = 0
let at_high = 0
let decision = 0
let vth_now = 0
let trip_pos = 0
let trip_neg = 0
let vth_pos = 0
let vth_neg = 0

* Cf unit and the full-scale estimate a side, VEXC 25 fF / (2 Cf)
tran 10n 1u
meas tran icu avg i(vcu) from=0.2u to=0.8u
let cf_unit = -icu / 1e6
let fs_estimate = 0.9 * 25e-15 / (2 * cf_unit)
let vmid = v(vcm)[0]
let half = vmid

* Bisection of each comparator
foreach sign 1 -1
  let low = 0.2
  let high = 0.7
  let found = 1

  * the span must hold the trip: low at its bottom, high at its top
  let level = low
  alter vop dc = $&vmid + $sign * $&level
  alter von dc = $&vmid - $sign * $&level
  tran 1n $&t_stop
  let at_low = v(ovl)[length(v(ovl)) - 1]
  let level = high
  alter vop dc = $&vmid + $sign * $&level
  alter von dc = $&vmid - $sign * $&level
  tran 1n $&t_stop
  let at_high = v(ovl)[length(v(ovl)) - 1]
  if at_low gt half
    let found = 0
    let high = low
  end
  if at_high lt half
    let found = 0
    let low = high
  end

  let step = 0
  while step lt 14
    if found gt 0
      let level = (low + high) / 2
      alter vop dc = $&vmid + $sign * $&level
      alter von dc = $&vmid - $sign * $&level
      tran 1n $&t_stop
      let decision = v(ovl)[length(v(ovl)) - 1]
      if decision gt half
        let high = level
      else
        let low = level
      end
    end
    let step = step + 1
  end
  let vth_now = v(xdut.vth)[0]
  if $sign gt 0
    let trip_pos = (low + high) / 2
    let vth_pos = vth_now - vmid
  else
    let trip_neg = (low + high) / 2
    let vth_neg = vth_now - vmid
  end
end

* Latch and kickback. OP starts 0.1 V above its trip point for the first
* strobe and steps to the full-scale estimate at 0.7 us. The latch must hold
* the overload until the second strobe at 6 us, which must clear it, and the
* kickback of that strobe is read on OP and ON.
let level = fs_estimate
alter vop dc = $&vmid + $&level
alter von dc = $&vmid - $&level
let step_size = trip_pos + 0.1 - fs_estimate
alter @vpx[pulse] = [ $&step_size 0 0.7u 1n 1n 10u 20u ]
tran 1n 6.7u
meas tran ovl_first find v(ovl) at=0.66u
meas tran ovl_held find v(ovl) at=5.9u
meas tran ovl_second find v(ovl) at=6.3u
meas tran op_before find v(op) at=5.95u
meas tran on_before find v(on) at=5.95u
meas tran op_peak max v(op) from=5.95u to=6.3125u
meas tran op_dip min v(op) from=5.95u to=6.3125u
meas tran on_peak max v(on) from=5.95u to=6.3125u
meas tran on_dip min v(on) from=5.95u to=6.3125u
meas tran op_late find v(op) at=6.3125u
meas tran on_late find v(on) at=6.3125u
let kick_op = max(op_peak - op_before, op_before - op_dip)
let kick_on = max(on_peak - on_before, on_before - on_dip)
let kick_mv = 1e3 * max(kick_op, kick_on)
let residue_op = abs(op_late - op_before)
let residue_on = abs(on_late - on_before)
let kick_residue_mv = 1e3 * max(residue_op, residue_on)
let latch_errors = (ovl_first lt half) + (ovl_held lt half) + (ovl_second gt half)

let trip_pos_mv = 1e3 * trip_pos
let trip_neg_mv = 1e3 * trip_neg
let offset_pos_mv = 1e3 * (trip_pos - vth_pos)
let offset_neg_mv = 1e3 * (trip_neg - vth_neg)
if abs(offset_pos_mv) gt abs(offset_neg_mv)
  let trip_error_mv = offset_pos_mv
else
  let trip_error_mv = offset_neg_mv
end
let vth_mv = 1e3 * vth_pos
let fs_mv = 1e3 * fs_estimate
let fs_margin_mv = 1e3 * (min(trip_pos, trip_neg) - fs_estimate)

echo "trip_pos_mv = $&trip_pos_mv"
echo "trip_neg_mv = $&trip_neg_mv"
echo "vth_mv = $&vth_mv"
echo "offset_pos_mv = $&offset_pos_mv"
echo "offset_neg_mv = $&offset_neg_mv"
echo "trip_error_mv = $&trip_error_mv"
echo "fs_estimate_mv = $&fs_mv"
echo "fs_margin_mv = $&fs_margin_mv"
echo "kick_mv = $&kick_mv"
echo "kick_residue_mv = $&kick_residue_mv"
echo "latch_errors = $&latch_errors"
.endc
.end
