* ------------------------------------------------------------------------------
* seq_cosim.spice  sequencer as a Verilator model under d_cosim
* ------------------------------------------------------------------------------

.subckt seq VDD VSS CLK RST_N RANGE OVL OVLV AZI AZ REE RE X LS TREA TRA HDEA
+ HDA TREB TRB HDEB HDB VALID RNG ST OVER

* ------------------------------------------------------------------------------
* Input bridges
* ------------------------------------------------------------------------------

ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(RANGE VSS) %vd(OVL VSS) %vd(OVLV VSS)]
+ [clk_d rst_d range_d ovl_d ovlv_d] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1e-12 fall_delay=1e-12

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

* signoff replaces $ROOT with the project root before ngspice reads the file.
* ngspice keeps the string as written, so a run by hand needs a link named
* $ROOT to the project root in its working folder.
* The delay plus half the 1 ns output edge comes near the 0.45 to 0.97 ns from
* clock to output of the gate-level view at tt with 50 fF loads.
adut [clk_d rst_d range_d ovl_d ovlv_d]
+ [azi_d az_d ree_d re_d x_d ls_d trea_d tra_d hdea_d hda_d treb_d trb_d hdeb_d
+  hdb_d valid_d rng_d st_d over_d]
+ seq_model
.model seq_model d_cosim simulation="$ROOT/build/seq/seq_cosim.so" delay=0.3e-9

* ------------------------------------------------------------------------------
* Output bridges
* ------------------------------------------------------------------------------

aout [azi_d az_d ree_d re_d x_d ls_d trea_d tra_d hdea_d hda_d treb_d trb_d hdeb_d
+      hdb_d valid_d rng_d st_d over_d]
+ [AZI AZ REE RE X LS TREA TRA HDEA HDA TREB TRB HDEB HDB VALID RNG ST OVER] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1e-9 t_fall=1e-9

.ends seq
