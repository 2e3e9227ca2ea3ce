// Real-number converter model with the calibration engine: stage-1 gain frames, calibration, a coherent sine.
`timescale 1ns / 1ps

module babra_model_tb;

  localparam real PI = 3.14159265358979;
  localparam real FRAME = 1000.0;            // ns
  localparam int  MOST_FRAMES = 20000;       // calibration must finish within this many frames

  // SETTINGS
  string  mode = "sine";                     // gain: two stage-2 forced frames; sine: calibrate, then convert
  string  path = "codes.txt";
  int     points = 16384;
  int     cycles = 819;
  int     skip = 4;                          // codes dropped after calibration
  real    amplitude = 0.399;                 // V differential, peak
  real    level = 0.02;                      // V, input of the gain frames

  initial begin
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("codes=%s", path));
    void'($value$plusargs("points=%d", points));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("skip=%d", skip));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("level=%f", level));
  end

  // CLOCKS
  // Two-phase 8 MHz with 2 ns gaps, PH1 first, as in the converter decks. The engine clock is 50 MHz.
  logic ph1 = 0, ph2 = 0, clk = 0;

  initial begin
    #5.1;
    forever begin
      ph1 = 1; #60.5; ph1 = 0; #2.0;
      ph2 = 1; #60.5; ph2 = 0; #2.0;
    end
  end

  always #10 clk = ~clk;

  // INPUT
  real vin = 0.0;
  real vinp, vinn;
  logic tone = 0;
  assign vinp = 0.5 + vin / 2;
  assign vinn = 0.5 - vin / 2;

  // The model samples at the end of PH1, so the sine is set from that instant; only the spacing of 1 us matters.
  always @(posedge ph1)
    if (tone) vin = amplitude * $sin(2 * PI * cycles / (points * FRAME) * ($realtime + 60.5));

  // CONVERTER AND ENGINE
  logic rstn = 0, rst_n = 0, start = 0, manual = 1;
  logic fen_bench = 1, fstg_bench = 1, fbit_bench = 0;
  logic fen_cal, fstg_cal, fbit_cal, fen, fstg, fbit;
  logic [12:0] raw;
  logic rdy, code_valid, done, reject;
  logic signed [29:0] code;
  logic [17:0] ra1, ra2;

  assign fen  = manual ? fen_bench : fen_cal;
  assign fstg = manual ? fstg_bench : fstg_cal;
  assign fbit = manual ? fbit_bench : fbit_cal;

  babra_adc_model dut (
    .vinp, .vinn, .vrp(0.2), .vrn(0.0), .vcmr(0.1),
    .ph1, .ph2, .rstn, .fen, .fstg, .fbit, .raw, .rdy
  );

  babra_cal engine (
    .clk, .rst_n, .raw, .rdy, .start,
    .fen(fen_cal), .fstg(fstg_cal), .fbit(fbit_cal),
    .code, .code_valid, .ra1, .ra2, .done, .reject
  );

  // RUN
  int stream, written, rejects;
  real x1_up, x2_up, x1_down, x2_down;

  always @(posedge reject) rejects++;

  initial begin
    #50 rst_n = 1;
    #47.5 rstn = 1;                          // middle of the first PH2, so h2 follows

    if (mode == "gain") begin
      // RSTN rises in h1, so the eighth PH2 fall after the first one ends h1 of the next frame. Stage 1 has
      // formed X2 from X1 when the next line runs.
      vin = level;
      @(negedge ph2);
      repeat (8) @(negedge ph2);
      #1 x1_up = dut.out2;
      x2_up = dut.out1;
      vin = -level;
      repeat (8) @(negedge ph2);
      #1 x1_down = dut.out2;
      x2_down = dut.out1;
      $display("model_x1_up = %.9g", x1_up);
      $display("model_x2_up = %.9g", x2_up);
      $display("model_x1_down = %.9g", x1_down);
      $display("model_x2_down = %.9g", x2_down);
      $finish;
    end

    // CALIBRATION
    // start is held until done, so a pulse-started and a level-started engine both run once
    manual = 0;
    vin = 0.0;
    @(posedge clk) start = 1;
    fork
      begin
        wait (done);
      end
      begin
        #(MOST_FRAMES * FRAME);
        $display("error: calibration did not finish in %0d frames", MOST_FRAMES);
        $fatal(1);
      end
    join_any
    disable fork;
    @(posedge clk) start = 0;
    $display("cal_time_us = %.3f", $realtime / 1000.0);
    $display("cal_ra1 = %.6f", ra1 / 65536.0);
    $display("cal_ra2 = %.6f", ra2 / 65536.0);
    $display("cal_rejects = %0d", rejects);

    // SINE
    tone = 1;
    stream = $fopen(path, "w");
    if (stream == 0) begin
      $display("error: cannot write %s", path);
      $fatal(1);
    end
    written = -skip;
    while (written < points) begin
      @(negedge clk);
      if (code_valid) begin
        if (written >= 0) $fdisplay(stream, "%0d", code);
        written++;
      end
    end
    $fclose(stream);
    $display("codes_written = %0d", written);
    $finish;
  end

endmodule
