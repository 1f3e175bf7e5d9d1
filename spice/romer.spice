* ------------------------------------------------------------------------------
* romer.spice  romer-sense channel top level
* ------------------------------------------------------------------------------

.include ca.spice
.include sh.spice

.subckt romer VDD VSS VEXC CLK RST_N RANGE PM S1 S2 OUTP OUTN VALID OVER
xbias VDD VSS NB PB NC PC VCM bias
xca   VDD VSS VEXC VCM S1 S2 PM VOUTP VOUTN AZI AZ REE RE X LS RNG NB PB NC PC
+     ST OVL OVLV ca
xsh   VDD VSS VCM VOUTP VOUTN OUTP OUTN TREA TRA HDEA HDA TREB TRB HDEB HDB
+     NB PB NC PC sh
xseq  VDD VSS CLK RST_N RANGE OVL OVLV AZI AZ REE RE X LS TREA TRA HDEA HDA
+     TREB TRB HDEB HDB VALID RNG ST OVER seq
.ends romer
