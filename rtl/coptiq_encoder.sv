// Thermometer-to-binary encoder of the Coptiq Vernier array.
module coptiq_encoder (
  input  logic        clk,    // enc_clk
  input  logic        rst,    // pd, asynchronous
  input  logic [63:0] therm,  // therm[0] is stage 1, therm[63] marks overrange
  output logic [5:0]  code
);

  // Register stages from therm to code, at least 2. The conversion captured
  // on enc_clk edge n is on code after edge n + LATENCY - 1.
  localparam int LATENCY = 2;

  // CAPTURE
  // Reset is asynchronous because clockgen stops enc_clk while pd is high.
  logic [63:0] captured;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) captured <= '0;
    else     captured <= therm;
  end

  // ONES COUNT
  // The ones are counted rather than the top one found, so a single bubble
  // still gives the number of stages that read 1.
  logic [6:0] ones;

  always_comb begin
    ones = '0;
    for (int stage = 0; stage < 64; stage++)
      ones = ones + 7'(captured[stage]);
  end

  // CLIP TO 63
  logic [5:0] clipped;

  assign clipped = ones[6] ? 6'd63 : ones[5:0];

  // OUTPUT REGISTERS
  logic [5:0] pipeline [1:LATENCY-1];

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      for (int index = 1; index < LATENCY; index++) pipeline[index] <= '0;
    end else begin
      pipeline[1] <= clipped;
      for (int index = 2; index < LATENCY; index++) pipeline[index] <= pipeline[index-1];
    end
  end

  assign code = pipeline[LATENCY-1];

endmodule
