* ------------------------------------------------------------------------------
* sh.spice  flip-around sample-and-hold, both sides
* ------------------------------------------------------------------------------

.subckt sh VDD VSS VCM VOUTP VOUTN OUTP OUTN TRE TR HD NB PB NC PC
xsw   VDD VSS VCM VOUTP VOUTN TOPP TOPN OUTP OUTN TRE TR HD shsw
xbp   VDD VSS VCM TOPP OUTP NB PB NC PC shbuf
xbn   VDD VSS VCM TOPN OUTN NB PB NC PC shbuf
xwire VSS VOUTP VOUTN TOPP TOPN OUTP OUTN sh_routes
.ends sh

* ------------------------------------------------------------------------------
* Route estimates
* ------------------------------------------------------------------------------

* Schematic-only loads of the sample-and-hold's routes, 10 fF a net. The
* C_H bottom plate sits on VOUT while tracking and on OUT while holding, so
* its share is carried on those nets.
.subckt sh_routes VSS VOUTP VOUTN TOPP TOPN OUTP OUTN
cinp  VOUTP VSS 10f
cinn  VOUTN VSS 10f
ctopp TOPP  VSS 10f
ctopn TOPN  VSS 10f
coutp OUTP  VSS 20f
coutn OUTN  VSS 20f
.ends sh_routes
