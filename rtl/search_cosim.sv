// ngspice d_cosim wrapper: one input and one output vector, because vlnggen reorders ports

module search_cosim (
    input  logic [10:0] inputs,
    output logic [5:0]  outputs
);

  search core (
      .clk       (inputs[0]),
      .ready     (inputs[1]),
      .grew      (inputs[2]),
      .rise_ok   (inputs[3]),
      .clamp     (inputs[4]),
      .start_code(inputs[10:5]),
      .code      (outputs)
  );

endmodule
