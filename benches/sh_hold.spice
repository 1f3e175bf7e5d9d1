* ------------------------------------------------------------------------------
* sh_hold.spice  sample-and-hold over two periods, with its stimulus
* ------------------------------------------------------------------------------

.param tick = 312.5n
.param per  = {32*tick}

vdd   VDD  0 {vdd}
vdds  VDDS 0 {vdd}
xbias VDD 0 NB PB NC PC VCM bias

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* The run starts as in reset, tracking. VOUTP - VOUTN steps to +0.4 V at tick
* 5 of the first period and to -0.4 V at tick 5 of the second.
vsp   sp   0 pwl(0 {vdd/2} {5*tick} {vdd/2} {5*tick+1n} {vdd/2+0.2}
+                {per+5*tick} {vdd/2+0.2} {per+5*tick+1n} {vdd/2-0.2})
vsn   sn   0 pwl(0 {vdd/2} {5*tick} {vdd/2} {5*tick+1n} {vdd/2-0.2}
+                {per+5*tick} {vdd/2-0.2} {per+5*tick+1n} {vdd/2+0.2})
rsp   sp   VOUTP 1k
rsn   sn   VOUTN 1k

* 50 % points on the phase table, 1 ns edges
vtre  TRE  0 pulse({vdd} 0 {30.5*tick-0.5n} 1n 1n {22*tick-1n} {per})
vtr   TR   0 pulse({vdd} 0 {31*tick-0.5n} 1n 1n {22*tick-1n} {per})
vhd   HD   0 pulse(0 {vdd} {31.5*tick-0.5n} 1n 1n {20.5*tick-1n} {per})

xsh   VDDS 0 VCM VOUTP VOUTN OUTP OUTN TRE TR HD NB PB NC PC sh
clp   OUTP 0 2p
cln   OUTN 0 2p
