// ngspice d_cosim wrapper: one input and one output vector, because vlnggen reorders ports

module search_cosim (
    input  logic [10:0] inputs,
    output logic [5:0]  outputs
);

  // d_cosim puts the first node of each vector on its highest bit, so the pins are numbered in reverse.
  logic [10:0] pins;
  logic [5:0]  code;

  assign pins    = {<<{inputs}};
  assign outputs = {<<{code}};

  search core (
      .clk       (pins[0]),
      .ready     (pins[1]),
      .grew      (pins[2]),
      .rise_ok   (pins[3]),
      .clamp     (pins[4]),
      .start_code(pins[10:5]),
      .code      (code)
  );

endmodule
