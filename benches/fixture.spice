* ------------------------------------------------------------------------------
* fixture.spice  supplies, clock, reset and loads of the channel benches
* ------------------------------------------------------------------------------

* Period k starts at tp(k). The release of RST_N is taken on two rising edges
* and the counter then passes ticks 30 and 31, so period 0 starts on the third
* rising edge after the first one that sees RST_N high.
.param tick=312.5n period={32*tick}
.param trel=8.1u
.param t0={(ceil(trel/tick)+3)*tick}
.func tp(k) {t0+k*period}

* ------------------------------------------------------------------------------
* Supply, excitation and clock
* ------------------------------------------------------------------------------

.param tramp=2u vstart=0
vsup  sups  0   pwl(0 {vstart} {tramp} {vdd})
rsup  sups  VDD 0.5
csup  VDD   0   1n

vexc  excs  0    0.9
rexc  excs  VEXC 50
cexc  VEXC  0    100p

* rising edges cross vdd/2 on whole ticks
vclk  clks  0   pulse(0 {vdd} {tick-0.5n} 1n 1n {tick/2-1n} {tick})
rclk  clks  CLK 50
cclk  CLK   0   50f

vrst  rsts  0     pwl(0 0 {trel} 0 {trel+1n} {vdd})
rrst  rsts  RST_N 1k

* ------------------------------------------------------------------------------
* Channel and its loads
* ------------------------------------------------------------------------------

xdut  VDD 0 VEXC CLK RST_N RANGE PM S1 S2 OUTP OUTN VALID OVER romer
cop   OUTP 0 2p
con   OUTN 0 2p

* ------------------------------------------------------------------------------
* Cf unit alone
* ------------------------------------------------------------------------------

* One cap_mim_m3_1 of the bank's size, with no wiring or switch, driven by a
* 1 V/us ramp: its current in uA is its capacitance in pF.
xcu   cu  0  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
vcu   cu  0  pwl(0 0 1u 1)
