// Encoder rule: the code is the ones count of q, so a thermometer code gives
// its own level and each bubble moves the code by one step at most.
// Cal sequence: PRBS23, x^23 + x^18 + 1, seed 23'h2A5C3B, cal = state[22].
// LMS: the second path is 3% high and has the delay-16 pole, the taps start
// from the delay-0 table, and the taps averaged over the last LMS_WINDOW
// clocks must lie within LMS_BOUND of the taps that cancel that path,
// relative to tap 0. That run shifts the thresholds by a quarter step, four
// times the stage's cal weight, so that it fits a short bench; the clocks for
// a given bound grow with the square of that ratio.

module logic_tb;

  localparam real PI = 3.14159265358979;
  localparam real IG = 9.0;
  localparam real PATH_ERROR = 0.03;
  localparam real CAL_SHIFT = 0.125;          // 1/16 of the 2-unit step
  localparam real LMS_CAL_SHIFT = 0.5;        // 1/4 of the step, in the LMS run
  localparam real TONE = 11.9156;             // -2 dBFS of the 15-unit full scale
  localparam real TONE_CYCLES = 127.0 / 2048.0;
  localparam int  DLY = 16;
  localparam int  WARMUP = 64;
  localparam int  REFERENCE_CLOCKS = 4096;
  localparam int  LMS_START_DLY = 0;
  localparam int  LMS_ACQUIRE_CLOCKS = 1 << 14;
  localparam int  LMS_STEP = 1;
  localparam int  LMS_CLOCKS = 1 << 18;
  localparam int  LMS_WINDOW = 1 << 17;
  localparam real LMS_BOUND = 0.05;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic [14:0]        q = '0;
  logic [3:0]         v2 = 4'd0;
  logic [4:0]         dly = 5'(DLY);
  logic               lms_enable = 1'b0;
  logic [1:0]         lms_step = 2'(LMS_STEP);
  logic               cal;
  logic [3:0]         v1;
  logic signed [15:0] y;

  residue_logic dut (.*);

  always #5 clk = ~clk;

  int encoder_failures = 0;
  int table_failures = 0;
  int sequence_failures = 0;
  int output_failures = 0;
  int update_failures = 0;
  int convergence_failures = 0;

  // starting taps of the cancellation for a delay code, in real arithmetic
  function automatic real start_tap(input int code, input int k);
    real b, p, scale;
    b = 1.0 + 0.0194 * (code - 16);
    p = $exp(-2.0 * PI * 10.0e6 * b * 10.0e-9);
    scale = 1.0 / (IG * (1.0 - p));
    case (k)
      0: return scale;
      1: return -(1.0 + p) * scale;
      2: return p * scale;
      default: return 0.0;
    endcase
  endfunction

  function automatic int ones(input logic [14:0] bits);
    int count = 0;
    for (int i = 0; i < 15; i++) count += bits[i];
    return count;
  endfunction

  // ideal 4-bit flash: thresholds at -14, -12 .. 14 level units, the code is
  // the number of thresholds under x
  function automatic int flash(input real x, input real shift);
    int code;
    code = int'($ceil((x - shift + 14.0) / 2.0));
    if (code < 0) code = 0;
    if (code > 15) code = 15;
    return code;
  endfunction

  // encoder on every thermometer code and every code with one or two bubbles
  int patterns = 0;

  task automatic apply_pattern(input logic [14:0] pattern);
    q <= pattern;
    @(posedge clk);
    @(negedge clk);
    patterns++;
    if (v1 !== 4'(ones(pattern))) begin
      if (encoder_failures < 5)
        $display("encoder: q %015b gave %0d", pattern, v1);
      encoder_failures++;
    end
  endtask

  task automatic check_encoder();
    logic [14:0] thermometer;
    for (int level = 0; level <= 15; level++) begin
      thermometer = '0;
      for (int i = 0; i < level; i++) thermometer[i] = 1'b1;
      apply_pattern(thermometer);
      for (int i = 0; i < 15; i++) begin
        apply_pattern(thermometer ^ (15'd1 << i));
        for (int j = i + 1; j < 15; j++)
          apply_pattern(thermometer ^ (15'd1 << i) ^ (15'd1 << j));
      end
    end
    $display("encoder: %0d patterns", patterns);
  endtask

  // starting taps loaded by reset for every delay code
  task automatic check_table();
    real word;
    for (int code = 0; code < 32; code++) begin
      dly <= 5'(code);
      rst_n <= 1'b0;
      repeat (2) @(posedge clk);
      @(negedge clk);
      for (int k = 0; k < 4; k++) begin
        word = real'(dut.filter.tap[k]) / 65536.0;
        if (word - start_tap(code, k) > 0.5 / 65536.0 || start_tap(code, k) - word > 0.5 / 65536.0) begin
          if (table_failures < 5)
            $display("table: code %0d tap %0d is %f, expected %f", code, k, word, start_tap(code, k));
          table_failures++;
        end
      end
    end
  endtask

  // MASH state, in level units (the full scale is +-15)
  real x1 = 0.0, e1_filtered = 0.0, s1 = 0.0, s2 = 0.0;
  real cal_shift = CAL_SHIFT;
  real pole, gain;
  int  edge_count = 0;
  logic [22:0] prbs;
  logic [14:0] bits_made = '0;
  logic [3:0]  v2_made = 4'd0;

  // histories by edge number
  int  v1_level [64];
  int  step_seen [64];
  int  v2_level [64];
  bit  cal_used [64];
  real y_reference [64];
  real tap_seen [64][4];

  bit  mash_running = 0;
  bit  check_output = 0;
  bit  check_update = 0;
  real mu;
  real tap_total [4];
  longint tap_count = 0;

  always @(posedge clk) if (mash_running) begin : mash
    int  e;
    real u, shift, y_now, step, expected, change, tolerance;
    logic [14:0] bits;
    int  code, level2;

    e = edge_count;
    step_seen[e & 63] = lms_step;

    // generator against its polynomial
    if (cal !== prbs[22]) begin
      if (sequence_failures < 5) $display("sequence: edge %0d cal %b, expected %b", e, cal, prbs[22]);
      sequence_failures++;
    end
    prbs = {prbs[21:0], prbs[22] ^ prbs[17]};

    // first stage, thresholds raised by the cal bit of the ending cycle
    u = TONE * $sin(2.0 * PI * TONE_CYCLES * e);
    shift = cal ? cal_shift : -cal_shift;
    code = flash(x1, shift);
    bits = 15'((32'd1 << code) - 1);
    v1_level[e & 63] = 2 * code - 15;
    cal_used[e & 63] = cal;
    e1_filtered = pole * e1_filtered + (1.0 - pole) * (v1_level[e & 63] - x1);
    x1 = x1 + u - v1_level[e & 63];

    // second stage, NTF (1 - z^-1)^2 and STF z^-2, fed by the residue
    level2 = 2 * flash(s2, 0.0) - 15;
    v2_level[e & 63] = level2;
    s2 = s2 + s1 - 2.0 * level2;
    s1 = s1 + gain * e1_filtered - level2;

    // the main register shows a decision one clock after it is made
    q  <= bits_made;
    v2 <= v2_made;
    bits_made = bits;
    v2_made = 4'((level2 + 15) / 2);

    // Y of decision e-3 with the taps the filter holds now
    for (int k = 0; k < 4; k++)
      tap_seen[e & 63][k] = real'(dut.filter.tap_sum[k]) / 1073741824.0;
    y_now = v1_level[(e - 5) & 63];
    for (int k = 0; k < 4; k++)
      y_now -= real'(dut.filter.tap[k]) / 65536.0 * v2_level[(e - 3 - k) & 63];
    y_reference[(e - 3) & 63] = y_now;

    // output against the reference, within half an output step
    if (check_output) begin
      expected = y_reference[(e - 6) & 63];
      if (real'(y) / 1024.0 - expected > 0.5 / 1024.0 || expected - real'(y) / 1024.0 > 0.5 / 1024.0) begin
        if (output_failures < 5) $display("output: edge %0d y %f, expected %f", e, real'(y) / 1024.0, expected);
        output_failures++;
      end
    end

    // each tap's last change against -mu sign(cal) (Y[j] - Y[j-1]), with the
    // cal that entered tap k's product; Y is cut to 2^-6 before the step
    if (check_update) begin
      step = y_reference[(e - 7) & 63] - y_reference[(e - 8) & 63];
      mu = 1.0 / real'(1 << (12 + 4 * step_seen[(e - 1) & 63]));
      tolerance = mu / 64.0 + 1.0e-9;
      for (int k = 0; k < 4; k++) begin
        expected = cal_used[(e - 9 - k) & 63] ? -mu * step : mu * step;
        change = tap_seen[e & 63][k] - tap_seen[(e - 1) & 63][k];
        if (change - expected > tolerance || expected - change > tolerance) begin
          if (update_failures < 5)
            $display("update: edge %0d tap %0d moved %g, expected %g", e, k, change, expected);
          update_failures++;
        end
      end
    end

    edge_count = e + 1;
  end

  initial begin
    real target [4];
    real error, worst;

    pole = $exp(-2.0 * PI * 10.0e6 * (1.0 + 0.0194 * (DLY - 16)) * 10.0e-9);
    gain = IG * (1.0 + PATH_ERROR);
    for (int k = 0; k < 4; k++) target[k] = start_tap(DLY, k) / (1.0 + PATH_ERROR);

    repeat (3) @(posedge clk);
    check_table();

    dly <= 5'(DLY);
    rst_n <= 1'b0;
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;
    @(negedge clk);
    check_encoder();

    // restart, so the generator and the MASH start from the same edge
    rst_n <= 1'b0;
    @(posedge clk);
    #1 rst_n <= 1'b1;
    prbs = 23'h2A5C3B;
    edge_count = 0;
    mash_running = 1;

    repeat (WARMUP) @(posedge clk);
    check_output = 1;
    repeat (REFERENCE_CLOCKS) @(posedge clk);

    // LMS from the taps of another delay code, with the tone present
    check_output = 0;
    cal_shift = LMS_CAL_SHIFT;
    dly <= 5'(LMS_START_DLY);
    rst_n <= 1'b0;
    @(posedge clk);
    #1 rst_n <= 1'b1;
    prbs = 23'h2A5C3B;
    repeat (WARMUP) @(posedge clk);
    check_output = 1;
    lms_step <= 2'd0;
    lms_enable <= 1'b1;
    repeat (8) @(posedge clk);
    check_update = 1;
    repeat (LMS_ACQUIRE_CLOCKS) @(posedge clk);
    lms_step <= 2'(LMS_STEP);
    for (int n = 0; n < LMS_CLOCKS; n++) begin
      @(posedge clk);
      if (n >= LMS_CLOCKS - LMS_WINDOW) begin
        for (int k = 0; k < 4; k++) tap_total[k] += real'(dut.filter.tap_sum[k]) / 1073741824.0;
        tap_count++;
      end
    end

    worst = 0.0;
    for (int k = 0; k < 4; k++) begin
      error = (tap_total[k] / tap_count - target[k]) / target[0];
      $display("lms: tap %0d mean %.6f target %.6f start %.6f error %.3f%%",
               k, tap_total[k] / tap_count, target[k], start_tap(LMS_START_DLY, k), 100.0 * error);
      if (error < 0.0) error = -error;
      if (error > worst) worst = error;
    end
    $display("lms: path error %.3f%% after %0d clocks at step 2^-12 and %0d at 2^-%0d, bound %.1f%%",
             100.0 * worst, LMS_ACQUIRE_CLOCKS, LMS_CLOCKS, 12 + 4 * LMS_STEP, 100.0 * LMS_BOUND);
    if (worst > LMS_BOUND) convergence_failures++;

    $display("check encoder failures %0d", encoder_failures);
    $display("check table failures %0d", table_failures);
    $display("check sequence failures %0d", sequence_failures);
    $display("check output failures %0d", output_failures);
    $display("check update failures %0d", update_failures);
    $display("check convergence failures %0d", convergence_failures);
    $display("logic_tb done");
    $finish;
  end

endmodule
