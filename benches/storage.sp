storage: output offset per mV of input offset in series with one OTA input
* ------------------------------------------------------------------------------
* storage.sp  offset storage of the charge amplifier
* ------------------------------------------------------------------------------

.include $ROOT/spice/romer.spice
.include $ROOT/spice/seq_cosim.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/fixture.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Conversions 0 to 2 hold dC = 0 in the low range, and conversion 3 steps to
* full scale so that a channel that does not convert is seen.
vdc   DC    0 pwl(0 0 {tp(3)+2*tick} 0 {tp(3)+2*tick+1n} 25)
vrng  rngs  0 0
rrng  rngs  RANGE 1k

xsen  PM S1 S2 DC sensor cpar=2p

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The input offset is a threshold shift of the OTA's positive input device,
* the same as a source in series with its gate. It is added to whatever shift
* the corner gives that device.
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
wrdata wave_0mv.txt valid over vod dc range
meas tran icu avg i(vcu) from=0.2u to=0.8u
let cfu = -icu / 1e6
echo "cf_unit $&cfu" > params.txt
echo "vexc 0.9" >> params.txt

let shift = @m.xdut.xca.xota.xminp.msky130_fd_pr__nfet_01v8_lvt[delvto] + 5e-3
alter @m.xdut.xca.xota.xminp.msky130_fd_pr__nfet_01v8_lvt[delvto] = shift
echo "vos_mv 5" >> params.txt
tran 10n 58.5u
let valid = v(valid)
let over = v(over)
let vod = v(outp) - v(outn)
let dc = v(dc)
let range = v(range)
wrdata wave_5mv.txt valid over vod dc range
.endc
.end
