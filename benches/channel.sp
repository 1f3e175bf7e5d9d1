channel: whole channel from a supply ramp at full scale in both ranges
* ------------------------------------------------------------------------------
* channel.sp  whole channel at full scale in both ranges
* ------------------------------------------------------------------------------

.include $ROOT/spice/romer.spice
.include $ROOT/spice/seq_cosim.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/fixture.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Conversions 0 and 1 in the low range, 2 and 3 in the high range. dC moves at
* tick 2 of its period and RANGE at tick 20 of the period before.
vdc   DC    0 pwl(0 25 {tp(1)+2*tick} 25 {tp(1)+2*tick+1n} -25
+                 {tp(2)+2*tick} -25 {tp(2)+2*tick+1n} 100
+                 {tp(3)+2*tick} 100 {tp(3)+2*tick+1n} -100)
vrng  rngs  0 pwl(0 0 {tp(1)+20*tick} 0 {tp(1)+20*tick+1n} {vdd})
rrng  rngs  RANGE 1k

xsen  PM S1 S2 DC sensor cpar=2p

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save v(valid) v(over) v(outp) v(outn) v(dc) v(range) i(vcu)
tran 10n 58.5u
let valid = v(valid)
let over = v(over)
let vod = v(outp) - v(outn)
let dc = v(dc)
let range = v(range)
wrdata wave.txt valid over vod dc range
meas tran icu avg i(vcu) from=0.2u to=0.8u
let cfu = -icu / 1e6
echo "cf_unit $&cfu" > params.txt
echo "vexc 0.9" >> params.txt
.endc
.end
