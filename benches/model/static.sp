model static: three static points in the low range on the whole channel
* ------------------------------------------------------------------------------
* static.sp  low-range sensitivity at -20, 0 and +20 fF
* ------------------------------------------------------------------------------

.include $ROOT/spice/romer.spice
.include $ROOT/spice/seq_cosim.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/fixture.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Conversions 0 and 1 hold -20 fF, 2 holds 0 and 3 holds +20 fF. dC moves at
* tick 2 of its period. Only the last sample of each dC is used.
vdc   DC    0 pwl(0 -20
+ {tp(2)+2*tick} -20 {tp(2)+2*tick+1n} 0
+ {tp(3)+2*tick} 0   {tp(3)+2*tick+1n} 20)
vrng  rngs  0 0
rrng  rngs  RANGE 1k

xsen  PM S1 S2 DC sensor cpar=2p

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The sample of conversion 3 is read 29.5 ticks into period 4, at 58.28 us.
* OVER is saved, so a flagged sample fails the run.
.control
set wr_singlescale
set wr_vecnames
save v(valid) v(over) v(outp) v(outn) v(dc) v(range)
tran 10n 58.6u
let valid = v(valid)
let over = v(over)
let vod = v(outp) - v(outn)
let dc = v(dc)
let range = v(range)
wrdata wave.txt valid over vod dc range
.endc
.end
