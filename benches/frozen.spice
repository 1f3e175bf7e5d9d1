* ------------------------------------------------------------------------------
* frozen.spice  channel held in one phase, with loop probes
* ------------------------------------------------------------------------------

* The OTA outputs are cut from ctcore by a series source and a shunt source
* on the ctcore side, and the P buffer output is cut the same way from shsw.
.subckt frozen VDD VEXC azi=0 az=0 ree=0 re=0 x=0 ls=0 tre=0 tr=0 hd=0 rng=0 cpar=2p
xbias VDD 0 NB PB NC PC VCM bias
xota  VDD 0 S1 S2 OP ON VCM NB PB NC PC ota_fd
xovd  VDD 0 OP ON 0 NB OVL ovd
vinjp OPL OP  dc 0 ac 0
vinjn ONL ON  dc 0 ac 0
iinjp 0   OPL dc 0 ac 0
iinjn 0   ONL dc 0 ac 0
xctb  VDD 0 VEXC VCM S1 S2 PM OPL ONL VOUTP VOUTN AZI AZ REE RE X LS RNG ctblock

xsw   VDD 0 VCM VOUTP VOUTN TOPP TOPN OUTP OUTN TRE TR HD shsw
xshw  0 VOUTP VOUTN TOPP TOPN OUTP OUTN sh_routes
xbp   VDD 0 VCM TOPP OUTPB NB PB NC PC shbuf
xbn   VDD 0 VCM TOPN OUTN NB PB NC PC shbuf
vbinj OUTP OUTPB dc 0 ac 0
ibinj 0    OUTP  dc 0 ac 0
cop   OUTP 0 2p
con   OUTN 0 2p

vdc   DC 0 0
xsen  PM S1 S2 DC sensor cpar={cpar}

vazi  AZI 0 {azi*vdd}
vaz   AZ  0 {az*vdd}
vree  REE 0 {ree*vdd}
vre   RE  0 {re*vdd}
vx    X   0 {x*vdd}
vls   LS  0 {ls*vdd}
vrng  RNG 0 {rng*vdd}
vtre  TRE 0 {tre*vdd}
vtr   TR  0 {tr*vdd}
vhd   HD  0 {hd*vdd}

.ends frozen
