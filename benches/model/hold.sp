model hold: gain of the sample-and-hold from two held samples of opposite sign
* ------------------------------------------------------------------------------
* hold.sp  sample-and-hold gain
* ------------------------------------------------------------------------------

.include $ROOT/spice/sh.spice
.include $ROOT/benches/sh_hold.spice

* The spare buffer of sh_check is left out: under its 1e12 H loop the
* transient at ss_hot ran for minutes rather than seconds.
.control
save v(voutp) v(voutn) v(outp) v(outn)
tran 2n 25.78125u
let vid = v(voutp) - v(voutn)
let vod = v(outp) - v(outn)

* VOUT 1 ns before tre falls at 30.5, the held value at tick 18 of the next
* period
meas tran vin1 find vid at=9.53025u
meas tran vh1 find vod at=15.625u
meas tran vin2 find vid at=19.53025u
meas tran vh2 find vod at=25.625u
let hold_gain = (vh1 - vh2) / (vin1 - vin2)
echo "hold_gain = $&hold_gain"
.endc
.end
