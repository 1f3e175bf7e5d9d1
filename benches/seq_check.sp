seq_check: sequencer phase edges through d_cosim
* ------------------------------------------------------------------------------
* seq_check.sp  sequencer phase edges through d_cosim
* ------------------------------------------------------------------------------

* Run outside signoff as ngspice -b benches/seq_check.sp after make seq, with
* ROOT exported as the project root and from a folder that holds a link named
* $ROOT to it, because ngspice does not expand the d_cosim library path.

.param vdd=1.8
.param tick=312.5n
.include $ROOT/spice/seq_cosim.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

* Rising clock edges cross vdd/2 at whole multiples of a tick
vclk clk_src 0 pulse(0 {vdd} {tick-0.5n} 1n 1n {tick/2-1n} {tick})
rclk clk_src CLK 50
* estimated wire load
cclk CLK 0 20f

vrst rst_src 0 pwl(0 0 1.1u 0 1.101u {vdd})
rrst rst_src RST_N 50
* estimated wire load
crst RST_N 0 20f

* RANGE rises in the first period, so rng moves at tick 0.5 of the second
vrange range_src 0 pwl(0 0 6u 0 6.001u {vdd})
rrange range_src RANGE 50
* estimated wire load
crange RANGE 0 20f

* No overload, so the phases keep their normal table and the hold pairs
* swap every period
vovl ovl_src 0 0
rovl ovl_src OVL 50
* estimated wire load
covl OVL 0 20f
vovlv ovlv_src 0 0
rovlv ovlv_src OVLV 50
* estimated wire load
covlv OVLV 0 20f

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------

xseq VDD 0 CLK RST_N RANGE OVL OVLV AZI AZ REE RE X LS TREA TRA HDEA HDA TREB TRB HDEB HDB
+ VALID RNG ST OVER seq
vdd VDD 0 {vdd}

* estimated wire loads of the phase lines
cazi   AZI   0 50f
caz    AZ    0 50f
cree   REE   0 50f
cre    RE    0 50f
cx     X     0 50f
cls    LS    0 50f
ctrea  TREA  0 50f
ctra   TRA   0 50f
chdea  HDEA  0 50f
chda   HDA   0 50f
ctreb  TREB  0 50f
ctrb   TRB   0 50f
chdeb  HDEB  0 50f
chdb   HDB   0 50f
cvalid VALID 0 50f
crng   RNG   0 50f
cst    ST    0 50f
cover  OVER  0 50f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The release at 1.1 us is synchronised on the rising edges at 1.25 and 1.5625 us,
* the first period starts at 2.1875 us (rising edge 7) and the second at rising edge 39.
.tran 0.1n 22.5u 0 1n

* ------------------------------------------------------------------------------
* Edges of the second period after release
* ------------------------------------------------------------------------------

* Pair A tracks in the second period and takes the hold at its 31.5; pair B
* holds, lets go of the buffer input at 31.0 and leaves OUT at 0.5 of the
* third. st rises twice, for the strobe at 18.0 and the watch at 21.0.

