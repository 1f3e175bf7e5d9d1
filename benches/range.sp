range: RANGE toggled both ways, from an overload in the low range
* ------------------------------------------------------------------------------
* range.sp  RANGE toggled up from an overload and back down
* ------------------------------------------------------------------------------

.include $ROOT/spice/romer.spice
.include $ROOT/spice/seq_cosim.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/fixture.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Conversions 0 and 1 hold 100 fF in the low range, four times its full scale.
* RANGE rises for conversion 2, where dC drops to 20 fF, and falls for
* conversion 11. Nine conversions follow each change, all at 20 fF, which is
* inside the full scale of both ranges and far from the clipped output.
vdc   DC    0 pwl(0 100 {tp(2)+2*tick} 100 {tp(2)+2*tick+1n} 20)
vrng  rngs  0 pwl(0 0 {tp(1)+20*tick} 0 {tp(1)+20*tick+1n} {vdd}
+                 {tp(10)+20*tick} {vdd} {tp(10)+20*tick+1n} 0)
rrng  rngs  RANGE 1k

xsen  PM S1 S2 DC sensor cpar=2p

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save v(valid) v(over) v(outp) v(outn) v(dc) v(range) v(xdut.voutp) v(xdut.voutn) i(vcu)
tran 10n 218.5u
let valid = v(valid)
let over = v(over)
let vod = v(outp) - v(outn)
let dc = v(dc)
let range = v(range)
let voutp = v(xdut.voutp)
let voutn = v(xdut.voutn)
wrdata wave.txt valid over vod dc range voutp voutn
meas tran icu avg i(vcu) from=0.2u to=0.8u
let cfu = -icu / 1e6
echo "cf_unit $&cfu" > params.txt
echo "vexc 0.9" >> params.txt
.endc
.end
