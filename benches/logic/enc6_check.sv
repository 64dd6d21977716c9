// Self-checking testbench of the encoder on the model's band-pass output.
`timescale 1ns / 100fs

// Icarus cannot hand a string parameter down from the testbench, so the model's table path
// comes in as the macro MODEL_TABLE (-DMODEL_TABLE="...").
`ifndef MODEL_TABLE
`error "MODEL_TABLE is not defined"
`endif

module enc6_check #(
    parameter int unsigned SEED   = 1,
    parameter int          CYCLES = 12000
);

  localparam real PERIOD_NS = 4.0;
  localparam real STEP_NS   = 0.125;
  localparam real LSB_MV    = 6.25;
  localparam real CLOCK_TO_Q_NS = 0.4;  // comparator output after its clock edge
  localparam int  RESET_CYCLES  = 6;
  localparam int  SWEEPS        = 24;
  localparam real LOW_HZ        = 20.0e6;
  localparam real HIGH_HZ       = 250.0e6;
  localparam real PEAK_V        = 0.2;  // tone amplitude of the last sweep
  localparam real PI            = 3.141592653589793;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        step = 1'b0;
  logic        pd = 1'b1;
  logic [3:0]  code = 4'd8;
  logic [62:0] th = '0;
  logic [5:0]  dout;
  real         vsense = 0.0;
  real         hp, bp, lp;

  always #(PERIOD_NS / 2) clk = ~clk;
  always #(STEP_NS / 2) step = ~step;

  metquad #(
      .TABLE (`MODEL_TABLE),
      .STEP_S(STEP_NS * 1e-9),
      .SEED  (SEED)
  ) filter (
      .step  (step),
      .pd    (pd),
      .code  (code),
      .vsense(vsense),
      .hp    (hp),
      .bp    (bp),
      .lp    (lp)
  );

  enc6 dut (
      .clk  (clk),
      .rst_n(rst_n),
      .th   (th),
      .dout (dout)
  );

  // RANDOM NUMBERS
  // xorshift32, so the run does not depend on the simulator's own generator
  logic [31:0] state = SEED;

  function automatic logic [31:0] shuffle(logic [31:0] value);
    value ^= value << 13;
    value ^= value >> 17;
    value ^= value << 5;
    return value;
  endfunction

  // SENSE INPUT
  // Each sweep is a linear chirp across the pass band at one amplitude, and the amplitude grows
  // from sweep to sweep, so small sweeps fill the middle codes and the last ones clip both ends.
  real time_s = 0.0;
  real phase = 0.0;
  real sweep_s = CYCLES * PERIOD_NS * 1e-9 / SWEEPS;

  always @(negedge step) begin : sense
    int  sweep;
    real fraction, frequency, amplitude;
    time_s += STEP_NS * 1e-9;
    sweep = int'($floor(time_s / sweep_s));
    fraction = time_s / sweep_s - sweep;
    frequency = LOW_HZ + (HIGH_HZ - LOW_HZ) * fraction;
    amplitude = PEAK_V * (sweep + 1) / SWEEPS;
    phase += 2.0 * PI * frequency * STEP_NS * 1e-9;
    if (phase > 2.0 * PI) phase -= 2.0 * PI;
    vsense = amplitude * $sin(phase);
  end

  // QUANTISER AND BUBBLES
  // The BP current drives 1 kOhm, so 1 uA is 1 mV at the ADC input.
  function automatic int clean_code(real current);
    real millivolts;
    int  count;
    millivolts = current * 1e6;
    count = 0;
    for (int k = 0; k < 63; k++)
      if (millivolts > (k - 31) * LSB_MV) count++;
    return count;
  endfunction

  function automatic logic [62:0] thermometer(int count);
    logic [62:0] levels;
    levels = '0;
    for (int k = 0; k < count; k++) levels[k] = 1'b1;
    return levels;
  endfunction

  // A bubble is one level flipped so that it stands alone, a 0 between 1s or a 1 between 0s. It
  // is kept two levels clear of the top of the thermometer, because a flip right at the top moves
  // the top instead, and one level further leaves a 1-0-1-0 pattern that has no single answer.
  // Half of the bubbles fall within five levels of the top.
  int driven = 0;  // clean code behind th
  int bubbles_zero = 0;
  int bubbles_one = 0;
  int reached[64];

  function automatic int bubble_position(int count, logic [31:0] draw, logic [31:0] where);
    int first, last, below, above;
    first = 0;
    last = 62;
    if (draw[0]) begin
      first = count - 5 < 0 ? 0 : count - 5;
      last = count + 4 > 62 ? 62 : count + 4;
    end
    below = count - 2 - first > 0 ? count - 2 - first : 0;  // levels first to count - 3
    above = last - count - 1 > 0 ? last - count - 1 : 0;  // levels count + 2 to last
    where = where % (below + above);
    return where < below ? first + where : count + 2 + where - below;
  endfunction

  always @(posedge clk) begin : quantise
    int          count, position;
    logic [62:0] levels;
    logic [31:0] draw, where;
    count = clean_code(bp);
    levels = thermometer(count);
    if (rst_n) reached[count]++;
    state = shuffle(state);
    draw = state;
    state = shuffle(state);
    where = state;
    if (rst_n && draw[31:26] < 3) begin
      position = bubble_position(count, draw, where);
      levels[position] = ~levels[position];
      if (levels[position]) bubbles_one++;
      else bubbles_zero++;
    end
    th <= #(CLOCK_TO_Q_NS) levels;
    driven <= #(CLOCK_TO_Q_NS) count;
  end

  // REFERENCE MODEL
  // A lone level takes the value of its two equal neighbours, with a 1 below level 0 and a 0
  // above level 62, and the code is the number of ones left.
  function automatic int reference_code(logic [62:0] levels);
    logic [64:0] padded;
    logic        value;
    int          count;
    padded = {1'b0, levels, 1'b1};
    count = 0;
    for (int k = 1; k <= 63; k++) begin
      value = padded[k];
      if (padded[k-1] === padded[k+1] && padded[k] !== padded[k-1]) value = padded[k-1];
      if (value === 1'b1) count++;
    end
    return count;
  endfunction

  int expected = 0;
  logic [62:0] sampled = '0;  // th at the edge that made expected
  int checked = 0;
  int failures = 0;

  always @(posedge clk) begin
    if (!rst_n) expected <= 0;
    else begin
      // The clean code must survive the bubble, or the stimulus itself is wrong.
      if (reference_code(th) != driven)
        $fatal(1, "enc6_check: stimulus at %0.1f ns is not a single bubble: %b", $realtime, th);
      expected <= reference_code(th);
    end
    sampled <= th;
  end

  // CHECK
  // dout is registered, so it shows the code of the th that stood at the previous rising edge.
  // It is read mid-period from the first edge after reset.
  int released_edges = 0;

  always @(posedge clk) released_edges <= rst_n ? released_edges + 1 : 0;

  always @(negedge clk) begin
    if (rst_n && released_edges >= 1) begin
      checked++;
      if (dout !== 6'(expected)) begin
        failures++;
        if (failures <= 10)
          $display("mismatch at %0.1f ns: th %b, dout %0d, expected %0d", $realtime, sampled, dout, expected);
      end
    end
  end

  // RUN
  initial begin
    repeat (RESET_CYCLES) @(negedge clk);
    rst_n = 1'b1;
    pd = 1'b0;
    repeat (CYCLES) @(negedge clk);

    for (int c = 0; c < 64; c++)
      if (reached[c] == 0) $fatal(1, "enc6_check: code %0d never reached; widen the sense sweep", c);
    if (bubbles_zero < 100 || bubbles_one < 100)
      $fatal(1, "enc6_check: too few bubbles (%0d lone 0, %0d lone 1)", bubbles_zero, bubbles_one);

    $display("cycles_checked = %0d", checked);
    $display("bubbles_lone_zero = %0d", bubbles_zero);
    $display("bubbles_lone_one = %0d", bubbles_one);
    $display("codes_reached = 64");
    $display("failures = %0d", failures);
    $display("enc6_check finished");
    $finish;
  end

endmodule
