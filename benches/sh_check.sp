sh check: held value, settling, top-plate excursion and buffer gain
* ------------------------------------------------------------------------------
* sh_check.sp  sample-and-hold over two periods with the bias block
* ------------------------------------------------------------------------------

.include $ROOT/spice/sh.spice
.include $ROOT/benches/sh_hold.spice

* ------------------------------------------------------------------------------
* Gain copy
* ------------------------------------------------------------------------------

* A spare shbuf with its inputs at VCM. A 1 TH inductor closes its loop at DC
* only, through vofs, which sets the output at VCM + vofs, and 1 F grounds INN
* for the AC run.
vgin  gin  VCM dc 0 ac 1
xgain VDD 0 gin ginn gout NB PB NC PC shbuf
lg    gout gfb 1e12
vofs  gfb  ginn dc 0
cg    ginn 0 1
cgl   gout 0 2p

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(voutp) v(voutn) v(outp) v(outn) v(xsh.topp) v(xsh.topn) v(vdd) i(vdds) v(gout)
+ v(xsh.xsw.topap) v(xsh.xsw.topbp) v(xsh.xsw.topan) v(xsh.xsw.topbn)
tran 2n 25.78125u
let vid = v(voutp) - v(voutn)
let vod = v(outp) - v(outn)

* first sample: VOUT 1 ns before tre falls at 30.5, hd at 31.5, held value
* at tick 18 of the next period
meas tran vin1 find vid at=9.53025u
meas tran vs1 find vod at=12.96875u
meas tran vh1 find vod at=15.625u

* second sample, one period later
meas tran vin2 find vid at=19.53025u
meas tran vs2 find vod at=22.96875u
meas tran vh2 find vod at=25.625u

let err1 = 1e3*(vh1 - vin1)
let err2 = 1e3*(vh2 - vin2)
let hold_err_mv = max(abs(err1), abs(err2))
* settle_pct: change from 10 ticks after hd to tick 18, against the 0.4 V step
let settle1 = 100*abs(vs1 - vh1)/0.4
let settle2 = 100*abs(vs2 - vh2)/0.4
let settle_pct = max(settle1, settle2)
echo "hold_err1_mv = $&err1"
echo "hold_err2_mv = $&err2"
echo "hold_err_mv = $&hold_err_mv"
echo "settle_pct = $&settle_pct"

* time from hd to the last crossing of 40 uV (0.01 % of the step)
let serr1 = abs(vod - vh1)
let serr2 = abs(vod - vh2)
meas tran ts1 when serr1=40e-6 fall=last from=9.84375u to=15.625u
meas tran ts2 when serr2=40e-6 fall=last from=19.84375u to=25.625u
let settle_ns = 1e9*max(ts1 - 9.84375u, ts2 - 19.84375u)
echo "settle_ns = $&settle_ns"

* buffer inputs and every top plate against the rails over the whole run
let above = -1
let below = -1
foreach node xsh.topp xsh.topn xsh.xsw.topap xsh.xsw.topbp xsh.xsw.topan xsh.xsw.topbn
  let above = max(above, vecmax(v($node) - v(vdd)))
  let below = max(below, vecmax(-v($node)))
end
let top_excursion_mv = 1e3*max(above, below)
echo "top_excursion_mv = $&top_excursion_mv"

* supply of one buffer, from the hold of the first sample
meas tran isupply avg i(vdds) from=13.125u to=15.3125u
let supply_ua = -1e6*isupply/2
echo "supply_ua = $&supply_ua"

* buffer gain over the output swing
set gain_min = 1000
foreach ofs -0.42 -0.3 -0.2 0 0.2 0.3 0.42
  alter vofs dc = $ofs
  ac lin 1 10 10
  let gain = db(v(gout))
  echo "gain at $ofs V: $&gain dB"
  if gain < $gain_min
    set gain_min = "$&gain"
  end
end
echo "gain_min_db = $gain_min"
.endc
.end
