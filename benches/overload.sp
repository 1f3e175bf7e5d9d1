overload: whole channel through overloads of both signs in the low range
* ------------------------------------------------------------------------------
* overload.sp  whole channel through overloads of both signs
* ------------------------------------------------------------------------------

.include $ROOT/spice/romer.spice
.include $ROOT/spice/seq_cosim.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/fixture.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Low range throughout, full scale 25 fF. Conversions 0 to 2 hold +100 fF,
* 3 and 4 hold -25 fF, 5 to 7 hold -100 fF, 8 and 9 hold +25 fF, 10 holds
* +50 fF, above the comparator's threshold at every corner (at most 1.6 times
* full scale with its offset), and 11 holds -25 fF. dC moves at tick 2 of its
* period.
vdc   DC    0 pwl(0 100 {tp(3)+2*tick} 100 {tp(3)+2*tick+1n} -25
+                 {tp(5)+2*tick} -25 {tp(5)+2*tick+1n} -100
+                 {tp(8)+2*tick} -100 {tp(8)+2*tick+1n} 25
+                 {tp(10)+2*tick} 25 {tp(10)+2*tick+1n} 50
+                 {tp(11)+2*tick} 50 {tp(11)+2*tick+1n} -25)
vrng  rngs  0 0
rrng  rngs  RANGE 1k

xsen  PM S1 S2 DC sensor cpar=2p

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The run ends after conversion 11 is read in its slot, tick 29.5 of
* period 12
.control
set wr_singlescale
set wr_vecnames
save v(valid) v(over) v(outp) v(outn) v(dc) v(range)
+ v(xdut.voutp) v(xdut.voutn) v(xdut.xca.op) v(xdut.xca.on) i(vcu)
tran 10n 138.5u
let valid = v(valid)
let over = v(over)
let vod = v(outp) - v(outn)
let dc = v(dc)
let range = v(range)
let voutp = v(xdut.voutp)
let voutn = v(xdut.voutn)
let vop = v(xdut.xca.op)
let von = v(xdut.xca.on)
wrdata wave.txt valid over vod dc range voutp voutn vop von
meas tran icu avg i(vcu) from=0.2u to=0.8u
let cfu = -icu / 1e6
echo "cf_unit $&cfu" > params.txt
echo "vexc 0.9" >> params.txt
.endc
.end
