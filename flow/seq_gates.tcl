# ------------------------------------------------------------------------------
# seq_gates.tcl  gate-level SPICE view of seq on sky130_fd_sc_hd
# ------------------------------------------------------------------------------

yosys -import

set build   build/seq
set kit     $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set cells   $kit/spice/sky130_fd_sc_hd.spice

# Power-domain and probe cells, as the flow's platform leaves them out
set avoid {}
foreach pattern {sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe*} {
  lappend avoid -dont_use $pattern
}

# ------------------------------------------------------------------------------
# Pin wrapper
# ------------------------------------------------------------------------------

# The subcircuit takes the port order of the d_cosim view, supplies first
set pins {
  module seq_pins (
    inout  VDD, VSS,
    input  CLK, RST_N, RANGE, OVL, OVLV,
    output AZI, AZ, REE, RE, X, LS, TREA, TRA, HDEA, HDA, TREB, TRB, HDEB, HDB,
    output VALID, RNG, ST, OVER
  );
    seq core (
      .clk (CLK), .rst_n (RST_N), .range (RANGE), .ovl (OVL), .ovlv (OVLV),
      .azi (AZI), .az (AZ), .ree (REE), .re (RE), .x (X), .ls (LS),
      .tre_a (TREA), .tr_a (TRA), .hde_a (HDEA), .hd_a (HDA), .tre_b (TREB),
      .tr_b (TRB), .hde_b (HDEB), .hd_b (HDB), .valid (VALID), .rng (RNG),
      .st (ST), .over (OVER)
    );
  endmodule
}
set handle [open $build/seq_pins.sv w]
puts $handle $pins
close $handle

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

# read_slang lists some ports out of their declared order, so the wrapper goes
# through the native reader
read_slang rtl/seq.sv --top seq
read_verilog -sv $build/seq_pins.sv
synth -top seq_pins -flatten
dfflibmap {*}$avoid -liberty $liberty
opt -purge
abc {*}$avoid -liberty $liberty
opt_clean -purge
setundef -zero
splitnets -ports
stat -liberty $liberty

# ------------------------------------------------------------------------------
# Cell ports in the kit's SPICE order
# ------------------------------------------------------------------------------

# The Liberty view has no supply pins, so every cell is read again as a
# blackbox with the port list of its .subckt line
set source [open $cells r]
set stubs  [open $build/seq_cells.v w]
while {[gets $source line] >= 0} {
  if {[regexp -nocase {^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} $line -> name ports]} {
    set ports [regexp -all -inline {\S+} $ports]
    puts $stubs "module $name ([join $ports {, }]);"
    foreach port $ports { puts $stubs "  inout $port;" }
    puts $stubs "endmodule"
  }
}
close $source
close $stubs
read_verilog -lib $build/seq_cells.v

# ------------------------------------------------------------------------------
# Supply pins
# ------------------------------------------------------------------------------

yosys cd seq_pins
select -write $build/seq_cells.txt t:sky130_fd_sc_hd__*
set listing [open $build/seq_cells.txt r]
while {[gets $listing entry] >= 0} {
  set cell [lindex [split $entry /] end]
  foreach {port net} {VPWR VDD VPB VDD VGND VSS VNB VSS} {
    connect -port $cell $port $net
  }
}
close $listing
yosys cd ..

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

hierarchy -top seq_pins
setattr -mod -unset top seq_pins
yosys rename seq_pins seq
write_spice -neg VSS -pos VDD $build/seq_gates.spice

set handle [open $build/seq_gates.spice r]
set text [read $handle]
close $handle
set order "VDD VSS CLK RST_N RANGE OVL OVLV AZI AZ REE RE X LS TREA TRA HDEA HDA TREB TRB HDEB HDB VALID RNG ST OVER"
if {![regexp -line {^\.SUBCKT seq (.*)$} $text -> written] || $written ne $order} {
  file delete $build/seq_gates.spice
  error "seq_gates.spice has the ports '$written', not '$order'"
}
