// Reset test of the encoder: th is unknown whenever reset is asserted, and dout must stay known.
`timescale 1ns / 1ps

module enc6_reset;

  localparam real PERIOD_NS = 4.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [62:0] th = 'x;
  logic [5:0]  dout;

  always #(PERIOD_NS / 2) clk = ~clk;

  enc6 dut (
      .clk  (clk),
      .rst_n(rst_n),
      .th   (th),
      .dout (dout)
  );

  // VALID INPUT
  // A thermometer of a random code, sometimes with a lone 0 inside it
  logic [31:0] state = 32'd7;

  function automatic logic [31:0] shuffle(logic [31:0] value);
    value ^= value << 13;
    value ^= value >> 17;
    value ^= value << 5;
    return value;
  endfunction

  function automatic logic [62:0] thermometer(logic [31:0] draw);
    logic [62:0] levels;
    int          count;
    count = draw % 64;
    levels = '0;
    for (int k = 0; k < count; k++) levels[k] = 1'b1;
    if (draw[31] && count >= 3) levels[draw[30:25] % (count - 2)] = 1'b0;
    return levels;
  endfunction

  always @(posedge clk) begin
    #0.4;
    if (rst_n) begin
      state = shuffle(state);
      th = thermometer(state);
    end
  end

  // MONITOR
  // A cycle runs from one rising edge to the next. It is marked as soon as any bit of dout is
  // unknown within it, from the first edge on, when the reset asserted at time zero has acted.
  int cycle = 0;
  int armed = 0;
  int unknown_cycles = 0;
  int reset_cycles = 0;
  int marked = -1;

  always @(posedge clk) begin
    cycle++;
    if (!rst_n) reset_cycles++;
  end

  initial begin
    @(posedge clk);
    #0.001 armed = 1;
  end

  always @(dout or armed or cycle) begin
    if (armed && $isunknown(dout) && marked != cycle) begin
      marked = cycle;
      unknown_cycles++;
      if (unknown_cycles <= 10) $display("unknown dout %b at %0.3f ns", dout, $realtime);
    end
  end

  // RESET SEQUENCE
  // Each assertion takes th to unknown at the same moment, and each release gives it a valid
  // code again, at times that do not meet a clock edge.
  task automatic assert_reset(real offset_ns, logic [62:0] unknown);
    #(offset_ns);
    rst_n = 1'b0;
    th = unknown;
  endtask

  task automatic release_reset(real offset_ns);
    #(offset_ns);
    state = shuffle(state);
    th = thermometer(state);
    rst_n = 1'b1;
  endtask

  initial begin : resets
    logic [62:0] partial;
    partial = {21{3'b1x0}};

    // power-up
    repeat (8) @(posedge clk);
    release_reset(2.3);
    repeat (40) @(posedge clk);

    // several cycles, asserted and released mid-cycle
    assert_reset(1.3, 'x);
    repeat (3) @(posedge clk);
    release_reset(2.7);
    repeat (20) @(posedge clk);

    // a pulse shorter than a period, between two edges
    assert_reset(0.5, 'x);
    #1.0 release_reset(0.0);
    repeat (20) @(posedge clk);

    // a pulse across one edge
    assert_reset(3.0, 'x);
    @(posedge clk);
    release_reset(1.0);
    repeat (20) @(posedge clk);

    // floating and partly known inputs over a long reset
    assert_reset(0.2, 'z);
    repeat (5) @(posedge clk);
    th = partial;
    repeat (5) @(posedge clk);
    th = 'x;
    repeat (5) @(posedge clk);
    release_reset(3.9);
    repeat (20) @(posedge clk);

    // back to back, released a little before an edge
    for (int pulse = 0; pulse < 8; pulse++) begin
      assert_reset(0.1 * (pulse + 1), 'x);
      repeat (pulse % 3 + 1) @(posedge clk);
      release_reset(3.5);
      repeat (2) @(posedge clk);
    end
    repeat (20) @(posedge clk);

    $display("cycles = %0d", cycle);
    $display("reset_cycles = %0d", reset_cycles);
    $display("reset_unknown = %0d", unknown_cycles);
    $display("enc6_reset finished");
    $finish;
  end

endmodule
