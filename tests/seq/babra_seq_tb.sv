// Self-checking testbench of the sequencer: control windows, lookahead bits, forcing and the raw word.
`timescale 1ns/1ps
module babra_seq_tb;

  localparam real HALF = 62.5;
  localparam real GAP  = 2.0;

  logic ph1 = 0, ph2 = 0, rstn = 0, fen = 0, fstg = 0, fbit = 0;
  logic c0 = 0, c1p = 0, c1n = 0, c2p = 0, c2n = 0;
  logic srst, cinc, capa, a2rst, t2g, t2h, t2l, a1rst, t1g, t1h, t1l, t1z, lat1, lat2, rdy;
  logic [12:0] raw;

  babra_seq dut (.*);

  integer failures = 0;
  integer words = 0;
  integer h = 1;          // half cycle now running, as the table numbers it
  logic running = 0;
  logic [12:0] expected;  // bits of the frame in progress
  logic [12:0] last_word;
  logic last_valid = 0;
  logic frame_valid = 0;
  logic cur_force1, cur_force2, cur_bit;
  logic next_fen, next_fstg, next_fbit;
  logic b;                // decision of the half cycle now running

  // EXPECTED CONTROLS
  function automatic logic [13:0] controls(input integer k, input logic in_phase, input logic run, input logic bit_now,
                                           input logic zero);
    logic odd_k, even_k, p1, p2;
    logic s, ci, ca, r2, g2, h2, l2, r1, g1, h1, l1, z1;
    odd_k  = (k % 2) == 1;
    even_k = !odd_k;
    p1 = in_phase && even_k;
    p2 = in_phase && odd_k;
    // k is the half cycle whose phase or leading gap this is
    s  = k == 1;
    ca = run && k == 1;
    ci = p1 || k >= 2;
    r2 = !run || k >= 12 || k == 0 || (p1 && k >= 2);
    g2 = !p1 && k >= 3 && k <= 12;
    h2 = run && p1 && k >= 2 && k <= 12 && bit_now;
    l2 = run && p1 && k >= 2 && k <= 12 && !bit_now;
    r1 = !run || k >= 14 || k == 0 || (p2 && k <= 13);
    g1 = !p2 && k >= 2 && k <= 13;
    h1 = run && p2 && k <= 13 && !(k == 1 && zero) && bit_now;
    l1 = run && p2 && k <= 13 && !(k == 1 && zero) && !bit_now;
    z1 = run && p2 && k == 1 && zero;
    return {s, ci, ca, r2, g2, h2, l2, r1, g1, h1, l1, z1, !p1, !p2};
  endfunction

  task automatic check(input string where, input logic in_phase, input logic bit_now);
    logic [13:0] want, got;
    want = controls(h, in_phase, running, bit_now, cur_force2);
    got  = {srst, cinc, capa, a2rst, t2g, t2h, t2l, a1rst, t1g, t1h, t1l, t1z, lat1, lat2};
    if (got !== want) begin
      failures++;
      if (failures <= 20)
        $display("FAIL %s h%0d: controls %b, expected %b (srst cinc capa a2rst t2g t2h t2l a1rst t1g t1h t1l t1z lat1 lat2)",
                 where, h, got, want);
    end
  endtask

  // COMPARATORS
  // Each comparator output is drawn at random when its latch fires, so that
  // every path of the lookahead selection is exercised.
  integer seed = 7;
  always @(posedge lat1) begin
    c0  <= $random(seed);
    c1p <= $random(seed);
    c1n <= $random(seed);
  end
  always @(posedge lat2) begin
    c2p <= $random(seed);
    c2n <= $random(seed);
  end

  // REFERENCE DECISION
  function automatic logic ref_bit(input integer k, input logic previous);
    if (k == 1) return cur_force1 ? cur_bit : c0;
    if (k == 2 && cur_force2) return cur_bit;
    if (k % 2 == 0) return previous ? c2p : c2n;
    return previous ? c1p : c1n;
  endfunction

  // ONE HALF CYCLE
  task automatic half_cycle(input logic start_run = 0);
    logic previous;
    // gap before h
    #(GAP / 2);
    previous = (h == 1) ? 1'b0 : expected[0];
    b = ref_bit(h, previous);
    check("gap", 1'b0, b);
    #(GAP / 2);
    if (h % 2 == 0) ph1 = 1; else ph2 = 1;
    #(HALF / 2 - GAP);
    if (start_run) begin
      rstn = 1;
      running = 1;
      #1;
    end
    b = ref_bit(h, (h == 1) ? 1'b0 : expected[0]);
    check("phase", 1'b1, b);
    if (rdy !== (last_valid && running && (h >= 14 || h == 0))) begin
      failures++;
      $display("FAIL h%0d: rdy %b", h, rdy);
    end
    if (rdy === 1'b1 && raw !== last_word) begin
      failures++;
      $display("FAIL h%0d: raw %b, expected %b", h, raw, last_word);
    end
    #(HALF / 2 - GAP / 2 - (start_run ? 1 : 0));
    ph1 = 0;
    ph2 = 0;
    // the gap starts: registers move
    if (running && h >= 1 && h <= 13) expected = {expected[11:0], b};
    if (running && h == 13) begin
      last_word  = expected;
      last_valid = frame_valid;
      if (frame_valid) words++;
    end
    if (running && h == 15) begin
      cur_force1  = next_fen && !next_fstg;
      cur_force2  = next_fen && next_fstg;
      cur_bit     = next_fbit;
      frame_valid = 1;
    end
    if (running) h = (h + 1) % 16; else h = 1;
  endtask

  // STIMULUS
  integer n;
  initial begin
    cur_force1 = 0;
    cur_force2 = 0;
    cur_bit = 0;
    expected = 0;
    last_word = 0;
    next_fen = 0; next_fstg = 0; next_fbit = 0;
    repeat (5) half_cycle();

    // release in the middle of h1, as the converter bench does
    half_cycle(1'b1);

    for (n = 0; n < 16 * 14; n++) begin
      if (h == 8) begin
        // forcing pattern changes mid-frame and is taken at the next frame start
        case ((n / 16) % 6)
          1: {next_fen, next_fstg, next_fbit} = 3'b101;
          2: {next_fen, next_fstg, next_fbit} = 3'b100;
          3: {next_fen, next_fstg, next_fbit} = 3'b111;
          4: {next_fen, next_fstg, next_fbit} = 3'b110;
          default: {next_fen, next_fstg, next_fbit} = 3'b000;
        endcase
        {fen, fstg, fbit} = {next_fen, next_fstg, next_fbit};
      end
      half_cycle();
    end

    if (words < 12) begin
      failures++;
      $display("FAIL only %0d words were checked", words);
    end
    $display("seq_words = %0d", words);
    $display("seq_failures = %0d", failures);
    $finish;
  end

endmodule
