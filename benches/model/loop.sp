model loop: loop gain of the charge amplifier in the estimate and the level shift, each range
* ------------------------------------------------------------------------------
* loop.sp  loop gains at 100 Hz and the lone Cf unit
* ------------------------------------------------------------------------------

.include $ROOT/spice/ca.spice
.include $ROOT/spice/sh.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/frozen.spice

vdd   VDD  0    {vdd}
vexcs excs 0    0.9
rexc  excs VEXC 50
cexc  VEXC 0    100p

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------

xesl  VDD VEXC frozen ree=1 re=1 x=1 rng=0
xesh  VDD VEXC frozen ree=1 re=1 x=1 rng=1
xlsl  VDD VEXC frozen x=1 ls=1 rng=0
xlsh  VDD VEXC frozen x=1 ls=1 rng=1

* DC paths across Cf, C_CLS and C_H, as in the stability bench. At 100 Hz
* a 1e12 H inductor is 6e14 Ohm against 6e10 Ohm for one Cf unit.
lfeslp xesl.s2 xesl.voutp 1e12
lfesln xesl.s1 xesl.voutn 1e12
lheslp xesl.topp xesl.outp 1e12
lhesln xesl.topn xesl.outn 1e12
lfeshp xesh.s2 xesh.voutp 1e12
lfeshn xesh.s1 xesh.voutn 1e12
lheshp xesh.topp xesh.outp 1e12
lheshn xesh.topn xesh.outn 1e12
lflslp xlsl.s2 xlsl.voutp 1e12
lflsln xlsl.s1 xlsl.voutn 1e12
lclslp xlsl.voutp xlsl.opl 1e12
lclsln xlsl.voutn xlsl.onl 1e12
lhlslp xlsl.topp xlsl.outp 1e12
lhlsln xlsl.topn xlsl.outn 1e12
lflshp xlsh.s2 xlsh.voutp 1e12
lflshn xlsh.s1 xlsh.voutn 1e12
lclshp xlsh.voutp xlsh.opl 1e12
lclshn xlsh.voutn xlsh.onl 1e12
lhlshp xlsh.topp xlsh.outp 1e12
lhlshn xlsh.topn xlsh.outn 1e12

* ------------------------------------------------------------------------------
* Cf unit alone
* ------------------------------------------------------------------------------

xcu   cu  0  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
vcu   cu  0  dc 0 ac 1

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* Differential injections of +1 and -1 a side, so the answers are halved.
* The loop gain is read at 100 Hz, the first of three points because
* ngspice gives one point for "ac lin 2".
* The Cf unit is read from the imaginary part of its current at 10 kHz,
* where rshunt's real current is out of the way.
.option rshunt=1e13
.control
set wr_singlescale
set wr_vecnames
op

foreach c esl esh lsl lsh
  alter @v.x{$c}.vinjp[acmag] = 1
  alter @v.x{$c}.vinjn[acmag] = -1
end
ac lin 3 100 300
let vesl = (v(xesl.opl) - v(xesl.onl)) / 2
let vesh = (v(xesh.opl) - v(xesh.onl)) / 2
let vlsl = (v(xlsl.opl) - v(xlsl.onl)) / 2
let vlsh = (v(xlsh.opl) - v(xlsh.onl)) / 2
wrdata loop_voltage.txt vesl vesh vlsl vlsh

foreach c esl esh lsl lsh
  alter @v.x{$c}.vinjp[acmag] = 0
  alter @v.x{$c}.vinjn[acmag] = 0
  alter @i.x{$c}.iinjp[acmag] = 1
  alter @i.x{$c}.iinjn[acmag] = -1
end
ac lin 3 100 300
let iesl = (i(v.xesl.vinjn) - i(v.xesl.vinjp)) / 2
let iesh = (i(v.xesh.vinjn) - i(v.xesh.vinjp)) / 2
let ilsl = (i(v.xlsl.vinjn) - i(v.xlsl.vinjp)) / 2
let ilsh = (i(v.xlsh.vinjn) - i(v.xlsh.vinjp)) / 2
wrdata loop_current.txt iesl iesh ilsl ilsh

ac lin 1 10k 10k
let cunit = -imag(i(vcu)) / (2 * pi * 10e3)
echo "cunit $&cunit" > cunit.txt
.endc
.end
