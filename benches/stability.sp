stability: loop gains of the charge amplifier, its boosters, the VCM buffer and the output buffers
* ------------------------------------------------------------------------------
* stability.sp  loop gains in each phase with 2 pF and 6 pF
* ------------------------------------------------------------------------------

.include $ROOT/spice/ca.spice
.include $ROOT/spice/sh.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/frozen.spice

vdd   VDD  0    {vdd}
vexcs excs 0    0.9
rexc  excs VEXC 50
cexc  VEXC 0    100p

* Pair A tracks and pair B holds in every phase, as the sequencer leaves
* them from tick 1.0 to 31.0
* sample phase
xaz2  VDD VEXC frozen azi=1 az=1 ree=1 cpar=2p
xaz6  VDD VEXC frozen azi=1 az=1 ree=1 cpar=6p
* estimate
xes2  VDD VEXC frozen ree=1 re=1 x=1 cpar=2p
xes6  VDD VEXC frozen ree=1 re=1 x=1 cpar=6p
* level shift
xls2  VDD VEXC frozen x=1 ls=1 cpar=2p
xls6  VDD VEXC frozen x=1 ls=1 cpar=6p

* DC paths across Cf, C_CLS and C_H wherever a phase leaves a node floating,
* so no amplifier rails at the operating point. Inductors are open above a
* few hertz. Resistors of 1e12 Ohm did the same at 27 C, but junction
* leakage through them railed the OTA at 105 C, and a path across Cf in the
* sample phase fights the CMFB integrator.
lhaz2p xaz2.topp xaz2.outp 1e12
lhaz2n xaz2.topn xaz2.outn 1e12
lhaz6p xaz6.topp xaz6.outp 1e12
lhaz6n xaz6.topn xaz6.outn 1e12
lfes2p xes2.s2 xes2.voutp 1e12
lfes2n xes2.s1 xes2.voutn 1e12
lhes2p xes2.topp xes2.outp 1e12
lhes2n xes2.topn xes2.outn 1e12
lfes6p xes6.s2 xes6.voutp 1e12
lfes6n xes6.s1 xes6.voutn 1e12
lhes6p xes6.topp xes6.outp 1e12
lhes6n xes6.topn xes6.outn 1e12
lfls2p xls2.s2 xls2.voutp 1e12
lfls2n xls2.s1 xls2.voutn 1e12
lcls2p xls2.voutp xls2.opl 1e12
lcls2n xls2.voutn xls2.onl 1e12
lhls2p xls2.topp xls2.outp 1e12
lhls2n xls2.topn xls2.outn 1e12
lfls6p xls6.s2 xls6.voutp 1e12
lfls6n xls6.s1 xls6.voutn 1e12
lcls6p xls6.voutp xls6.opl 1e12
lcls6n xls6.voutn xls6.onl 1e12
lhls6p xls6.topp xls6.outp 1e12
lhls6n xls6.topn xls6.outn 1e12

* CMFB gate holders, opened to 1 F for the loop-killed run
chfaz2 xaz2.xota.cm_fast 0 1e-18
chsaz2 xaz2.xota.cm_slow 0 1e-18
chfaz6 xaz6.xota.cm_fast 0 1e-18
chsaz6 xaz6.xota.cm_slow 0 1e-18
chfes2 xes2.xota.cm_fast 0 1e-18
chses2 xes2.xota.cm_slow 0 1e-18
chfes6 xes6.xota.cm_fast 0 1e-18
chses6 xes6.xota.cm_slow 0 1e-18
chfls2 xls2.xota.cm_fast 0 1e-18
chsls2 xls2.xota.cm_slow 0 1e-18
chfls6 xls6.xota.cm_fast 0 1e-18
chsls6 xls6.xota.cm_slow 0 1e-18

* Booster and VCM probes. A booster's output is held with 1 F for the
* loop-killed run. The VCM buffer is driven through its divider node.
ibnaz2 0 xaz2.xota.fold_n  dc 0 ac 0
ibnaz6 0 xaz6.xota.fold_n  dc 0 ac 0
ibnes2 0 xes2.xota.fold_n  dc 0 ac 0
ibnes6 0 xes6.xota.fold_n  dc 0 ac 0
ibnls2 0 xls2.xota.fold_n  dc 0 ac 0
ibnls6 0 xls6.xota.fold_n  dc 0 ac 0
ibpaz2 0 xaz2.xota.fold_p  dc 0 ac 0
ibpaz6 0 xaz6.xota.fold_p  dc 0 ac 0
ibpes2 0 xes2.xota.fold_p  dc 0 ac 0
ibpes6 0 xes6.xota.fold_p  dc 0 ac 0
ibpls2 0 xls2.xota.fold_p  dc 0 ac 0
ibpls6 0 xls6.xota.fold_p  dc 0 ac 0
ivmaz2 0 xaz2.xbias.vdiv   dc 0 ac 0
ivmaz6 0 xaz6.xbias.vdiv   dc 0 ac 0
ivmes2 0 xes2.xbias.vdiv   dc 0 ac 0
ivmes6 0 xes6.xbias.vdiv   dc 0 ac 0
ivmls2 0 xls2.xbias.vdiv   dc 0 ac 0
ivmls6 0 xls6.xbias.vdiv   dc 0 ac 0

