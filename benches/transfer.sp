transfer: 11-point static staircase in each range
* ------------------------------------------------------------------------------
* transfer.sp  11-point static staircase in each range
* ------------------------------------------------------------------------------

.include $ROOT/spice/romer.spice
.include $ROOT/spice/seq_cosim.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/fixture.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Conversions 0 to 10 hold the low range's eleven points and 11 to 21 the high
* range's, in an order that alternates sign and size so that memory between
* samples shows as nonlinearity. dC moves at tick 2 of its period and RANGE
* at tick 20 of the period before.
vdc   DC    0 pwl(0 -25
+ {tp(1)+2*tick}  -25  {tp(1)+2*tick+1n}  20
+ {tp(2)+2*tick}  20   {tp(2)+2*tick+1n}  -15
+ {tp(3)+2*tick}  -15  {tp(3)+2*tick+1n}  10
+ {tp(4)+2*tick}  10   {tp(4)+2*tick+1n}  -5
+ {tp(5)+2*tick}  -5   {tp(5)+2*tick+1n}  0
+ {tp(6)+2*tick}  0    {tp(6)+2*tick+1n}  5
+ {tp(7)+2*tick}  5    {tp(7)+2*tick+1n}  -10
+ {tp(8)+2*tick}  -10  {tp(8)+2*tick+1n}  15
+ {tp(9)+2*tick}  15   {tp(9)+2*tick+1n}  -20
+ {tp(10)+2*tick} -20  {tp(10)+2*tick+1n} 25
+ {tp(11)+2*tick} 25   {tp(11)+2*tick+1n} -100
+ {tp(12)+2*tick} -100 {tp(12)+2*tick+1n} 80
+ {tp(13)+2*tick} 80   {tp(13)+2*tick+1n} -60
+ {tp(14)+2*tick} -60  {tp(14)+2*tick+1n} 40
+ {tp(15)+2*tick} 40   {tp(15)+2*tick+1n} -20
+ {tp(16)+2*tick} -20  {tp(16)+2*tick+1n} 0
+ {tp(17)+2*tick} 0    {tp(17)+2*tick+1n} 20
+ {tp(18)+2*tick} 20   {tp(18)+2*tick+1n} -40
+ {tp(19)+2*tick} -40  {tp(19)+2*tick+1n} 60
+ {tp(20)+2*tick} 60   {tp(20)+2*tick+1n} -80
+ {tp(21)+2*tick} -80  {tp(21)+2*tick+1n} 100)
vrng  rngs  0 pwl(0 0 {tp(10)+20*tick} 0 {tp(10)+20*tick+1n} {vdd})
rrng  rngs  RANGE 1k

xsen  PM S1 S2 DC sensor cpar=2p

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save v(valid) v(over) v(outp) v(outn) v(dc) v(range) v(xdut.xsh.topp) v(xdut.xsh.topn) i(vcu)
tran 10n 238.5u
let valid = v(valid)
let over = v(over)
let vod = v(outp) - v(outn)
let dc = v(dc)
let range = v(range)
let topp = v(xdut.xsh.topp)
let topn = v(xdut.xsh.topn)
wrdata wave.txt valid over vod dc range topp topn
meas tran icu avg i(vcu) from=0.2u to=0.8u
let cfu = -icu / 1e6
echo "cf_unit $&cfu" > params.txt
echo "vexc 0.9" >> params.txt
.endc
.end
