core: charge transfer through the drawn core at full scale in both ranges
* ------------------------------------------------------------------------------
* core.sp  charge transfer through the drawn core, both ranges
* ------------------------------------------------------------------------------

.include $ROOT/benches/sensor.spice

* The blocks around the core stay schematics. The core itself is the
* configuration's cell, which signoff supplies from its extraction.
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/ota_fd.spice
.include $ROOT/build/xschem/ctdrv.spice
.include $ROOT/build/xschem/shsw.spice

* ------------------------------------------------------------------------------
* Phase table
* ------------------------------------------------------------------------------

* One 32-tick period per conversion, period k starting at tp(k). Before t0
* the lines hold the sequencer's reset state, while the bias and the common
* mode settle.
.param tick=312.5n period={32*tick}
.param t0=8u edge=1n excitation=0.9
.csparam t_first={t0}
.csparam vexc_level={excitation}
.func tp(k) {t0+k*period}
.func on(a) {t0+a*tick}
.func width(a, b) {(b-a)*tick-edge}

* ------------------------------------------------------------------------------
* Supply, excitation and the sequencer's lines
* ------------------------------------------------------------------------------

vsup  sups  0     pwl(0 0 2u {vdd})
rsup  sups  VDD   0.5
csup  VDD   0     1n

vexc  excs  0     {excitation}
rexc  excs  VEXC  50
cexc  VEXC  0     100p

* Each line toggles with 1 ns edges through 100 Ohm, as the sequencer's
* outputs do. The lines that are high in reset start by falling. The hold
* pairs swap after every period, pair A tracking the even ones.
vazi  azis  0  pulse({vdd} 0 {on(4.0)}  {edge} {edge} {width(4.0, 32.5)}  {period})
vaz   azs   0  pulse({vdd} 0 {on(4.5)}  {edge} {edge} {width(4.5, 32.5)}  {period})
vree  rees  0  pulse({vdd} 0 {on(19.0)} {edge} {edge} {width(19.0, 32.5)} {period})
vre   res   0  pulse(0 {vdd} {on(5.0)}  {edge} {edge} {width(5.0, 19.5)}  {period})
vx    xs    0  pulse(0 {vdd} {on(5.5)}  {edge} {edge} {width(5.5, 33.0)}  {period})
vls   lss   0  pulse(0 {vdd} {on(20.0)} {edge} {edge} {width(20.0, 31.5)} {period})
vtrea treas 0  pulse({vdd} 0 {on(30.5)} {edge} {edge} {width(30.5, 64.5)} {2*period})
vtra  tras  0  pulse({vdd} 0 {on(31.0)} {edge} {edge} {width(31.0, 65.0)} {2*period})
vhdea hdeas 0  pulse(0 {vdd} {on(31.5)} {edge} {edge} {width(31.5, 63.0)} {2*period})
vhda  hdas  0  pulse(0 {vdd} {on(31.5)} {edge} {edge} {width(31.5, 64.5)} {2*period})
vtreb trebs 0  pulse(0 {vdd} {on(32.5)} {edge} {edge} {width(32.5, 62.5)} {2*period})
vtrb  trbs  0  pulse(0 {vdd} {on(33.0)} {edge} {edge} {width(33.0, 63.0)} {2*period})
vhdeb hdebs 0  pulse({vdd} 0 {on(31.0)} {edge} {edge} {width(31.0, 63.5)} {2*period})
vhdb  hdbs  0  pulse({vdd} 0 {on(32.5)} {edge} {edge} {width(32.5, 63.5)} {2*period})
vrng  rngs  0  pwl(0 0 {tp(3)+0.5*tick} 0 {tp(3)+0.5*tick+edge} {vdd})
razi  azis  AZI  100
raz   azs   AZ   100
rree  rees  REE  100
rre   res   RE   100
rx    xs    X    100
rls   lss   LS   100
rtrea treas TREA 100
rtra  tras  TRA  100
rhdea hdeas HDEA 100
rhda  hdas  HDA  100
rtreb trebs TREB 100
rtrb  trbs  TRB  100
rhdeb hdebs HDEB 100
rhdb  hdbs  HDB  100
rrng  rngs  RNG  100

* ------------------------------------------------------------------------------
* Charge amplifier around the core
* ------------------------------------------------------------------------------

xbias VDD 0 NB PB NC PC VCM bias
xota  VDD 0 S1 S2 OP ON VCM NB PB NC PC ota_fd
xdrv  VDD 0 AZI AZ REE RE X LS RNG
+     azi_buf azi_bar az_buf az_bar re_buf re_bar ree_buf ree_bar
+     ls_buf ls_bar x_buf x_bar rng_buf rng_bar ctdrv
xcore VDD 0 VEXC VCM
+     azi_buf azi_bar az_buf az_bar re_buf re_bar ree_buf ree_bar
+     ls_buf ls_bar x_buf x_bar rng_buf rng_bar
+     S1 S2 PM OP ON VOUTP VOUTN ctcore

* Routes between the blocks, as the channel's estimates
cs1   S1    0  10f
cs2   S2    0  10f
cop   OP    0  10f
con   ON    0  10f
coutp VOUTP 0  10f
coutn VOUTN 0  10f

* The sample-and-hold's input: its switches and hold capacitors, with the
* buffer side held at mid-supply
xsh   VDD 0 VCM VOUTP VOUTN TOPP TOPN OUTP OUTN TREA TRA HDEA HDA TREB TRB HDEB HDB
+     shsw
vtopp TOPP  0  {vdd/2}
vtopn TOPN  0  {vdd/2}
voutp OUTP  0  {vdd/2}
voutn OUTN  0  {vdd/2}

* ------------------------------------------------------------------------------
* Sensor and stimulus
* ------------------------------------------------------------------------------

* Periods 0 to 2 in the low range, 3 to 5 in the high range. Periods 0 and 3
* settle each range; dC moves at tick 2, while PM is at VSS.
vdc   DC  0  pwl(0 -25
+ {tp(2)+2*tick} -25  {tp(2)+2*tick+edge} 25
+ {tp(3)+2*tick} 25   {tp(3)+2*tick+edge} -100
+ {tp(5)+2*tick} -100 {tp(5)+2*tick+edge} 100)

xsen  PM S1 S2 DC sensor cpar=2p

* One unit of the bank's size, alone, on a 1 V/us ramp: its current in uA
* is its capacitance in pF
xcu   cu  0  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
vcu   cu  0  pwl(0 0 1u 1)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save v(voutp) v(voutn) v(dc) v(rng) i(vcu)
tran 10n 70u
let vod = v(voutp) - v(voutn)
let dc = v(dc)
let rng = v(rng)
wrdata wave.txt vod dc rng
meas tran icu avg i(vcu) from=0.2u to=0.8u
let cfu = -icu / 1e6
echo "cf_unit $&cfu" > params.txt
echo "vexc $&vexc_level" >> params.txt
echo "t0 $&t_first" >> params.txt
.endc
.end
