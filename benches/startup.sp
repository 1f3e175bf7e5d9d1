startup: reference current after fast and slow supply ramps from zero
* ------------------------------------------------------------------------------
* startup.sp  reference start-up after fast and slow supply ramps
* ------------------------------------------------------------------------------

.include $ROOT/spice/romer.spice
.include $ROOT/spice/seq_cosim.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/fixture.spice

* RST_N stays low, as it must until the reference is up. VEXC is at 0.9 V
* from t = 0, before VDD.
vdc   DC    0 0
vrng  rngs  0 0
rrng  rngs  RANGE 1k

xsen  PM S1 S2 DC sensor cpar=2p

* The reference is read as the current of an NB unit device
bnb   nbcopy 0  v = v(xdut.nb)
xref  dref nbcopy 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vref  drefs dref 0
vdref drefs 0 0.9

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* romer.startup takes the figures from the two tables
.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vref) i(vexc)

* fast ramp, 1 us
alterparam trel=1
alterparam tramp=1u
reset
tran 10n 40u
let vsupply = v(vdd)
let iref = i(vref)
wrdata ramp_fast.txt vsupply iref
let ivexc = -i(vexc)
meas tran leakfast max ivexc from=0 to=20n
let leak = leakfast * 1e6
echo "vexc_leak_ua = $&leak"

* slow ramp, 100 us
alterparam tramp=100u
reset
tran 10n 140u
let vsupply = v(vdd)
let iref = i(vref)
wrdata ramp_slow.txt vsupply iref
.endc
.end
