// One calibration of the engine on the real-number model, with the model's parameters from plusargs.
`timescale 1ns/1ps
module calrun;

  localparam real CLK_HALF  = 10.0;     // 50 MHz
  localparam real CLK_START = 2.3;
  localparam int  MOST_FRAMES = 4000;

  real vin = 0.0;

  `include "converter_engine.svh"

  initial begin
    // input held during calibration, differential V
    void'($value$plusargs("vin=%f", vin));
    vinp = 0.5 + vin / 2;
    vinn = 0.5 - vin / 2;

    #(4 * HALF);
    rst_n = 1;
    // RSTN rises while PH2 is high
    #(3 * HALF + 30);
    rstn = 1;

    @(negedge clk) start = 1;
    @(negedge clk) start = 0;
    wait (done === 1'b1 || frames > MOST_FRAMES);
    if (done !== 1'b1) begin
      $display("done did not rise within %0d frames", MOST_FRAMES);
      $finish;
    end

    $display("model: ra1 %.6f, ra2 %.6f, gref1 %.4f, gref2 %.4f, input %+.4f V", adc.ra1, adc.ra2,
             adc.gref1, adc.gref2, vin);
    $display("frames run: %0d", frames);
    $display("ra1 = %.6f", ra1 / 65536.0);
    $display("ra2 = %.6f", ra2 / 65536.0);
    $display("reject = %0d", reject);
    $finish;
  end

endmodule
