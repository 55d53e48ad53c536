// Sequencer wrapper for d_cosim

module vref_seq_cosim (
  input  logic [1:0] din,
  output logic [4:0] dout
);

  // Pack ports into vectors
  // vlnggen reorders scalar ports, so the wrapper exposes one vector each
  // way. The first node of a d_cosim node list is the most significant bit.
  vref_seq sequencer (
    .clk_g    (din[0]),
    .rst_n    (din[1]),
    .ph1      (dout[4]),
    .ph2      (dout[3]),
    .ph3      (dout[2]),
    .boost    (dout[1]),
    .ready_raw(dout[0])
  );

endmodule
