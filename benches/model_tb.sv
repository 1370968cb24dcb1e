`timescale 1ns / 1fs

module model_tb;

  int codes[3] = '{0, 4, 7};
  localparam int  Periods = 8;
  localparam real Timeout = 400.0;

  logic vdd = 1'b1;
  logic vss = 1'b0;
  real  iref = 100e-6;
  logic en = 1'b0;
  logic code0 = 1'b0;
  logic code1 = 1'b0;
  logic code2 = 1'b0;
  real  outp, outn;
  logic clk_div, ready;
  real  first;

  sialo_model #(
`include `CORNER_FILE
  ) dut (.*);

  initial begin
    #(Timeout * 3);
    $fatal(1, "model_tb: ready or clk_div missing after %.0f ns", Timeout * 3);
  end

  // tank frequency from eight divided periods after ready at each code
  initial begin
    foreach (codes[index]) begin
      {code2, code1, code0} = codes[index][2:0];
      #20;
      en = 1'b1;
      @(posedge ready);
      @(posedge clk_div);
      first = $realtime;
      repeat (Periods) @(posedge clk_div);
      $display("model code %0d frequency %.9e", codes[index], 8.0 * Periods / ($realtime - first) * 1e9);
      en = 1'b0;
      #50;
    end
    $finish;
  end

endmodule
