// Encoder of the flash ADC: thermometer code in, registered 6-bit binary out.
`timescale 1ns / 1ps

module enc6 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [62:0] th,
    output logic [5:0]  dout
);

  logic [64:0] padded;  // th with a 1 below and a 0 above
  logic [62:0] level;   // bubble-corrected thermometer
  logic [62:0] top;     // one-hot: highest level still set
  logic [5:0]  code;

  assign padded = {1'b0, th, 1'b1};

  // BUBBLE CORRECTION
  // Each level takes the majority of itself and its two neighbours, which removes single bubbles.
  assign level = (padded[62:0] & padded[63:1]) | (padded[63:1] & padded[64:2]) |
                 (padded[62:0] & padded[64:2]);

  // THERMOMETER TO BINARY
  assign top = level & ~{1'b0, level[62:1]};

  always_comb begin
    code = '0;
    for (int i = 0; i < 63; i++)
      if (top[i]) code = code | 6'(i + 1);
  end

  // OUTPUT REGISTER
  // th is captured on the rising edge after the one that made it. The comparators' latches hold
  // it through the reset phase and change only after the next evaluation has resolved, so the
  // setup window is one period less the slowest clock-to-q and the hold margin is the fastest.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) dout <= '0;
    else        dout <= code;
  end

endmodule

// SHELL FOR NGSPICE CO-SIMULATION
// The ngspice Icarus shim keeps each port in one 32-bit word and drops the bits above it, so
// the shell splits th in two. Compiled alone, this file elaborates with the shell as its root.
module enc6_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [62:32] th_high,
    input  logic [31:0] th_low,
    output logic [5:0]  dout
);

  enc6 encoder (
      .clk  (clk),
      .rst_n(rst_n),
      .th   ({th_high, th_low}),
      .dout (dout)
  );

endmodule
