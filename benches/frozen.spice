* ------------------------------------------------------------------------------
* frozen.spice  channel held in one phase, with loop probes
* ------------------------------------------------------------------------------

* The OTA outputs are cut from ctcore by a series source and a shunt source
* on the ctcore side, and the P buffer output is cut the same way from shsw.
* Pair A tracks and pair B holds, as in every phase of a period that starts
* from reset; the hold line levels may be set for another state.
.subckt frozen VDD VEXC azi=0 az=0 ree=0 re=0 x=0 ls=0 rng=0 cpar=2p
+ trea=1 tra=1 hdea=0 hda=0 treb=0 trb=0 hdeb=1 hdb=1
xbias VDD 0 NB PB NC PC VCM bias
xota  VDD 0 S1 S2 OP ON VCM NB PB NC PC ota_fd
xovd  VDD 0 OP ON 0 NB OVL ovd
vinjp OPL OP  dc 0 ac 0
vinjn ONL ON  dc 0 ac 0
iinjp 0   OPL dc 0 ac 0
iinjn 0   ONL dc 0 ac 0
xctb  VDD 0 VEXC VCM S1 S2 PM OPL ONL VOUTP VOUTN AZI AZ REE RE X LS RNG ctblock

xsw   VDD 0 VCM VOUTP VOUTN TOPP TOPN OUTP OUTN TREA TRA HDEA HDA TREB TRB HDEB HDB
+     shsw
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
vtrea TREA 0 {trea*vdd}
vtra  TRA  0 {tra*vdd}
vhdea HDEA 0 {hdea*vdd}
vhda  HDA  0 {hda*vdd}
vtreb TREB 0 {treb*vdd}
vtrb  TRB  0 {trb*vdd}
vhdeb HDEB 0 {hdeb*vdd}
vhdb  HDB  0 {hdb*vdd}

.ends frozen
