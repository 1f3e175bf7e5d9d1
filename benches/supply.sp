supply: supply current with the sequencer as kit standard cells
* ------------------------------------------------------------------------------
* supply.sp  supply current with the sequencer as kit cells
* ------------------------------------------------------------------------------

.include $ROOT/spice/romer.spice
.include $ROOT/build/seq/seq_gates.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/fixture.spice

vdc   DC    0 25
vrng  rngs  0 0
rrng  rngs  RANGE 1k

xsen  PM S1 S2 DC sensor cpar=2p

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Averaged over periods 1 and 2, from the start of period 1 at 19.0625 us to
* the end of period 2 at 39.0625 us
.control
save i(vsup)
tran 10n 39.1u
meas tran isup avg i(vsup) from=19.0625u to=39.0625u
let idd = -isup * 1e6
echo "idd_ua = $&idd"
.endc
.end
