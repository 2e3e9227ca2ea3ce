module cal_figure;
  initial begin
    $display("FAIL one");
    $display("failures = 2");
    $finish;
  end
endmodule
