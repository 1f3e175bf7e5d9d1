// ------------------------------------------------------------------------------
// seq_cosim.sv  seq with vector ports for d_cosim
// ------------------------------------------------------------------------------

// vlnggen orders scalar ports by its own rule, so the pins travel as one input
// and one output vector. Element 0 of each d_cosim port list is the MSB.
module seq_cosim (
  input  logic [3:0]  inputs,
  output logic [12:0] outputs
);

  seq core (
    .clk   (inputs[3]),
    .rst_n (inputs[2]),
    .range (inputs[1]),
    .ovl   (inputs[0]),
    .azi   (outputs[12]),
    .az    (outputs[11]),
    .ree   (outputs[10]),
    .re    (outputs[9]),
    .x     (outputs[8]),
    .ls    (outputs[7]),
    .tre   (outputs[6]),
    .tr    (outputs[5]),
    .hd    (outputs[4]),
    .valid (outputs[3]),
    .rng   (outputs[2]),
    .st    (outputs[1]),
    .over  (outputs[0])
  );

endmodule
