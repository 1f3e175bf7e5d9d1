ctcore switch on-resistance and excitation drive settling
* ------------------------------------------------------------------------------
* ctcore_switch.sp  switch resistance and drive settling of ctcore
* ------------------------------------------------------------------------------

.include $ROOT/spice/ca.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vexc  vexc  0 0.9
vcm   vcm   0 {vdd/2}

* ------------------------------------------------------------------------------
* Analog ports held by sources
* ------------------------------------------------------------------------------
vs1    s1    0 {vdd/2}
vs2    s2    0 {vdd/2}
vop    op    0 {vdd/2}
von    on    0 {vdd/2}
voutp  voutp 0 {vdd/2}
voutn  voutn 0 {vdd/2}

* ------------------------------------------------------------------------------
* Logic inputs, 1 ns edges through 100 Ohm
* ------------------------------------------------------------------------------
vazi  azi_s 0 0
vaz   az_s  0 0
vree  ree_s 0 0
vre   re_s  0 0
vx    x_s   0 0
vls   ls_s  0 0
vrng  rng_s 0 0
razi  azi_s azi 100
raz   az_s  az  100
rree  ree_s ree 100
rre   re_s  re  100
rx    x_s   x   100
rls   ls_s  ls  100
rrng  rng_s rng 100

* ------------------------------------------------------------------------------
* Core, bench sensor and proof-mass wiring
* ------------------------------------------------------------------------------
xdut vdd 0 vexc vcm s1 s2 pm op on voutp voutn azi az ree re x ls rng ctblock
* The 1 pF on PM stands for the pad and the wiring to the sensor.
csense1 pm s1 100f
csense2 pm s2 100f
cpad    pm 0  1p

* range unit at this corner
.param unit_cap = {sw_cap_mim_ca*(3.6+sw_cap_mim_dw*1e6)*(3.6+sw_cap_mim_dw*1e6)}
vunit unit 0 {unit_cap}
runit unit 0 1meg

.options num_threads=1

.control
op
let supply = v(vdd)
let mid = supply/2
let lo = mid - 0.42
let hi = mid + 0.42
let unitcap = v(unit)
set supply = "$&supply"
set mid = "$&mid"
set lo = "$&lo"
set hi = "$&hi"
set unitcap = "$&unitcap"
set probe = 1m

* ------------------------------------------------------------------------------
* azi T switch, OP to S2 and ON to S1
* ------------------------------------------------------------------------------
alter vazi dc = $supply
set tags = ( vcm lo hi )
foreach level $mid $lo $hi
  set tag = $tags[1]
  shift tags
  alter vcm dc = $level
  alter vs1 dc = $level
  alter vs2 dc = $level
  alter von dc = $level
  alter voutp dc = $level
  alter voutn dc = $level
  let drive = $level + $probe
  alter vop dc = $&drive
  op
  let current = i(vs2)
  let r_total = $probe/current
  let r_outer = (v(op) - v(xdut.xcore.azi_midp))/current
  let r_inner = (v(xdut.xcore.azi_midp) - v(s2))/current
  echo "r_azi_$tag = $&r_total"
  echo "r_azi_outer_$tag = $&r_outer"
  echo "r_azi_inner_$tag = $&r_inner"
end
alter vcm dc = $mid
alter vs1 dc = $mid
alter vs2 dc = $mid
alter vop dc = $mid
alter voutp dc = $mid
alter voutn dc = $mid
let drive = $mid + $probe
alter von dc = $&drive
op
let r_total = $probe/i(vs1)
echo "r_azi_n_vcm = $&r_total"
alter von dc = $mid
alter vazi dc = 0

* ------------------------------------------------------------------------------
* az, VOUTP to VCM
* ------------------------------------------------------------------------------
alter vaz dc = $supply
set tags = ( vcm lo hi )
foreach level $mid $lo $hi
  set tag = $tags[1]
  shift tags
  alter vcm dc = $level
  alter vop dc = $level
  let drive = $level + $probe
  alter voutp dc = $&drive
  op
  let r_total = -$probe/i(voutp)
  echo "r_az_$tag = $&r_total"
end
alter vaz dc = 0

* ------------------------------------------------------------------------------
* re, VOUTP to OP
* ------------------------------------------------------------------------------
alter vre dc = $supply
set tags = ( vcm lo hi )
foreach level $mid $lo $hi
  set tag = $tags[1]
  shift tags
  alter vcm dc = $level
  alter vop dc = $level
  let drive = $level + $probe
  alter voutp dc = $&drive
  op
  let r_total = -$probe/i(voutp)
  echo "r_re_$tag = $&r_total"
end
alter vre dc = 0

