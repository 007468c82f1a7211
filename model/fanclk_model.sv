`timescale 1ns / 1fs

// real-number model of the analog top, ports in the order of the fanclk subcircuit less its
// supplies; ref is a keyword of SystemVerilog, so its port is named ref_clk
module fanclk_model (
  input  logic       ref_clk,
  input  logic       en,
  input  logic       cal,
  input  logic [4:0] band,
  input  logic [3:0] p,
  input  logic       s,
  input  logic       mon_en,
  output logic       clk_out,
  output logic       mon_clk,
  output logic       late,
  input  logic       duty_en,
  input  logic       duty_pol,
  input  logic [5:0] duty_code,
  output logic       duty_cmp
);
  real vctrl;
  logic up, dn, ring, div;

  int seg_id;
  real seg_t0, seg_a, seg_b, seg_c1, seg_k1, seg_c2, seg_k2;

  fanclk_pfd pfd (
    .ref_clk(ref_clk), .div(div), .up(up), .dn(dn), .late(late)
  );

  fanclk_pump pump (
    .up(up), .dn(dn), .cal(cal), .en(en), .vctrl(vctrl),
    .seg_id(seg_id), .seg_t0(seg_t0), .seg_a(seg_a), .seg_b(seg_b),
    .seg_c1(seg_c1), .seg_k1(seg_k1), .seg_c2(seg_c2), .seg_k2(seg_k2)
  );

  // analog supply in volts, which a testbench may move; only the ring follows it
  real supply;
  initial supply = vco.p.vdd;

  fanclk_vco vco (
    .en(en), .cal(cal), .band(band),
    .seg_id(seg_id), .seg_t0(seg_t0), .seg_a(seg_a), .seg_b(seg_b),
    .seg_c1(seg_c1), .seg_k1(seg_k1), .seg_c2(seg_c2), .seg_k2(seg_k2),
    .supply(supply), .ring(ring)
  );

  fanclk_divider divider (.clk(ring), .p(p), .s(s), .div(div));

  fanclk_mondiv mondiv (.clk(ring), .en(mon_en), .mon_clk(mon_clk));

  fanclk_dutymon dutymon (
    .clk(clk_out), .ref_clk(ref_clk), .en(duty_en), .pol(duty_pol), .code(duty_code), .cmp(duty_cmp)
  );

  // Extra delay of clk_out's falling edge, or of its rising edge when negative. A testbench sets
  // it to move the duty cycle of clk_out, and it must stay under a quarter of the ring's period.
  real clk_out_skew_s = 0.0;

  // output buffer: clk_out held low while cal is high, switched only while the ring is low
  initial clk_out = 1'b0;
  always @(posedge ring) clk_out <= #(clk_out_skew_s < 0.0 ? -clk_out_skew_s * 1e9 : 0.0) !cal;
  always @(negedge ring) clk_out <= #(clk_out_skew_s > 0.0 ? clk_out_skew_s * 1e9 : 0.0) 1'b0;

  // checks
  always @(posedge ref_clk)
    if (en) assert ((^{cal, band, p, s, mon_en}) !== 1'bx) else $error("fanclk_model: unknown control input");

  realtime last_rise = 0;
  always @(posedge ring) begin
    if (last_rise > 0)
      assert (4.0 * (clk_out_skew_s < 0.0 ? -clk_out_skew_s : clk_out_skew_s) * 1e9 < $realtime - last_rise)
        else $error("fanclk_model: clk_out skew of %g s over a quarter period", clk_out_skew_s);
    last_rise = $realtime;
  end
  always @(negedge en) last_rise = 0;
endmodule
