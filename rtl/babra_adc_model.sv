// Real-number model of the BABRA converter, timed by its own sequencer.
module babra_adc_model (
  input  real         vinp,
  input  real         vinn,
  input  real         vrp,
  input  real         vrn,
  input  real         vcmr,   // not used: every residue is differential
  input  logic        ph1,
  input  logic        ph2,
  input  logic        rstn,
  input  logic        fen,
  input  logic        fstg,
  input  logic        fbit,
  output logic [12:0] raw,
  output logic        rdy
);

  // PARAMETERS
  real ra1 = 1.82, ra2 = 1.82;
  real gref1 = 1.0, gref2 = 1.0;
  real os1 = 0.0, os2 = 0.0, smp_os = 0.0;
  real k2 = 0.0, k3 = 0.0;
  real set1 = 0.0, set2 = 0.0;
  real nx1 = 0.0, n1 = 0.0, n2 = 0.0;
  real os_cmp = 0.0;
  integer seed = 1;

  initial begin
    void'($value$plusargs("ra1=%f", ra1));
    void'($value$plusargs("ra2=%f", ra2));
    void'($value$plusargs("gref1=%f", gref1));
    void'($value$plusargs("gref2=%f", gref2));
    void'($value$plusargs("os1=%f", os1));
    void'($value$plusargs("os2=%f", os2));
    void'($value$plusargs("smp_os=%f", smp_os));
    void'($value$plusargs("k2=%f", k2));
    void'($value$plusargs("k3=%f", k3));
    void'($value$plusargs("set1=%f", set1));
    void'($value$plusargs("set2=%f", set2));
    void'($value$plusargs("nx1=%f", nx1));
    void'($value$plusargs("n1=%f", n1));
    void'($value$plusargs("n2=%f", n2));
    void'($value$plusargs("os_cmp=%f", os_cmp));
    void'($value$plusargs("seed=%d", seed));
  end

  // unit normal draw with a resolution of 1e-6
  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // X(k+1) = ra (Xk + Dk gref h) + os + noise, less the share of the step left unsettled
  function automatic real residue(input real x, input real d, input real radix, input real gref,
                                  input real offset, input real noise, input real settling);
    real full;
    full = radix * (x + d * gref * (vrp - vrn)) + offset + noise;
    return full * (1.0 - settling);
  endfunction

  // SEQUENCER
  logic c0 = 0, c1p = 0, c1n = 0, c2p = 0, c2n = 0;
  logic srst, cinc, capa, a2rst, t2g, t2h, t2l, a1rst, t1g, t1h, t1l, t1z, lat1, lat2;

  babra_seq sequencer (
    .ph1, .ph2, .rstn, .fen, .fstg, .fbit,
    .c0, .c1p, .c1n, .c2p, .c2n,
    .srst, .cinc, .capa, .a2rst, .t2g, .t2h, .t2l, .a1rst, .t1g, .t1h, .t1l, .t1z, .lat1, .lat2,
    .raw, .rdy
  );

  // STAGE OUTPUTS
  real x0 = 0.0;        // sampler output
  real held = 0.0;      // X1 as captured on Cin
  real out1 = 0.0;      // stage 1 while it amplifies
  real out2 = 0.0;      // stage 2 while it amplifies

  // TOP-PLATE SETTINGS
  // Each sampling phase records the D its reference switches applied, and
  // the residue is formed when the phase ends.
  logic sampled1 = 0, sampled2 = 0;
  real d1 = 0.0, d2 = 0.0;

  always @(posedge t1h) begin sampled1 = 1; d1 = -1.0; end
  always @(posedge t1l) begin sampled1 = 1; d1 = 1.0;  end
  always @(posedge t1z) begin sampled1 = 1; d1 = 0.0;  end
  always @(posedge t2h) begin sampled2 = 1; d2 = -1.0; end
  always @(posedge t2l) begin sampled2 = 1; d2 = 1.0;  end

  // END OF A PH1 HALF CYCLE
  // Comparators update with nonblocking assignments, so the sequencer's
  // register of the last decision still takes the old ones at this edge.
  always @(negedge ph1) begin
    real vin, h;
    vin = vinp - vinn;
    h = vrp - vrn;
    c1p <= out1 + os_cmp > h;
    c1n <= out1 + os_cmp > -h;

    if (sampled2) begin
      out2 = residue(out1, d2, ra2, gref2, os2, n2 * gauss(), set2);
      sampled2 = 0;
    end

    x0 = vin + k2 * vin * vin + k3 * vin * vin * vin;
    held = x0 + smp_os + nx1 * gauss();
    c0 <= x0 + os_cmp > 0.0;
  end

  // CAPTURE AMPLIFIED BY STAGE 2
  always @(posedge capa) out2 = held;

  // END OF A PH2 HALF CYCLE
  always @(negedge ph2) begin
    real h;
    h = vrp - vrn;
    c2p <= out2 + os_cmp > h;
    c2n <= out2 + os_cmp > -h;

    if (sampled1) begin
      out1 = residue(out2, d1, ra1, gref1, os1, n1 * gauss(), set1);
      sampled1 = 0;
    end
  end

endmodule
