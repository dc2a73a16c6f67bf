// Reset testbench of the thermometer encoder for Icarus Verilog.
`timescale 1ns / 1ps

module encoder_reset_tb;

  localparam real PERIOD = 8.0;

  logic        clk = 1'b0;
  logic        rst;
  logic [63:0] therm;
  logic [5:0]  code;
  int          unknown_outputs = 0;
  int          reset_nonzero_outputs = 0;

  coptiq_encoder encoder (.clk(clk), .rst(rst), .therm(therm), .code(code));

  // CHECKS
  task automatic check(input string where, input bit in_reset);
    for (int bit_index = 0; bit_index < 6; bit_index++) begin
      if (code[bit_index] === 1'bx || code[bit_index] === 1'bz) begin
        unknown_outputs++;
        $display("unknown code[%0d] %s at %0t", bit_index, where, $time);
      end else if (in_reset && code[bit_index] !== 1'b0) begin
        reset_nonzero_outputs++;
        $display("code[%0d] is 1 in reset %s at %0t", bit_index, where, $time);
      end
    end
  endtask

  initial begin
    // Power-up with the thermometer undefined and the clock stopped, as clockgen
    // holds enc_clk while pd is high, so only the asynchronous reset can clear code.
    therm = 'x;
    rst = 1'b1;
    #(PERIOD);
    check("with the clock stopped", 1'b1);

    // RESET HELD WITH THE CLOCK RUNNING
    repeat (4) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      check("with the clock running", 1'b1);
    end

    // RELEASE BETWEEN EDGES
    therm = {{24{1'b0}}, {40{1'b1}}};
    #(PERIOD / 4) rst = 1'b0;
    #(PERIOD / 8);
    check("after release", 1'b0);

    // CLOCKED OUT OF RESET
    repeat (6) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 8);
      check("after an edge", 1'b0);
      #(PERIOD * 3 / 8) clk = 1'b0;
      therm = {therm[62:0], 1'b1};
    end

    // RESET AGAIN WITHOUT A CLOCK
    #(PERIOD / 4) rst = 1'b1;
    #(PERIOD / 8);
    check("on a second reset", 1'b1);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_nonzero_outputs = %0d", reset_nonzero_outputs);
    $finish(0);
  end

endmodule