chnaz2 xaz2.xota.boost_n 0 1e-18
chnaz6 xaz6.xota.boost_n 0 1e-18
chnes2 xes2.xota.boost_n 0 1e-18
chnes6 xes6.xota.boost_n 0 1e-18
chnls2 xls2.xota.boost_n 0 1e-18
chnls6 xls6.xota.boost_n 0 1e-18
chpaz2 xaz2.xota.boost_p 0 1e-18
chpaz6 xaz6.xota.boost_p 0 1e-18
chpes2 xes2.xota.boost_p 0 1e-18
chpes6 xes6.xota.boost_p 0 1e-18
chpls2 xls2.xota.boost_p 0 1e-18
chpls6 xls6.xota.boost_p 0 1e-18

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* rshunt only helps the operating point; 1e13 Ohm is invisible above 1 kHz.
* Each run writes one table. The differential injections are +1 and -1 a
* side, so the differential answers are halved.
.option rshunt=1e13
.control
set wr_singlescale
set wr_vecnames
op

* differential, series voltage
foreach c az2 az6 es2 es6 ls2 ls6
  alter @v.x{$c}.vinjp[acmag] = 1
  alter @v.x{$c}.vinjn[acmag] = -1
end
ac dec 20 1k 3g
let vaz2 = (v(xaz2.opl) - v(xaz2.onl)) / 2
let vaz6 = (v(xaz6.opl) - v(xaz6.onl)) / 2
let ves2 = (v(xes2.opl) - v(xes2.onl)) / 2
let ves6 = (v(xes6.opl) - v(xes6.onl)) / 2
let vls2 = (v(xls2.opl) - v(xls2.onl)) / 2
let vls6 = (v(xls6.opl) - v(xls6.onl)) / 2
wrdata dm_voltage.txt vaz2 vaz6 ves2 ves6 vls2 vls6

* differential, shunt current
foreach c az2 az6 es2 es6 ls2 ls6
  alter @v.x{$c}.vinjp[acmag] = 0
  alter @v.x{$c}.vinjn[acmag] = 0
  alter @i.x{$c}.iinjp[acmag] = 1
  alter @i.x{$c}.iinjn[acmag] = -1
end
ac dec 20 1k 3g
let iaz2 = (i(v.xaz2.vinjn) - i(v.xaz2.vinjp)) / 2
let iaz6 = (i(v.xaz6.vinjn) - i(v.xaz6.vinjp)) / 2
let ies2 = (i(v.xes2.vinjn) - i(v.xes2.vinjp)) / 2
let ies6 = (i(v.xes6.vinjn) - i(v.xes6.vinjp)) / 2
let ils2 = (i(v.xls2.vinjn) - i(v.xls2.vinjp)) / 2
let ils6 = (i(v.xls6.vinjn) - i(v.xls6.vinjp)) / 2
wrdata dm_current.txt iaz2 iaz6 ies2 ies6 ils2 ils6

* common mode, output impedance with the loop closed
foreach c az2 az6 es2 es6 ls2 ls6
  alter @i.x{$c}.iinjn[acmag] = 1
end
ac dec 20 1k 3g
let zaz2 = v(xaz2.op) + v(xaz2.on)
let zaz6 = v(xaz6.op) + v(xaz6.on)
let zes2 = v(xes2.op) + v(xes2.on)
let zes6 = v(xes6.op) + v(xes6.on)
let zls2 = v(xls2.op) + v(xls2.on)
let zls6 = v(xls6.op) + v(xls6.on)
wrdata cm_closed.txt zaz2 zaz6 zes2 zes6 zls2 zls6

* common mode, the same with both CMFB gates held
foreach c az2 az6 es2 es6 ls2 ls6
  alter chf{$c} c = 1
  alter chs{$c} c = 1
end
ac dec 20 1k 3g
let zaz2 = v(xaz2.op) + v(xaz2.on)
let zaz6 = v(xaz6.op) + v(xaz6.on)
let zes2 = v(xes2.op) + v(xes2.on)
let zes6 = v(xes6.op) + v(xes6.on)
let zls2 = v(xls2.op) + v(xls2.on)
let zls6 = v(xls6.op) + v(xls6.on)
wrdata cm_killed.txt zaz2 zaz6 zes2 zes6 zls2 zls6

