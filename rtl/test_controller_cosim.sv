// d_cosim wrapper: one input and one output vector, index 0 being the MSB
module test_controller_cosim (
  input  logic [4:0] inputs,  // clk rst_n data tst_clk tst_din
  output logic [2:0] outputs  // sel_bias sel_bb tst_dout
);

  test_controller core (
    .clk(inputs[4]),
    .rst_n(inputs[3]),
    .data(inputs[2]),
    .tst_clk(inputs[1]),
    .tst_din(inputs[0]),
    .sel_bias(outputs[2]),
    .sel_bb(outputs[1]),
    .tst_dout(outputs[0])
  );

endmodule
