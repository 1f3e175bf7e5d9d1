shock: whole channel with dC moving past full scale after the strobe
* ------------------------------------------------------------------------------
* shock.sp  shocks after the strobe in the low range
* ------------------------------------------------------------------------------

.include $ROOT/spice/romer.spice
.include $ROOT/spice/seq_cosim.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/fixture.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Low range, full scale 25 fF. Each shocked conversion holds 20 fF (either
* sign) from tick 2 to the strobe at 18.5, below the strobe's threshold, and
* then moves past full scale before the track ends at tick 31.0:
*   1  ramp at 27 fF/us to +100 fF, reached at tick 28
*   3  the same to -100 fF
*   5  ring at 13.6 kHz through +20 fF at the strobe, +53 fF at tick 31.0
*   7  the same, negative
* The normal conversions between them (-12, +15, -22, +8, -18 fF) alternate
* in sign and size. dC holds its last value to tick 2 of the next period.
* The sensor moves VEXC dC/2 a side for a change of dC with PM high, more
* than the (VEXC - V(S)) dC/2 of a real sensor, so the shock is a hard case.
.param ramp=27e6 shock=20 ringf=13.6k ring=53
.param ts={18.5*tick} tr={31*tick} tramp={80/ramp}
.param wring={6.2831853*ringf}
.param phase={atan(sin(wring*(tr-ts))/(ring/shock-cos(wring*(tr-ts))))}
.param aring={shock/sin(phase)}
.func at(k,t) {tp(k)+t}
.func rg(n) {aring*sin(wring*n*(tr-ts)/8+phase)}

vdc   DC    0 pwl(0 -12
+     {at(1,2*tick)} -12 {at(1,2*tick)+1n} 20 {at(1,ts)} 20 {at(1,ts+tramp)} 100
+     {at(2,2*tick)} 100 {at(2,2*tick)+1n} 15
+     {at(3,2*tick)} 15 {at(3,2*tick)+1n} -20 {at(3,ts)} -20 {at(3,ts+tramp)} -100
+     {at(4,2*tick)} -100 {at(4,2*tick)+1n} -22
+     {at(5,2*tick)} -22 {at(5,2*tick)+1n} 20
+     {at(5,ts)} {rg(0)} {at(5,ts+(tr-ts)/8)} {rg(1)} {at(5,ts+2*(tr-ts)/8)} {rg(2)}
+     {at(5,ts+3*(tr-ts)/8)} {rg(3)} {at(5,ts+4*(tr-ts)/8)} {rg(4)} {at(5,ts+5*(tr-ts)/8)} {rg(5)}
+     {at(5,ts+6*(tr-ts)/8)} {rg(6)} {at(5,ts+7*(tr-ts)/8)} {rg(7)} {at(5,tr)} {rg(8)}
+     {at(6,2*tick)} {rg(8)} {at(6,2*tick)+1n} 8
+     {at(7,2*tick)} 8 {at(7,2*tick)+1n} -20
+     {at(7,ts)} {-rg(0)} {at(7,ts+(tr-ts)/8)} {-rg(1)} {at(7,ts+2*(tr-ts)/8)} {-rg(2)}
+     {at(7,ts+3*(tr-ts)/8)} {-rg(3)} {at(7,ts+4*(tr-ts)/8)} {-rg(4)} {at(7,ts+5*(tr-ts)/8)} {-rg(5)}
+     {at(7,ts+6*(tr-ts)/8)} {-rg(6)} {at(7,ts+7*(tr-ts)/8)} {-rg(7)} {at(7,tr)} {-rg(8)}
+     {at(8,2*tick)} {-rg(8)} {at(8,2*tick)+1n} -18)
vrng  rngs  0 0
rrng  rngs  RANGE 1k

xsen  PM S1 S2 DC sensor cpar=2p

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The run ends after conversion 8 is read in its slot, tick 29.5 of period 9
.control
set wr_singlescale
set wr_vecnames
save v(valid) v(over) v(outp) v(outn) v(dc) v(range) v(xdut.ls)
+ v(xdut.voutp) v(xdut.voutn) v(xdut.xca.op) v(xdut.xca.on) i(vcu)
tran 10n 108.5u
let valid = v(valid)
let over = v(over)
let vod = v(outp) - v(outn)
let dc = v(dc)
let range = v(range)
let ls = v(xdut.ls)
let voutp = v(xdut.voutp)
let voutn = v(xdut.voutn)
let vop = v(xdut.xca.op)
let von = v(xdut.xca.on)
wrdata wave.txt valid over vod dc range voutp voutn vop von ls
meas tran icu avg i(vcu) from=0.2u to=0.8u
let cfu = -icu / 1e6
echo "cf_unit $&cfu" > params.txt
echo "vexc 0.9" >> params.txt
.endc
.end
