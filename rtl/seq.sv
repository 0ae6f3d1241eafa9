`timescale 1ns / 1ps

// Wake-up sequencer of scopesine, clocked by SQ, the squared OUT0 phase.
// BIAS_EN follows EN without a clock, because SQ only runs once the oscillator does.
// EN low or BIAS_OK low clears every flop at once and holds READY low. After the
// release a two-stage synchroniser on SQ frees a 5-bit counter, and READY rises on
// the 32nd SQ rising edge that it counts and stays high until EN falls.
module seq (
    input  logic EN,
    input  logic BIAS_OK,
    input  logic SQ,
    output logic BIAS_EN,
    output logic READY
);

  logic       reset_n;
  logic [1:0] sync;
  logic [4:0] count;

  assign reset_n = EN & BIAS_OK;
  assign BIAS_EN = EN;

  // reset synchroniser
  always_ff @(posedge SQ or negedge reset_n) begin
    if (!reset_n) sync <= 2'b00;
    else          sync <= {sync[0], 1'b1};
  end

  // cycle counter
  always_ff @(posedge SQ or negedge reset_n) begin
    if (!reset_n) begin
      count <= 5'd0;
      READY <= 1'b0;
    end else if (sync[1] && !READY) begin
      count <= count + 5'd1;
      if (count == 5'd31) READY <= 1'b1;
    end
  end

endmodule

// Vector wrapper for ngspice d_cosim, compiled only with COSIM defined so that
// synthesis sees seq alone. The ivlng shim maps the first bit of an XSPICE port
// vector to the most significant bit of the Verilog vector, so the instance
// lists [EN BIAS_OK SQ] and [BIAS_EN READY] in that order.
`ifdef COSIM
module seq_cosim (
    input  logic [2:0] in,
    output logic [1:0] out
);

  seq core (
      .EN     (in[2]),
      .BIAS_OK(in[1]),
      .SQ     (in[0]),
      .BIAS_EN(out[1]),
      .READY  (out[0])
  );

endmodule
`endif
