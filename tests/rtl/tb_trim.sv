`timescale 1ns / 1ps
// kr_trim alone, with the TDC error made from a known loop gain, start phase
// and frequency error. The expected slopes, inverses and gains were worked
// out apart from the RTL, with the same rounding of each sample.
module tb_trim;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              run = 1'b0;
  logic              clear = 1'b0;
  logic signed [5:0] error;
  logic signed [4:0] offset;
  logic              ramp, done, fail, trimmed;
  logic [7:0]        gain;
  logic [9:0]        inverse;

  int errors = 0;
  int checks = 0;

  always #8 clk = ~clk;

  kr_trim trim (.clk, .rst_n, .run, .clear, .error, .offset, .ramp, .done, .fail, .trimmed, .gain, .inverse);

  // phase at the sample of count j: p0 + K shape(j) + f j, rounded and held
  // in the TDC's range, with the sign of the triangle's first leg
  real  loop_gain, start_phase, drift;
  bit   first_down;
  int   spoilt_at;
  logic signed [5:0] lean;

  function automatic int shape(input int j);
    int n;
    n = j < 1 ? 0 : j - 1;
    if (n <= 15) return 2 * n;
    if (n <= 45) return 2 * (30 - n);
    return 2 * (n - 60);
  endfunction

  function automatic logic signed [5:0] sample(input int j);
    real x;
    int code;
    x = start_phase + (first_down ? -1.0 : 1.0) * loop_gain * shape(j) + drift * (j > 61 ? 61 : j);
    code = $rtoi($floor(x + 0.5));
    if (code > 16) code = 16;
    if (code < -16) code = -16;
    if (j == spoilt_at) code = 16;
    return 6'(code);
  endfunction

  assign error = run ? sample(int'(trim.count)) : lean;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      errors++;
      $display("ERROR %0t: %s", $time, what);
    end
  endtask

  // one reading; inverse_expected 0 wants a failure
  task automatic reading(input string name, input real design_gain, input real phase, input real rate,
                         input bit down_first, input int spoil, input int slope_expected,
                         input int inverse_expected, input int gain_expected);
    int cycles, ramp_cycles;
    bit pattern_ok;
    loop_gain   = 0.256 * design_gain;
    start_phase = phase;
    drift       = rate;
    first_down  = down_first;
    spoilt_at   = spoil;
    lean        = down_first ? -6'sd1 : 6'sd1;
    // the errors lean the first leg's way for 40 cycles before the start
    clear = 1'b1;
    @(posedge clk);
    #1 clear = 1'b0;
    repeat (40) @(posedge clk);
    #1 run = 1'b1;
    #1;
    cycles = 0;
    ramp_cycles = 0;
    pattern_ok = 1'b1;
    while (!done && cycles < 200) begin
      if (ramp) ramp_cycles++;
      if (ramp && offset != ((((trim.count < 15) || (trim.count >= 45)) != down_first) ? 5'sd2 : -5'sd2))
        pattern_ok = 1'b0;
      if (!ramp && offset != 0) pattern_ok = 1'b0;
      @(posedge clk);
      #1;
      cycles++;
    end
    check(done && cycles == 73, $sformatf("%s: done after %0d cycles", name, cycles));
    check(ramp_cycles == 60 && pattern_ok, $sformatf("%s: ramp of %0d cycles, pattern %0d", name, ramp_cycles, pattern_ok));
    check(trim.slope == 18'(slope_expected), $sformatf("%s: slope %0d, expected %0d", name, trim.slope, slope_expected));
    check(fail == (inverse_expected == 0), $sformatf("%s: fail %0d", name, fail));
    @(posedge clk);
    #1 run = 1'b0;
    if (inverse_expected != 0) begin
      check(trimmed && inverse == 10'(inverse_expected) && gain == 8'(gain_expected),
            $sformatf("%s: trimmed %0d inverse %0d gain %0d, expected %0d and %0d", name, trimmed, inverse,
                      gain, inverse_expected, gain_expected));
    end else begin
      check(!trimmed && inverse == 10'd256 && gain == 8'd64,
            $sformatf("%s: a failed reading left trimmed %0d inverse %0d gain %0d", name, trimmed, inverse, gain));
    end
    $display("%s: slope %0d, inverse %0d, gain %0d, fail %0d", name, trim.slope, inverse, gain, fail);
  endtask

  initial begin
    lean = 6'sd0;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;

    // known answers, both first directions
    reading("nominal", 1.0, 0.3, 0.0, 1'b0, -1, 2084, 262, 63);
    reading("down first", 1.0, -0.2, 0.0, 1'b1, -1, 2084, 262, 63);
    reading("drift", 0.7, 0.1, 0.08, 1'b0, -1, 1505, 363, 45);
    reading("low", 0.55, 0.45, -0.03, 1'b1, -1, 1147, 476, 34);
    reading("high", 1.7, -0.4, 0.0, 1'b0, -1, 3663, 149, 110);

    // outside the range, clipped, no response and a reversed response
    reading("under", 0.45, 0.0, 0.0, 1'b0, -1, 968, 0, 0);
    reading("over", 1.9, 0.0, 0.0, 1'b0, -1, 4168, 0, 0);
    reading("clipped", 1.0, 0.3, 0.0, 1'b0, 20, 2225, 0, 0);
    reading("no response", 0.0, 0.2, 0.0, 1'b0, -1, 0, 0, 0);
    reading("reversed", -1.0, 0.3, 0.0, 1'b0, -1, -2084, 0, 0);

    // a good reading, then clear
    reading("again", 1.0, 0.3, 0.0, 1'b0, -1, 2084, 262, 63);
    clear = 1'b1;
    @(posedge clk);
    #1 clear = 1'b0;
    check(!trimmed && inverse == 10'd256 && gain == 8'd64, "clear left the trim result");

    $display("RESULT tb_trim %s checks=%0d errors=%0d", errors == 0 ? "PASS" : "FAIL", checks, errors);
    $finish;
  end

  initial begin
    #1ms;
    $display("RESULT tb_trim FAIL timeout");
    $finish;
  end

endmodule
