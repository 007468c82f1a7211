`timescale 1ns / 1fs

// feedback divider, ratio 2P + S, loaded at each output edge
module fanclk_divider (
  input  logic       clk,
  input  logic [3:0] p,
  input  logic       s,
  output logic       div
);
  fanclk_params prm ();

  int ratio = 0;
  int left = 0;
  int high_left = 0;

  initial div = 1'b0;

  task automatic load();
    ratio = 2 * p + s;
    assert ((^{p, s}) !== 1'bx && p >= 5 && p <= 10)
      else $error("fanclk_divider: p = %0d, s = %0d loaded, outside ratios 10 to 20", p, s);
    if (ratio < 2) ratio = 2;
    left = ratio;
  endtask

  always @(posedge clk) begin
    if (ratio == 0) load();
    left--;
    if (high_left > 0) begin
      high_left--;
      if (high_left == 0) div <= #(prm.divider_delay_s * 1e9) 1'b0;
    end
    if (left == 0) begin
      div <= #(prm.divider_delay_s * 1e9) 1'b1;
      load();
      high_left = ratio / 2;
    end
  end
endmodule
