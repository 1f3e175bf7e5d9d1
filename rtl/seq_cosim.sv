// ------------------------------------------------------------------------------
// seq_cosim.sv  seq with vector ports for d_cosim
// ------------------------------------------------------------------------------

// vlnggen orders scalar ports by its own rule, so the pins travel as one input
// and one output vector. Element 0 of each d_cosim port list is the MSB.
module seq_cosim (
  input  logic [4:0]  inputs,
  output logic [17:0] outputs
);

  seq core (
    .clk   (inputs[4]),
    .rst_n (inputs[3]),
    .range (inputs[2]),
    .ovl   (inputs[1]),
    .ovlv  (inputs[0]),
    .azi   (outputs[17]),
    .az    (outputs[16]),
    .ree   (outputs[15]),
    .re    (outputs[14]),
    .x     (outputs[13]),
    .ls    (outputs[12]),
    .tre_a (outputs[11]),
    .tr_a  (outputs[10]),
    .hde_a (outputs[9]),
    .hd_a  (outputs[8]),
    .tre_b (outputs[7]),
    .tr_b  (outputs[6]),
    .hde_b (outputs[5]),
    .hd_b  (outputs[4]),
    .valid (outputs[3]),
    .rng   (outputs[2]),
    .st    (outputs[1]),
    .over  (outputs[0])
  );

endmodule
