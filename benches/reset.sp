reset: release from a long reset with the hold buffers at the upper rail
* ------------------------------------------------------------------------------
* reset.sp  release from a long reset, hold buffers railed
* ------------------------------------------------------------------------------

.include $ROOT/spice/romer.spice
.include $ROOT/spice/seq_cosim.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/fixture.spice

* The supply is up from t = 0, so the run starts from the operating point with
* RST_N low
.param vstart={vdd}

* ------------------------------------------------------------------------------
* State of a long reset
* ------------------------------------------------------------------------------

* Pair B holds through reset with only its C_H around each buffer, so leakage
* walks the buffer inputs off VCM until OUT reaches a rail (about 18 ms at fs,
* 1.62 V, 105 C). Here B's top plates and the buffer inputs start 0.2 V below
* VCM and its bottom plates at VDD, which puts OUT at the upper rail at every
* corner, and both overload latches start set. The sequencer's outputs are low
* at the operating point, so every plate keeps its start until the first clock
* edges close the reset configuration.
.ic v(xdut.xsh.topp)={vdd/2-0.2} v(xdut.xsh.topn)={vdd/2-0.2}
.ic v(xdut.xsh.xsw.topbp)={vdd/2-0.2} v(xdut.xsh.xsw.topbn)={vdd/2-0.2}
.ic v(xdut.xsh.xsw.botbp)={vdd} v(xdut.xsh.xsw.botbn)={vdd}
.ic v(xdut.xca.xovd.hold)=0 v(xdut.xca.xovv.hold)=0

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Low range, conversions 0 to 5 alternate in sign and size: +20, -10, +25,
* -25, +5 and -15 fF. dC moves at tick 2 of its period.
vdc   DC    0 pwl(0 20
+ {tp(1)+2*tick}  20  {tp(1)+2*tick+1n}  -10
+ {tp(2)+2*tick}  -10 {tp(2)+2*tick+1n}  25
+ {tp(3)+2*tick}  25  {tp(3)+2*tick+1n}  -25
+ {tp(4)+2*tick}  -25 {tp(4)+2*tick+1n}  5
+ {tp(5)+2*tick}  5   {tp(5)+2*tick+1n}  -15)
vrng  rngs  0 0
rrng  rngs  RANGE 1k

xsen  PM S1 S2 DC sensor cpar=2p

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Conversion k is read at tick 29.5 of period k+1, so the run ends after
* conversion 5 is read in period 6
.csparam t_zero={t0}
.csparam t_period={period}
.csparam t_tick={tick}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(valid) v(over) v(outp) v(outn) v(dc) v(range)
+ v(xdut.voutp) v(xdut.voutn) v(xdut.xca.op) v(xdut.xca.on) i(vcu)
+ v(xdut.ovl) v(xdut.ovlv)
let t_stop = t_zero + 6*t_period + 30*t_tick
tran 10n $&t_stop
let valid = v(valid)
let over = v(over)
let vod = v(outp) - v(outn)
let dc = v(dc)
let range = v(range)
let voutp = v(xdut.voutp)
let voutn = v(xdut.voutn)
let vop = v(xdut.xca.op)
let von = v(xdut.xca.on)
let outp = v(outp)
let outn = v(outn)
let ovl = v(xdut.ovl)
let ovlv = v(xdut.ovlv)
wrdata wave.txt valid over vod dc range voutp voutn vop von outp outn ovl ovlv
meas tran icu avg i(vcu) from=0.2u to=0.8u
let cfu = -icu / 1e6
echo "cf_unit $&cfu" > params.txt
echo "vexc 0.9" >> params.txt
echo "t_zero $&t_zero" >> params.txt
.endc
.end
