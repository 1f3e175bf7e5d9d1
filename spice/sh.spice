* ------------------------------------------------------------------------------
* sh.spice  ping-pong sample-and-hold, both sides
* ------------------------------------------------------------------------------

.subckt sh VDD VSS VCM VOUTP VOUTN OUTP OUTN TREA TRA HDEA HDA TREB TRB HDEB HDB
+ NB PB NC PC
xsw   VDD VSS VCM VOUTP VOUTN TOPP TOPN OUTP OUTN TREA TRA HDEA HDA TREB TRB HDEB HDB
+     shsw
xbp   VDD VSS VCM TOPP OUTP NB PB NC PC shbuf
xbn   VDD VSS VCM TOPN OUTN NB PB NC PC shbuf
xwire VSS VOUTP VOUTN TOPP TOPN OUTP OUTN sh_routes
.ends sh

* ------------------------------------------------------------------------------
* Route estimates
* ------------------------------------------------------------------------------

* Schematic-only loads of the sample-and-hold's routes. VOUT and OUT each
* reach both pairs' bottom plates, and the buffer input both top plates.
.subckt sh_routes VSS VOUTP VOUTN TOPP TOPN OUTP OUTN
cinp  VOUTP VSS 15f
cinn  VOUTN VSS 15f
ctopp TOPP  VSS 15f
ctopn TOPN  VSS 15f
coutp OUTP  VSS 25f
coutn OUTN  VSS 25f
.ends sh_routes
