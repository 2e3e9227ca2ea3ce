// Self-checking testbench of the calibration engine around the real-number converter model.
`timescale 1ns/1ps
module calbench;

  localparam real CLK_HALF  = 25.025;   // 19.98 MHz, just under the least stated clk
  localparam real CLK_START = 3.7;
  localparam real H         = 0.2;
  localparam real FULL_GAIN = 1320.8595964461258;  // 1.82^12
  localparam int  MOST_FRAMES = 4000;   // a calibration needs about 2050

  `include "converter_engine.svh"

  // INPUT
  task automatic apply(input real vin);
    vinp = 0.5 + vin / 2;
    vinn = 0.5 - vin / 2;
  endtask

  integer failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s", message);
  endtask

  // CALIBRATION RUN
  // Returns 1 when done rose within the frame limit.
  task automatic calibrate(output logic finished);
    integer limit;
    @(negedge clk);
    start = 1;
    @(negedge clk);
    start = 0;
    @(posedge clk);
    limit = frames + MOST_FRAMES;
    finished = 0;
    while (frames < limit && !finished) begin
      @(posedge clk);
      finished = done;
    end
  endtask

  // IDEAL FORCED WORDS
  // Bits b1 to b13 of an ideal converter with true radices, stage 1 forcing
  // b1 or stage 2 forcing b2 after a D = 0 sample.
  function automatic logic [13:1] ideal_word(input real vin, input real true1, input real true2,
                                             input int stage, input logic forced);
    real x, d;
    logic [13:1] bits;
    x = vin;
    for (int k = 1; k <= 13; k++) begin
      bits[k] = stage == k ? forced : x > 0;
      d = bits[k] ? -1.0 : 1.0;
      if (stage == 2 && k == 1)
        d = 0.0;
      x = ((k + 1) % 2 == 0 ? true1 : true2) * (x + d * H);
    end
    return bits;
  endfunction

  // code(forced 1) - code(forced 0) with radices estimate1, estimate2
  function automatic real pair_error(input logic [13:1] one, input logic [13:1] zero, input int first,
                                     input real estimate1, input real estimate2);
    real sum, weight;
    sum = 0.0;
    for (int k = first; k <= 13; k++) begin
      weight = 1.0;
      for (int j = k + 1; j <= 13; j++)
        weight *= j % 2 == 0 ? estimate1 : estimate2;
      sum += ((one[k] ? 1.0 : -1.0) - (zero[k] ? 1.0 : -1.0)) * weight;
    end
    return sum;
  endfunction

  // RADIX BOUNDS
  // Basis: a pair's error is off by up to 2 codes of unresolved residue and
  // 1/8 code of rounding, which |M^-1| of the pairs' sensitivity M carries to
  // the radices; 2^-15 covers the 16 fractional bits.
  task automatic radix_bounds(input real vin, input real true1, input real true2,
                              output real bound1, output real bound2);
    logic [13:1] one [1:2], zero [1:2];
    real m [1:2][1:2];
    real delta, determinant;
    delta = 1e-6;
    for (int stage = 1; stage <= 2; stage++) begin
      one[stage]  = ideal_word(vin, true1, true2, stage, 1'b1);
      zero[stage] = ideal_word(vin, true1, true2, stage, 1'b0);
      m[stage][1] = (pair_error(one[stage], zero[stage], stage, true1 + delta, true2)
                     - pair_error(one[stage], zero[stage], stage, true1, true2)) / delta;
      m[stage][2] = (pair_error(one[stage], zero[stage], stage, true1, true2 + delta)
                     - pair_error(one[stage], zero[stage], stage, true1, true2)) / delta;
    end
    determinant = m[1][1] * m[2][2] - m[1][2] * m[2][1];
    bound1 = 2.125 * (abs(m[2][2]) + abs(m[1][2])) / abs(determinant) + 2.0 ** -15;
    bound2 = 2.125 * (abs(m[2][1]) + abs(m[1][1])) / abs(determinant) + 2.0 ** -15;
  endtask

  function automatic real abs(input real x);
    return x < 0 ? -x : x;
  endfunction

  // CODE BOUND
  // Basis: radices within their bounds move the code by at most 1.82^12 times
  // the sum of |1/P'(k) - 1/P(k)| (largest at a corner of the bounds), and the
  // unresolved residue adds 1.82^12 / P(13), divided by ra - 1 beyond full scale.
  function automatic real code_bound(input real vin, input real true1, input real true2,
                                     input real bound1, input real bound2);
    real product, sum, largest, unresolved, smallest;
    real estimate [4];
    product = 1.0;
    estimate = '{1.0, 1.0, 1.0, 1.0};
    sum = 0.0;
    for (int k = 2; k <= 13; k++) begin
      product *= k % 2 == 0 ? true1 : true2;
      largest = 0.0;
      for (int corner = 0; corner < 4; corner++) begin
        if (k % 2 == 0)
          estimate[corner] *= true1 + (corner[0] ? bound1 : -bound1);
        else
          estimate[corner] *= true2 + (corner[1] ? bound2 : -bound2);
        if (abs(1.0 / estimate[corner] - 1.0 / product) > largest)
          largest = abs(1.0 / estimate[corner] - 1.0 / product);
      end
      sum += largest;
    end
    smallest = true1 < true2 ? true1 : true2;
    unresolved = (vin <= 2 * H && vin >= -2 * H) ? 1.0 : 1.0 / (smallest - 1.0);
    return FULL_GAIN * (sum + unresolved / product) + 0.05;
  endfunction

  // CONVERSIONS AFTER CALIBRATION
  // The third code after a change of input comes from a frame sampled after it.
  task automatic convert(input string name, input real vin, input real true1, input real true2,
                         input real bound1, input real bound2, inout real worst, inout real margin);
    real got, ideal, bound;
    apply(vin);
    repeat (3) @(posedge code_valid);
    #1;
    got = code / 65536.0;
    ideal = vin * FULL_GAIN / H;
    bound = code_bound(vin, true1, true2, bound1, bound2);
    worst = abs(got - ideal) > worst ? abs(got - ideal) : worst;
    margin = bound - abs(got - ideal) < margin ? bound - abs(got - ideal) : margin;
    if (abs(got - ideal) > bound)
      fail($sformatf("%s: vin %+.4f V, code %.3f, ideal %.3f, bound %.3f", name, vin, got, ideal, bound));
  endtask

  // Full scale is 0.4 V. At ra = 1.90 the input is coded up to 0.422 V.
  real levels [8] = '{0.4, -0.4, 0.41, -0.41, 0.25, -0.137, 0.0031, 0.0};

  // ACCEPTED CALIBRATION
  task automatic accepted(input real true1, input real true2, input real vin);
    logic finished;
    string name;
    real bound1, bound2, worst, margin;
    name = $sformatf("ra %.2f/%.2f at %+.1f mV", true1, true2, vin * 1e3);
    adc.ra1 = true1;
    adc.ra2 = true2;
    apply(vin);
    calibrate(finished);
    if (!finished) begin
      fail($sformatf("%s: done did not rise within %0d frames", name, MOST_FRAMES));
      return;
    end
    radix_bounds(vin, true1, true2, bound1, bound2);
    $display("%s: ra1 %.6f, ra2 %.6f, reject %b, bounds %.6f %.6f", name, ra1 / 65536.0, ra2 / 65536.0,
             reject, bound1, bound2);
    if (reject)
      fail($sformatf("%s: rejected", name));
    if (ra1 / 65536.0 - true1 > bound1 || true1 - ra1 / 65536.0 > bound1)
      fail($sformatf("%s: ra1 %.6f against %.6f +- %.6f", name, ra1 / 65536.0, true1, bound1));
    if (ra2 / 65536.0 - true2 > bound2 || true2 - ra2 / 65536.0 > bound2)
      fail($sformatf("%s: ra2 %.6f against %.6f +- %.6f", name, ra2 / 65536.0, true2, bound2));
    worst = 0.0;
    margin = 1e9;
    foreach (levels[i])
      convert(name, levels[i], true1, true2, bound1, bound2, worst, margin);
    $display("%s: largest code error %.3f, least margin to its bound %.3f", name, worst, margin);
  endtask

  // REJECTED CALIBRATION
  task automatic rejected(input real true1, input real true2, input real vin);
    logic finished;
    string name;
    logic [17:0] before1, before2;
    name = $sformatf("ra %.2f/%.2f at %+.1f mV", true1, true2, vin * 1e3);
    adc.ra1 = true1;
    adc.ra2 = true2;
    apply(vin);
    before1 = ra1;
    before2 = ra2;
    calibrate(finished);
    $display("%s: ra1 %.6f, ra2 %.6f, reject %b", name, ra1 / 65536.0, ra2 / 65536.0, reject);
    if (!finished)
      fail($sformatf("%s: done did not rise within %0d frames", name, MOST_FRAMES));
    else if (!reject)
      fail($sformatf("%s: not rejected", name));
    if (ra1 !== before1 || ra2 !== before2)
      fail($sformatf("%s: radices moved from %.6f/%.6f", name, before1 / 65536.0, before2 / 65536.0));
  endtask

  // CASES
  initial begin
    #(4 * HALF);
    rst_n = 1;
    // RSTN rises while PH2 is high
    #(3 * HALF + 30);
    rstn = 1;

    accepted(1.75, 1.90, 0.0);
    accepted(1.79, 1.85, 0.002);
    accepted(1.85, 1.79, -0.003);
    accepted(1.90, 1.75, 0.0);
    accepted(1.75, 1.75, 0.005);
    accepted(1.75, 1.75, -0.005);
    accepted(1.90, 1.90, 0.005);
    accepted(1.90, 1.90, -0.005);

    rejected(1.82, 1.82, 1.0);
    rejected(1.82, 1.82, 0.030);
    rejected(1.90, 1.90, 0.015);

    $display("frames run: %0d", frames);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
