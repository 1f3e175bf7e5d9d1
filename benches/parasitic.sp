parasitic: low-range sensitivity with 2 pF and 6 pF sense-node parasitics
* ------------------------------------------------------------------------------
* parasitic.sp  low-range sensitivity with 2 pF and 6 pF parasitics
* ------------------------------------------------------------------------------

.include $ROOT/spice/romer.spice
.include $ROOT/spice/seq_cosim.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/fixture.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* The slope is taken between -25 and +25 fF, so the estimate ends at full swing
vdc   DC    0 pwl(0 25 {tp(1)+2*tick} 25 {tp(1)+2*tick+1n} -25)
vrng  rngs  0 0
rrng  rngs  RANGE 1k

.param cpar=2p
xsen  PM S1 S2 DC sensor cpar={cpar}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Period 0 starts at 9.0625 us. The estimate is read at tick 18.9, before
* ree opens, and the level-shifted output at tick 30.4, before the tracking
* pair's top plate opens.
.control
set wr_singlescale
set wr_vecnames
save v(valid) v(over) v(outp) v(outn) v(dc) v(range) v(xdut.voutp) v(xdut.voutn) i(vcu)

* 2 pF
tran 10n 38.5u
let valid = v(valid)
let over = v(over)
let vod = v(outp) - v(outn)
let dc = v(dc)
let range = v(range)
wrdata wave_2p.txt valid over vod dc range
meas tran icu avg i(vcu) from=0.2u to=0.8u
let cfu = -icu / 1e6
echo "cf_unit $&cfu" > params.txt
echo "vexc 0.9" >> params.txt

* 6 pF
alterparam cpar=6p
reset
tran 10n 38.5u
let valid = v(valid)
let over = v(over)
let vod = v(outp) - v(outn)
let dc = v(dc)
let range = v(range)
wrdata wave_6p.txt valid over vod dc range
let vout = v(xdut.voutp) - v(xdut.voutn)
meas tran estimate0 find vout at=14.96875u
meas tran final0 find vout at=18.5625u
meas tran estimate1 find vout at=24.96875u
meas tran final1 find vout at=28.5625u
echo "index estimate final" > estimate_6p.txt
echo "0 $&estimate0 $&final0" >> estimate_6p.txt
echo "1 $&estimate1 $&final1" >> estimate_6p.txt
.endc
.end
