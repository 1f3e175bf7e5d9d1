square: alternating against repeated full scale, low range
* ------------------------------------------------------------------------------
* square.sp  level-shift error for alternating and repeated inputs
* ------------------------------------------------------------------------------

.include $ROOT/spice/romer.spice
.include $ROOT/spice/seq_cosim.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/fixture.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Conversions 0 to 5 alternate +25 and -25 fF, 6 to 8 repeat +25 fF and 9 to
* 11 repeat -25 fF, all in the low range. dC moves at tick 2 of its period.
vdc   DC    0 pwl(0 25
+ {tp(1)+2*tick}  25  {tp(1)+2*tick+1n}  -25
+ {tp(2)+2*tick}  -25 {tp(2)+2*tick+1n}  25
+ {tp(3)+2*tick}  25  {tp(3)+2*tick+1n}  -25
+ {tp(4)+2*tick}  -25 {tp(4)+2*tick+1n}  25
+ {tp(5)+2*tick}  25  {tp(5)+2*tick+1n}  -25
+ {tp(6)+2*tick}  -25 {tp(6)+2*tick+1n}  25
+ {tp(9)+2*tick}  25  {tp(9)+2*tick+1n}  -25)
vrng  rngs  0 0
rrng  rngs  RANGE 1k

xsen  PM S1 S2 DC sensor cpar=2p

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Conversion k is held from tick 2.5 of period k+1, with VALID or OVER, and
* read at tick 29.5 there. The end of its level shift is tick 30.5 of period
* k, where the tracking pair's top plate opens.
.csparam t_zero={t0}
.csparam t_period={period}
.csparam t_tick={tick}
.csparam v_supply={vdd}

.control
set num_threads=1
save v(valid) v(over) v(outp) v(outn) v(xdut.xca.op) v(xdut.xca.on) v(dc)
let t_stop = t_zero + 12*t_period + 30*t_tick
tran 10n $&t_stop
let vod = v(outp) - v(outn)
let vo = v(xdut.xca.op) - v(xdut.xca.on)

* held samples, with their flags
let flags = 0
let v_half = v_supply/2
foreach k 4 5 8 11
  let t_read = t_zero + ($k + 1)*t_period + 29.5*t_tick
  meas tran held_$k find vod at=$&t_read
  meas tran valid_$k find v(valid) at=$&t_read
  meas tran over_$k find v(over) at=$&t_read
  if valid_$k < v_supply/2 | over_$k > v_supply/2
    let flags = flags + 1
  end
end

* slopes between +25 and -25 fF, in V/fF
let alternating = (held_4 - held_5) / 50
let repeated = (held_8 - held_11) / 50
let square_pct = 100*(alternating/repeated - 1)

* vo at the end of each level shift that follows a full-scale reversal
let vo_end = 0
foreach k 1 2 3 4 5 6 9
  let t_end = t_zero + $k*t_period + 30.5*t_tick - 1n
  meas tran vo_$k find vo at=$&t_end
  let vo_end = max(vo_end, abs(vo_$k))
end
let vo_end_mv = 1e3*vo_end

* OUT where VALID rises after each full-scale reversal, against its value at
* tick 29.5 of the same slot, so the hand-over at 31.5 has settled by then
let settle = 0
foreach k 1 2 3 4 5 6 9
  let t_slot = t_zero + ($k + 1)*t_period
  let t_late = t_slot + 29.5*t_tick
  meas tran t_rise when v(valid)=$&v_half rise=1 td=$&t_slot
  meas tran first find vod at=$&t_rise
  meas tran late find vod at=$&t_late
  let settle = max(settle, abs(first - late))
end
let settle_mv = 1e3*settle

echo "alternating_v_ff = $&alternating"
echo "repeated_v_ff = $&repeated"
echo "flagged_samples = $&flags"
if flags = 0
  echo "square_pct = $&square_pct"
  echo "vo_end_mv = $&vo_end_mv"
  echo "settle_mv = $&settle_mv"
else
  echo "a held sample was read with VALID low or OVER high"
end
.endc
.end