* buffers, each closed through the holding pair: the hold column in the
* sample phase, the track column in the level shift, where the tracking pair
* loads vout
foreach c az2 az6 es2 es6 ls2 ls6
  alter chf{$c} c = 1e-18
  alter chs{$c} c = 1e-18
  alter @i.x{$c}.iinjp[acmag] = 0
  alter @i.x{$c}.iinjn[acmag] = 0
  alter @v.x{$c}.vbinj[acmag] = 1
end
ac dec 20 1k 3g
let vhold = v(xaz2.outp)
let vtrack = v(xls2.outp)
wrdata sh_voltage.txt vhold vtrack

foreach c az2 az6 es2 es6 ls2 ls6
  alter @v.x{$c}.vbinj[acmag] = 0
  alter @i.x{$c}.ibinj[acmag] = 1
end
ac dec 20 1k 3g
let ihold = -i(v.xaz2.vbinj)
let itrack = -i(v.xls2.vbinj)
wrdata sh_current.txt ihold itrack

* boosters, closed and with the output held, one side at a time
foreach c az2 az6 es2 es6 ls2 ls6
  alter @i.x{$c}.ibinj[acmag] = 0
  alter @ibn{$c}[acmag] = 1
end
ac dec 20 1k 3g
let zaz2 = v(xaz2.xota.fold_n)
let zaz6 = v(xaz6.xota.fold_n)
let zes2 = v(xes2.xota.fold_n)
let zes6 = v(xes6.xota.fold_n)
let zls2 = v(xls2.xota.fold_n)
let zls6 = v(xls6.xota.fold_n)
wrdata boost_n_closed.txt zaz2 zaz6 zes2 zes6 zls2 zls6

foreach c az2 az6 es2 es6 ls2 ls6
  alter chn{$c} c = 1
end
ac dec 20 1k 3g
let zaz2 = v(xaz2.xota.fold_n)
let zaz6 = v(xaz6.xota.fold_n)
let zes2 = v(xes2.xota.fold_n)
let zes6 = v(xes6.xota.fold_n)
let zls2 = v(xls2.xota.fold_n)
let zls6 = v(xls6.xota.fold_n)
wrdata boost_n_killed.txt zaz2 zaz6 zes2 zes6 zls2 zls6

foreach c az2 az6 es2 es6 ls2 ls6
  alter chn{$c} c = 1e-18
  alter @ibn{$c}[acmag] = 0
  alter @ibp{$c}[acmag] = 1
end
ac dec 20 1k 3g
let zaz2 = v(xaz2.xota.fold_p)
let zaz6 = v(xaz6.xota.fold_p)
let zes2 = v(xes2.xota.fold_p)
let zes6 = v(xes6.xota.fold_p)
let zls2 = v(xls2.xota.fold_p)
let zls6 = v(xls6.xota.fold_p)
wrdata boost_p_closed.txt zaz2 zaz6 zes2 zes6 zls2 zls6

foreach c az2 az6 es2 es6 ls2 ls6
  alter chp{$c} c = 1
end
ac dec 20 1k 3g
let zaz2 = v(xaz2.xota.fold_p)
let zaz6 = v(xaz6.xota.fold_p)
let zes2 = v(xes2.xota.fold_p)
let zes6 = v(xes6.xota.fold_p)
let zls2 = v(xls2.xota.fold_p)
let zls6 = v(xls6.xota.fold_p)
wrdata boost_p_killed.txt zaz2 zaz6 zes2 zes6 zls2 zls6

* VCM buffer: closed-loop transfer from the divider node to VCM
foreach c az2 az6 es2 es6 ls2 ls6
  alter chp{$c} c = 1e-18
  alter @ibp{$c}[acmag] = 0
  alter @ivm{$c}[acmag] = 1
end
ac dec 20 1k 3g
let haz2 = v(xaz2.vcm) / v(xaz2.xbias.vdiv)
let haz6 = v(xaz6.vcm) / v(xaz6.xbias.vdiv)
let hes2 = v(xes2.vcm) / v(xes2.xbias.vdiv)
let hes6 = v(xes6.vcm) / v(xes6.xbias.vdiv)
let hls2 = v(xls2.vcm) / v(xls2.xbias.vdiv)
let hls6 = v(xls6.vcm) / v(xls6.xbias.vdiv)
wrdata vcm_follow.txt haz2 haz6 hes2 hes6 hls2 hls6
.endc
.end