* ------------------------------------------------------------------------------
* ls and ree in series, OP to VCM through the C_CLS bottom plate
* ------------------------------------------------------------------------------
alter vls dc = $supply
alter vree dc = $supply
set tags = ( vcm lo hi )
foreach level $mid $lo $hi
  set tag = $tags[1]
  shift tags
  alter vcm dc = $level
  alter voutp dc = $level
  let drive = $level + $probe
  alter vop dc = $&drive
  op
  let current = -i(vop)
  let r_ls = (v(op) - v(xdut.xcore.clsp))/current
  let r_ree = (v(xdut.xcore.clsp) - v(vcm))/current
  echo "r_ls_$tag = $&r_ls"
  echo "r_ree_$tag = $&r_ree"
end
alter vls dc = 0
alter vree dc = 0

* ------------------------------------------------------------------------------
* Range switches, from the time constant of one unit at 10 MHz
* ------------------------------------------------------------------------------
* The unit's switch side also carries the junctions of its two switches, so
* the resistance taken from the time constant reads a few percent high.
alter vcm dc = $mid
alter vs2 dc = $mid
alter vop dc = $mid
alter vrng dc = $supply
alter @voutp[acmag] = 1
set tags = ( vcm lo hi )
foreach level $mid $lo $hi
  set tag = $tags[1]
  shift tags
  alter voutp dc = $level
  ac lin 1 10meg 10meg
  let tau = imag(v(voutp)/v(xdut.xcore.cfp1))/(2*pi*10meg)
  let r_total = real(tau)/$unitcap
  echo "r_rng_out_$tag = $&r_total"
end
alter @voutp[acmag] = 0
alter voutp dc = $mid
alter vrng dc = 0
alter @vcm[acmag] = 1
ac lin 1 10meg 10meg
let tau = imag(v(vcm)/v(xdut.xcore.cfp1))/(2*pi*10meg)
let r_total = real(tau)/$unitcap
echo "r_rng_vcm = $&r_total"
alter @vcm[acmag] = 0

* ------------------------------------------------------------------------------
* Drive settling and gate-drive skew, every input toggled at once
* ------------------------------------------------------------------------------
alter @vazi[pulse] = [ 0 $supply 20n 1n 1n 199n 400n ]
alter @vaz[pulse]  = [ 0 $supply 20n 1n 1n 199n 400n ]
alter @vree[pulse] = [ 0 $supply 20n 1n 1n 199n 400n ]
alter @vre[pulse]  = [ 0 $supply 20n 1n 1n 199n 400n ]
alter @vx[pulse]   = [ 0 $supply 20n 1n 1n 199n 400n ]
alter @vls[pulse]  = [ 0 $supply 20n 1n 1n 199n 400n ]
alter @vrng[pulse] = [ 0 $supply 20n 1n 1n 199n 400n ]
tran 0.05n 400n
let half = $supply/2
let near = 0.9 - 0.1m
meas tran pm_rise when v(pm)=$&near rise=1 td=20n
meas tran pm_fall when v(pm)=0.1m fall=1 td=220n
meas tran cr_fall when v(xdut.xcore.cr_drive)=0.1m fall=1 td=20n
meas tran cr_rise when v(xdut.xcore.cr_drive)=$&near rise=1 td=220n
let t_pm_rise_ns = (pm_rise - 20.5n)*1e9
let t_pm_fall_ns = (pm_fall - 220.5n)*1e9
let t_cr_fall_ns = (cr_fall - 20.5n)*1e9
let t_cr_rise_ns = (cr_rise - 220.5n)*1e9
echo "t_pm_rise_ns = $&t_pm_rise_ns"
echo "t_pm_fall_ns = $&t_pm_fall_ns"
echo "t_cr_fall_ns = $&t_cr_fall_ns"
echo "t_cr_rise_ns = $&t_cr_rise_ns"
foreach name azi az re ree ls x rng
  meas tran buf_up_$name when v(xdut.{$name}_buf)=$&half rise=1
  meas tran bar_down_$name when v(xdut.{$name}_bar)=$&half fall=1
  meas tran buf_down_$name when v(xdut.{$name}_buf)=$&half fall=1
  meas tran bar_up_$name when v(xdut.{$name}_bar)=$&half rise=1
  let skew_rise = (buf_up_$name - bar_down_$name)*1e12
  let skew_fall = (buf_down_$name - bar_up_$name)*1e12
  let delay = (buf_up_$name - 20.5n)*1e12
  echo "skew_on_{$name}_ps = $&skew_rise"
  echo "skew_off_{$name}_ps = $&skew_fall"
  echo "delay_{$name}_ps = $&delay"
end
.endc

.end
