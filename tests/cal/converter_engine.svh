  // CONVERTER AND ENGINE
  localparam real HALF = 62.5;
  localparam real GAP  = 2.0;

  real vinp = 0.5, vinn = 0.5, vrp = 0.2, vrn = 0.0, vcmr = 0.1;
  logic ph1 = 0, ph2 = 0, rstn = 0;
  logic fen, fstg, fbit;
  logic [12:0] raw;
  logic rdy;
  logic clk = 0, rst_n = 0, start = 0;
  logic signed [29:0] code;
  logic code_valid, done, reject;
  logic [17:0] ra1, ra2;

  babra_adc_model adc (.*);
  babra_cal cal (.*);

  // CLOCKS
  // PH1 and PH2 start 1 ns into their half cycle and end 1 ns before it,
  // while clk runs from its own source with an unrelated period and start.
  always begin
    #(GAP / 2) ph1 = 1;
    #(HALF - GAP) ph1 = 0;
    #(GAP) ph2 = 1;
    #(HALF - GAP) ph2 = 0;
    #(GAP / 2);
  end

  initial begin
    #(CLK_START);
    forever #(CLK_HALF) clk = !clk;
  end

  integer frames = 0;
  always @(posedge rdy) frames++;
