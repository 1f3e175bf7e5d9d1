startup: reference after supply ramps, and the first sample phase after a short reset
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
save v(vdd) i(vref) i(vexc) v(s1) v(s2) v(xdut.vcm)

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

* short reset, 6 us from the start of a 1 us ramp. Period 0 starts at tick
* 23 (7.19 us) and its sample phase ends where azi opens, at tick 27; the
* next one ends at tick 59. The sense nodes are read 10 ns before.
alterparam trel=6u
alterparam tramp=1u
reset
tran 10n 18.5u
let senscm = (v(s1) + v(s2)) / 2 - v(xdut.vcm)
meas tran cmfirst find senscm at=8.4275u
meas tran cmnext find senscm at=18.4275u
meas tran vcmfirst find v(xdut.vcm) at=8.4275u
let first = cmfirst * 1e3
let next = cmnext * 1e3
echo "sense_cm_first_mv = $&first"
echo "sense_cm_next_mv = $&next"
echo "vcm_first_v = $&vcmfirst"
.endc
.end
