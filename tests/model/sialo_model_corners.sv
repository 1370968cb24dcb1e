`timescale 1ns / 1fs

module sialo_model_corners;

  logic vdd = 1'b1;
  logic vss = 1'b0;
  real  iref = 100e-6;
  logic en = 1'b0;
  logic code0 = 1'b1;
  logic code1 = 1'b1;
  logic code2 = 1'b1;
  real  outp[4], outn[4];
  logic clk_div[4], ready[4];

  sialo_model #(
`include "model/corners/tt.svh"
  ) tt (.vdd, .vss, .iref, .en, .code0, .code1, .code2,
        .outp(outp[0]), .outn(outn[0]), .clk_div(clk_div[0]), .ready(ready[0]));

  sialo_model #(
`include "model/corners/ss_cold.svh"
  ) ss_cold (.vdd, .vss, .iref, .en, .code0, .code1, .code2,
             .outp(outp[1]), .outn(outn[1]), .clk_div(clk_div[1]), .ready(ready[1]));

  sialo_model #(
`include "model/corners/ss_hot.svh"
  ) ss_hot (.vdd, .vss, .iref, .en, .code0, .code1, .code2,
            .outp(outp[2]), .outn(outn[2]), .clk_div(clk_div[2]), .ready(ready[2]));

  sialo_model #(
`include "model/corners/ff_hot.svh"
  ) ff_hot (.vdd, .vss, .iref, .en, .code0, .code1, .code2,
            .outp(outp[3]), .outn(outn[3]), .clk_div(clk_div[3]), .ready(ready[3]));

  // every corner wakes at code 7 and raises ready within 100 ns
  initial begin
    #10;
    en = 1'b1;
    #100;
    $display("code 7: tt %.4f GHz, ss_cold %.4f GHz, ss_hot %.4f GHz, ff_hot %.4f GHz",
             tt.frequency * 1e-9, ss_cold.frequency * 1e-9, ss_hot.frequency * 1e-9, ff_hot.frequency * 1e-9);
    if (!(ready[0] && ready[1] && ready[2] && ready[3]))
      $fatal(1, "sialo_model_corners: ready is %b%b%b%b 100 ns after en", ready[0], ready[1], ready[2], ready[3]);
    $display("sialo_model_corners: every corner raised ready");
    $finish;
  end

endmodule
