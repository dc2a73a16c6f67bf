// Encoder wrapper for d_cosim in ngspice.
module coptiq_encoder_cosim (
  input  logic [1:0]  control,     // {rst, clk}
  input  logic [31:0] therm_high,  // therm[63:32]
  input  logic [31:0] therm_low,   // therm[31:0]
  output logic [5:0]  dout         // code
);

  // The ngspice shim sets input bits with a 32-bit shift, so no input vector
  // may be wider than 32 bits. Verilator lists ports by width class, so the
  // Makefile checks the order it generated against the bridge order.
  coptiq_encoder encoder (
    .clk   (control[0]),
    .rst   (control[1]),
    .therm ({therm_high, therm_low}),
    .code  (dout)
  );

endmodule
