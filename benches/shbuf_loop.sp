shbuf loop gain and phase margin in track and hold
* ------------------------------------------------------------------------------
* shbuf_loop.sp  shbuf loop gains in the track and hold configurations
* ------------------------------------------------------------------------------

* Four copies of the sample-and-hold share one bias block. The loop of the
* side-P buffer is broken between the shbuf OUT pin (outd) and the shsw OUTP
* pin (outl), where the 2 pF load sits, and measured with a series voltage
* (run 1) and a shunt current (run 2):
*   T = -(v1 + i2) / (1 + v1 + i2)
* The copies hld, hhi and hlo hold on pair B while pair A tracks, with the
* output at VCM, VCM + 0.5 V and VCM - 0.5 V. The copy trk is in the
* hand-over from tick 31.5 to 0.5: A holds, and B still has its bottom plate
* on OUT and its top plate on VCM.

vdd   VDD  0 {vdd}
vvo   vo   0 {vdd/2}
vhi   hi   0 {vdd}
vlo   lo   0 0
xbias VDD 0 NB PB NC PC VCM bias

* ------------------------------------------------------------------------------
* Sample-and-hold with its loop break
* ------------------------------------------------------------------------------

* The buffer inputs float in hold, so each output holds its own input
* through a 1 TH inductor in series with the output offset (bench only).
* A 1e12 Ohm resistor is not enough: the top-plate leakage at 105 C moves
* the output by volts through it. The inductor is open at every frequency
* of the sweep.
.subckt cut VDD VCM NB PB NC PC vo trea tra hdea hda treb trb hdeb hdb
+ outd outl outn shift=0
xsw   VDD 0 VCM voutp voutn topp topn outl outn trea tra hdea hda treb trb hdeb hdb
+     shsw
xbp   VDD 0 VCM topp outd NB PB NC PC shbuf
xbn   VDD 0 VCM topn outn NB PB NC PC shbuf
vinj  outl outd dc 0 ac 0
iinj  0    outl dc 0 ac 0
clp   outl 0 2p
cln   outn 0 2p
rvop  vo   voutp 1k
rvon  vo   voutn 1k
vshp  outl shp  {shift}
ldcp  shp  topp 1e12
vshn  outn shn  {-shift}
ldcn  shn  topn 1e12
.ends

xtrk VDD VCM NB PB NC PC vo lo lo hi hi lo lo lo hi trk_outd trk_outl trk_outn cut shift=0
xhld VDD VCM NB PB NC PC vo hi hi lo lo lo lo hi hi hld_outd hld_outl hld_outn cut shift=0
xhhi VDD VCM NB PB NC PC vo hi hi lo lo lo lo hi hi hhi_outd hhi_outl hhi_outn cut shift=0.5
xhlo VDD VCM NB PB NC PC vo hi hi lo lo lo lo hi hi hlo_outd hlo_outl hlo_outn cut shift=-0.5

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
let out_trk = 1e3*(v(trk_outl) - v(vcm))
let out_hhi = v(hhi_outl) - v(vcm)
let out_hlo = v(hlo_outl) - v(vcm)
echo "out_trk_mv = $&out_trk"
echo "out_hhi_v = $&out_hhi"
echo "out_hlo_v = $&out_hlo"

* run 1: series voltage
alter @v.xtrk.vinj[acmag] = 1
alter @v.xhld.vinj[acmag] = 1
alter @v.xhhi.vinj[acmag] = 1
alter @v.xhlo.vinj[acmag] = 1
ac dec 20 100 1g

* run 2: shunt current
alter @v.xtrk.vinj[acmag] = 0
alter @v.xhld.vinj[acmag] = 0
alter @v.xhhi.vinj[acmag] = 0
alter @v.xhlo.vinj[acmag] = 0
alter @i.xtrk.iinj[acmag] = 1
alter @i.xhld.iinj[acmag] = 1
alter @i.xhhi.iinj[acmag] = 1
alter @i.xhlo.iinj[acmag] = 1
ac dec 20 100 1g

let t = -(ac1.v(trk_outl) - i(v.xtrk.vinj)) / (1 + ac1.v(trk_outl) - i(v.xtrk.vinj))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc_trk when tdb=0
meas ac ph_trk find tph when tdb=0
meas ac t0_trk_db find tdb at=100
let pm_trk = 180 + ph_trk
let fc_trk_mhz = fc_trk/1e6
echo "pm_trk = $&pm_trk"
echo "fc_trk_mhz = $&fc_trk_mhz"

let t = -(ac1.v(hld_outl) - i(v.xhld.vinj)) / (1 + ac1.v(hld_outl) - i(v.xhld.vinj))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc_hld when tdb=0
meas ac ph_hld find tph when tdb=0
meas ac t0_hld_db find tdb at=100
let pm_hld = 180 + ph_hld
let fc_hld_mhz = fc_hld/1e6
echo "pm_hld = $&pm_hld"
echo "fc_hld_mhz = $&fc_hld_mhz"

let t = -(ac1.v(hhi_outl) - i(v.xhhi.vinj)) / (1 + ac1.v(hhi_outl) - i(v.xhhi.vinj))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc_hhi when tdb=0
meas ac ph_hhi find tph when tdb=0
meas ac t0_hhi_db find tdb at=100
let pm_hhi = 180 + ph_hhi
let fc_hhi_mhz = fc_hhi/1e6
echo "pm_hhi = $&pm_hhi"
echo "fc_hhi_mhz = $&fc_hhi_mhz"

let t = -(ac1.v(hlo_outl) - i(v.xhlo.vinj)) / (1 + ac1.v(hlo_outl) - i(v.xhlo.vinj))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc_hlo when tdb=0
meas ac ph_hlo find tph when tdb=0
meas ac t0_hlo_db find tdb at=100
let pm_hlo = 180 + ph_hlo
let fc_hlo_mhz = fc_hlo/1e6
echo "pm_hlo = $&pm_hlo"
echo "fc_hlo_mhz = $&fc_hlo_mhz"
.endc
.end
