// Half-cycle sequencer of the BABRA converter: switch controls, lookahead decisions and the raw word.
module babra_seq (
  input  logic        ph1,
  input  logic        ph2,
  input  logic        rstn,
  input  logic        fen,
  input  logic        fstg,
  input  logic        fbit,
  input  logic        c0,     // CMP0, zero threshold on the sampler
  input  logic        c1p,    // stage-1 comparators, +h and -h
  input  logic        c1n,
  input  logic        c2p,    // stage-2 comparators, +h and -h
  input  logic        c2n,
  output logic        srst,
  output logic        cinc,
  output logic        capa,
  output logic        a2rst,
  output logic        t2g,
  output logic        t2h,
  output logic        t2l,
  output logic        a1rst,
  output logic        t1g,
  output logic        t1h,
  output logic        t1l,
  output logic        t1z,
  output logic        lat1,
  output logic        lat2,
  output logic [12:0] raw,
  output logic        rdy
);

  // GAP CLOCK
  // Every register moves at the start of a non-overlap gap, so the state is
  // steady through each phase and through the gap that follows it.
  (* keep *) logic gap;
  assign gap = ~(ph1 | ph2);

  // HALF-CYCLE COUNT
  // A Johnson count: state n is half cycle h = n + 1, so reset parks it in h1,
  // where the sampler and both stages sit in reset and the first capture
  // follows a full tracking period. Every window below is an AND of two bits
  // that never change on the same edge, so no control glitches in a gap.
  logic [7:0] count;
  logic       odd;                              // h is odd

  always_ff @(posedge gap or negedge rstn)
    if (!rstn) begin
      count <= '0;
      odd   <= 1'b1;
    end else begin
      count <= {count[6:0], ~count[7]};
      odd   <= ~odd;
    end

  // bit i of the doubled count is high for states i + 1 to i + 8
  function automatic logic stage_bit(input logic [7:0] q, input int i);
    return (i % 16) < 8 ? q[i % 16] : ~q[(i % 16) - 8];
  endfunction

  // high in states first to last, a run of at most seven half cycles
  function automatic logic states(input logic [7:0] q, input int first, input int last);
    return stage_bit(q, first + 15) & stage_bit(q, last + 8);
  endfunction

  // WINDOWS, BY HALF CYCLE
  logic h1, h2, h13, h15, reset1, reset2, idle1, settle2, cin_open;
  assign h1       = states(count, 0, 0);
  assign h2       = states(count, 1, 1);
  assign h13      = states(count, 12, 12);
  assign h15      = states(count, 14, 14);
  assign reset1   = states(count, 13, 15);      // h14 to h0
  assign reset2   = states(count, 11, 15);      // h12 to h0
  assign idle1    = states(count, 13, 16);      // h14 to h1
  assign settle2  = states(count, 12, 17);      // h13 to h2
  assign cin_open = states(count, 15, 16);      // h0, h1

  // FORCED FRAMES
  // Latched in PH2 of h15, so the inputs are taken at its end.
  logic force_enable, force_stage, force_bit, force1, force2;

  always_latch
    if (!rstn) begin
      force_enable = 1'b0;
      force_stage  = 1'b0;
      force_bit    = 1'b0;
    end else if (ph2 && h15) begin
      force_enable = fen;
      force_stage  = fstg;
      force_bit    = fbit;
    end

  assign force1 = force_enable && !force_stage;
  assign force2 = force_enable && force_stage;

  // LOOKAHEAD DECISION
  // The decision of the last half cycle picks which threshold of the watching
  // pair gives the next bit.
  logic previous, decision;

  always_comb
    if (h1)
      decision = force1 ? force_bit : c0;
    else if (h2 && force2)
      decision = force_bit;
    else if (!odd)
      decision = previous ? c2p : c2n;
    else
      decision = previous ? c1p : c1n;

  always_ff @(posedge gap or negedge rstn)
    if (!rstn) previous <= 1'b0;
    else       previous <= decision;

  // OUTPUT WORD
  // Each bit has a latch of its own, open in the phase of its half cycle, so a
  // gap moves one latch instead of a whole shift register. The word holds from
  // the end of h13 until bit 1 opens again in the next h1.
  logic [12:0] bits;

  for (genvar k = 1; k <= 13; k++) begin : capture
    always_latch
      if ((k % 2 == 1 ? ph2 : ph1) && states(count, k - 1, k - 1))
        bits[13 - k] = decision;
  end

  logic armed, h0;
  assign h0 = states(count, 15, 15);

  always_ff @(posedge gap or negedge rstn)
    if (!rstn) begin
      armed <= 1'b0;
      rdy   <= 1'b0;
    end else begin
      if (h15) armed <= 1'b1;
      if (h13 && armed) rdy <= 1'b1;
      else if (h0)      rdy <= 1'b0;
    end

  assign raw = bits;

  // SWITCH CONTROLS
  // In PH1 the count is even, in PH2 odd, so a phase and a window together
  // give the sampling half cycles of each stage. At the slow corner a window
  // settles up to 3 ns after its gap starts, later than the next phase edge,
  // so a reset that must open at a sampling instant opens with the phase, and
  // the reset windows start where a late start does no harm.
  logic zero1;
  assign zero1 = h1 && force2;

  // The capture window closes half a nanosecond into the gap after h1, just
  // after stage 1 has sampled X1; held to PH1 of h2 it would glitch again at
  // the end of h2, while stage 2 samples. While RSTN is low the count rests in
  // h1, so the sampler stays in reset.
  assign srst  = h1;
  assign capa  = rstn && h1;
  assign cinc  = ph1 || !cin_open;

  // Stage 2's reset is the step that stage 1 amplifies, so it must start with
  // PH1. Kit cells keep it two gates and a buffer from the pin; as mapped, it
  // went through LAT1, which the comparators load, and rose 2.5 ns into PH1
  // at ss_0v95_m20.
  logic reset2_phase_n, reset2_idle, a2rst_core;
  assign reset2_idle = rstn && !reset2;
  sg13g2_nand2_1 a2rst_phase (.Y(reset2_phase_n), .A(ph1), .B(!idle1));
  sg13g2_nand2_1 a2rst_merge (.Y(a2rst_core), .A(reset2_phase_n), .B(reset2_idle));
  sg13g2_buf_8   a2rst_drive (.X(a2rst), .A(a2rst_core));

  assign t2g   = !ph1 && !settle2;
  assign t2h   = rstn && ph1 && !idle1 && decision;
  assign t2l   = rstn && ph1 && !idle1 && !decision;

  assign a1rst = !rstn || reset1 || (ph2 && !h15);
  assign t1g   = !ph2 && !idle1;
  assign t1h   = rstn && ph2 && !h15 && !zero1 && decision;
  assign t1l   = rstn && ph2 && !h15 && !zero1 && !decision;
  assign t1z   = rstn && ph2 && zero1;

  assign lat1  = !ph1;
  assign lat2  = !ph2;

endmodule
