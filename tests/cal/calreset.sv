// Reset test of the calibration engine: no output may stay unknown once reset has been applied.
`timescale 1ns/1ps
module calreset;

  localparam real CLK_HALF = 10.0;

  logic clk = 0, rst_n = 0, rdy, start;
  logic [12:0] raw;
  logic fen, fstg, fbit, code_valid, done, reject;
  logic signed [29:0] code;
  logic [17:0] ra1, ra2;

  babra_cal cal (.*);

  always #(CLK_HALF) clk = !clk;

  // OUTPUT CHECK
  // Each output counts once, however often it is seen unknown.
  localparam int OUTPUTS = 9;
  logic [OUTPUTS - 1:0] unknown = '0;
  string names [OUTPUTS] = '{"fen", "fstg", "fbit", "code", "code_valid", "ra1", "ra2", "done", "reject"};

  task automatic check(input string when);
    logic [OUTPUTS - 1:0] seen;
    seen = {^reject === 1'bx, ^done === 1'bx, ^ra2 === 1'bx, ^ra1 === 1'bx, ^code_valid === 1'bx,
            ^code === 1'bx, ^fbit === 1'bx, ^fstg === 1'bx, ^fen === 1'bx};
    for (int i = 0; i < OUTPUTS; i++)
      if (seen[i] && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("FAIL %s unknown %s", names[i], when);
      end
  endtask

  integer seed = 3;
  integer cycles = 0;
  integer codes = 0;

  always @(posedge clk) if (code_valid === 1'b1) codes++;

  initial begin
    // data inputs unknown while in reset
    raw = 'x;
    rdy = 1'bx;
    start = 1'bx;
    repeat (5) @(negedge clk);
    check("in reset");

    // a word every 1 us from 2 us on, and a calibration started at 5 us
    raw = '0;
    rdy = 1'b0;
    start = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    fork
      forever begin
        #(812.5) rdy = 1'b1;
        #(187.5) rdy = 1'b0;
        raw = $random(seed);
      end
      begin
        #(5000) @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
      end
    join_none

    repeat (2000) begin
      @(negedge clk);
      check("after reset");
      cycles++;
    end

    $display("checked %0d cycles, %0d codes, done %b, reject %b", cycles, codes, done, reject);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
