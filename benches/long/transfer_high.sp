transfer_high: 101-point static staircase in the high range
* ------------------------------------------------------------------------------
* transfer_high.sp  101-point static staircase in the high range
* ------------------------------------------------------------------------------

.include $ROOT/spice/romer.spice
.include $ROOT/spice/seq_cosim.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/fixture.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Conversions 1 to 101 hold the grid dC = -100 + 2 j fF, j = 0 to 100,
* in the order j = 0, 100, 1, 99, 2, 98 and so on to 50, which alternates sign
* and shrinks in size, so memory between samples shows as nonlinearity.
* Conversion 0, the first after reset, holds -100 fF too and is left out.
* dC moves at tick 2 of each period, while PM is at VSS, so a plain step is
* safe there. ngspice puts a brace expression into a B source without
* parentheses, so the step time is wrapped in its own.
.param dc_first=-100 dc_step=2 dc_last=100
bnum  NUM   0 v = min(max(floor((time - ({tp(2)+2*tick})) / {period}) + 1, 0), {dc_last})
bdc   DC    0 v = {dc_first} + {dc_step} * ((v(NUM) - 2 * floor(v(NUM) / 2)) * ({dc_last} - (v(NUM) - 1) / 2)
+                 + (1 - v(NUM) + 2 * floor(v(NUM) / 2)) * v(NUM) / 2)
* RANGE rises with the supply, so the first conversion is in the high range
vrng  rngs  0 pwl(0 0 {tramp} {vdd})
rrng  rngs  RANGE 1k

xsen  PM S1 S2 DC sensor cpar=2p

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The last sample, of conversion 101, is taken at tick 29.5 of period 102
.control
set wr_singlescale
set wr_vecnames
save v(valid) v(over) v(outp) v(outn) v(dc) v(range) i(vcu)
tran 10n 1038.5u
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
