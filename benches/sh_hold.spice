* ------------------------------------------------------------------------------
* sh_hold.spice  ping-pong sample-and-hold over two periods, with its stimulus
* ------------------------------------------------------------------------------

.param tick = 312.5n
.param per  = {32*tick}
.param pair = {64*tick}

vdd   VDD  0 {vdd}
vdds  VDDS 0 {vdd}
xbias VDD 0 NB PB NC PC VCM bias

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* The run starts as in reset, pair A tracking and pair B holding. VOUTP -
* VOUTN steps to +0.4 V at tick 5 of the first period and to -0.4 V at tick 5
* of the second.
vsp   sp   0 pwl(0 {vdd/2} {5*tick} {vdd/2} {5*tick+1n} {vdd/2+0.2}
+                {per+5*tick} {vdd/2+0.2} {per+5*tick+1n} {vdd/2-0.2})
vsn   sn   0 pwl(0 {vdd/2} {5*tick} {vdd/2} {5*tick+1n} {vdd/2-0.2}
+                {per+5*tick} {vdd/2-0.2} {per+5*tick+1n} {vdd/2+0.2})
rsp   sp   VOUTP 1k
rsn   sn   VOUTN 1k

* The sequencer's hold lines, 50 % points on its phase table, 1 ns edges.
* A tracks from 0.5 and 1.0 to 30.5 and 31.0 of period 0 and holds from 31.5
* of period 0. B lets go of the buffer input at 31.0 and of OUT at 0.5, then
* tracks period 1 and holds again from 31.5 of period 1.
vtrea TREA 0 pulse({vdd} 0 {30.5*tick-0.5n} 1n 1n {34*tick-1n} {pair})
vtra  TRA  0 pulse({vdd} 0 {31*tick-0.5n} 1n 1n {34*tick-1n} {pair})
vhdea HDEA 0 pulse(0 {vdd} {31.5*tick-0.5n} 1n 1n {31.5*tick-1n} {pair})
vhda  HDA  0 pulse(0 {vdd} {31.5*tick-0.5n} 1n 1n {33*tick-1n} {pair})
vtreb TREB 0 pulse(0 {vdd} {32.5*tick-0.5n} 1n 1n {30*tick-1n} {pair})
vtrb  TRB  0 pulse(0 {vdd} {33*tick-0.5n} 1n 1n {30*tick-1n} {pair})
vhdeb HDEB 0 pulse({vdd} 0 {31*tick-0.5n} 1n 1n {32.5*tick-1n} {pair})
vhdb  HDB  0 pulse({vdd} 0 {32.5*tick-0.5n} 1n 1n {31*tick-1n} {pair})

* B starts empty, with its plates at mid-supply, as after a held zero
.ic v(xsh.topp)={vdd/2} v(xsh.topn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
xsh   VDDS 0 VCM VOUTP VOUTN OUTP OUTN TREA TRA HDEA HDA TREB TRB HDEB HDB
+     NB PB NC PC sh
clp   OUTP 0 2p
cln   OUTN 0 2p
