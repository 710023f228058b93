`timescale 1ns / 1ps

module trim_sar (
  input  logic       clk,
  input  logic       en,
  input  logic       dout,
  output logic       cal,
  output logic       half,
  output logic [5:0] trim,
  output logic       ready
);

  logic [1:0] sync;
  logic [5:0] test_bit;
  logic [5:0] decided;

  // the comparator decides at the rising edge, so every state change is on the falling edge
  always_ff @(negedge clk or negedge en) begin
    if (!en)
      sync <= 2'b00;
    else
      sync <= {sync[0], 1'b1};
  end

  // a set dout means the trial code is too high
  assign decided = dout ? (trim & ~test_bit) : trim;

  always_ff @(negedge clk or negedge en) begin
    if (!en) begin
      cal      <= 1'b1;
      half     <= 1'b0;
      trim     <= 6'd32;
      ready    <= 1'b0;
      test_bit <= 6'd0;
    end else if (sync[1] && !ready) begin
      if (test_bit == 6'd0) begin
        half     <= 1'b1;
        trim     <= 6'b100000;
        test_bit <= 6'b100000;
      end else if (test_bit[0]) begin
        cal      <= 1'b0;
        half     <= 1'b0;
        trim     <= decided;
        ready    <= 1'b1;
        test_bit <= 6'd0;
      end else begin
        trim     <= decided | (test_bit >> 1);
        test_bit <= test_bit >> 1;
      end
    end
  end

endmodule