.meas tran t_start when v(CLK)={vdd/2} rise=39
.meas tran t_azi_r   when v(AZI)={vdd/2}   rise=1 td=12.1u
.meas tran t_azi_f   when v(AZI)={vdd/2}   fall=1 td=12.1u
.meas tran t_az_r    when v(AZ)={vdd/2}    rise=1 td=12.1u
.meas tran t_az_f    when v(AZ)={vdd/2}    fall=1 td=12.1u
.meas tran t_ree_r   when v(REE)={vdd/2}   rise=1 td=12.1u
.meas tran t_ree_f   when v(REE)={vdd/2}   fall=1 td=12.1u
.meas tran t_re_r    when v(RE)={vdd/2}    rise=1 td=12.1u
.meas tran t_re_f    when v(RE)={vdd/2}    fall=1 td=12.1u
.meas tran t_x_f     when v(X)={vdd/2}     fall=1 td=12.1u
.meas tran t_x_r     when v(X)={vdd/2}     rise=1 td=12.1u
.meas tran t_ls_r    when v(LS)={vdd/2}    rise=1 td=12.1u
.meas tran t_ls_f    when v(LS)={vdd/2}    fall=1 td=12.1u
.meas tran t_trea_r  when v(TREA)={vdd/2}  rise=1 td=12.1u
.meas tran t_trea_f  when v(TREA)={vdd/2}  fall=1 td=12.1u
.meas tran t_tra_r   when v(TRA)={vdd/2}   rise=1 td=12.1u
.meas tran t_tra_f   when v(TRA)={vdd/2}   fall=1 td=12.1u
.meas tran t_hdea_r  when v(HDEA)={vdd/2}  rise=1 td=12.1u
.meas tran t_hda_f   when v(HDA)={vdd/2}   fall=1 td=12.1u
.meas tran t_hda_r   when v(HDA)={vdd/2}   rise=1 td=12.1u
.meas tran t_hdeb_f  when v(HDEB)={vdd/2}  fall=1 td=12.1u
.meas tran t_hdb_f   when v(HDB)={vdd/2}   fall=1 td=12.1u
.meas tran t_valid_r when v(VALID)={vdd/2} rise=1 td=12.1u
.meas tran t_valid_f when v(VALID)={vdd/2} fall=1 td=12.1u
.meas tran t_st_r    when v(ST)={vdd/2}    rise=1 td=12.1u
.meas tran t_st_f    when v(ST)={vdd/2}    fall=1 td=12.1u
.meas tran t_watch_r when v(ST)={vdd/2}    rise=2 td=12.1u
.meas tran t_watch_f when v(ST)={vdd/2}    fall=2 td=12.1u
.meas tran t_rng_r   when v(RNG)={vdd/2}   rise=1
.meas tran t_valid_1 when v(VALID)={vdd/2} rise=1

.meas tran azi_rise_ns   param='(t_azi_r-t_start)*1e9'
.meas tran azi_fall_ns   param='(t_azi_f-t_start)*1e9'
.meas tran az_rise_ns    param='(t_az_r-t_start)*1e9'
.meas tran az_fall_ns    param='(t_az_f-t_start)*1e9'
.meas tran ree_rise_ns   param='(t_ree_r-t_start)*1e9'
.meas tran ree_fall_ns   param='(t_ree_f-t_start)*1e9'
.meas tran re_rise_ns    param='(t_re_r-t_start)*1e9'
.meas tran re_fall_ns    param='(t_re_f-t_start)*1e9'
.meas tran x_fall_ns     param='(t_x_f-t_start)*1e9'
.meas tran x_rise_ns     param='(t_x_r-t_start)*1e9'
.meas tran ls_rise_ns    param='(t_ls_r-t_start)*1e9'
.meas tran ls_fall_ns    param='(t_ls_f-t_start)*1e9'
.meas tran trea_rise_ns  param='(t_trea_r-t_start)*1e9'
.meas tran trea_fall_ns  param='(t_trea_f-t_start)*1e9'
.meas tran tra_rise_ns   param='(t_tra_r-t_start)*1e9'
.meas tran tra_fall_ns   param='(t_tra_f-t_start)*1e9'
.meas tran hdea_rise_ns  param='(t_hdea_r-t_start)*1e9'
.meas tran hda_fall_ns   param='(t_hda_f-t_start)*1e9'
.meas tran hda_rise_ns   param='(t_hda_r-t_start)*1e9'
.meas tran hdeb_fall_ns  param='(t_hdeb_f-t_start)*1e9'
.meas tran hdb_fall_ns   param='(t_hdb_f-t_start)*1e9'
.meas tran valid_rise_ns param='(t_valid_r-t_start)*1e9'
.meas tran valid_fall_ns param='(t_valid_f-t_start)*1e9'
.meas tran st_rise_ns    param='(t_st_r-t_start)*1e9'
.meas tran st_fall_ns    param='(t_st_f-t_start)*1e9'
.meas tran watch_rise_ns param='(t_watch_r-t_start)*1e9'
.meas tran watch_fall_ns param='(t_watch_f-t_start)*1e9'
.meas tran rng_rise_ns   param='(t_rng_r-t_start)*1e9'
.meas tran valid_first_us param='t_valid_1*1e6'

.control
set num_threads=1
.endc

.end
