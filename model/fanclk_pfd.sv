`timescale 1ns / 1fs

// tristate phase-frequency detector with the late flag
module fanclk_pfd (
  input  logic ref_clk,
  input  logic div,
  output logic up,
  output logic dn,
  output logic late
);
  fanclk_params p ();

  logic up_state = 1'b0;
  logic dn_state = 1'b0;
  realtime up_set, dn_set;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    late = 1'b0;
  end

  always @(posedge ref_clk)
    if (!up_state) begin
      up_state = 1'b1;
      up_set = $realtime;
    end

  always @(posedge div)
    if (!dn_state) begin
      dn_state = 1'b1;
      dn_set = $realtime;
    end

  // the reset loop clears both flops a reset delay after the second one sets, and the late flag
  // samples the length of the comparison when it ends
  always @(up_state or dn_state)
    if (up_state && dn_state) begin : comparison
      realtime span;
      span = up_set > dn_set ? up_set - dn_set : dn_set - up_set;
      #(p.pfd_reset_s * 1e9);
      up_state = 1'b0;
      dn_state = 1'b0;
      late <= #(p.pfd_delay_s * 1e9) span * 1e-9 > (up_set > dn_set ? p.late_dn_s : p.late_up_s);
    end

  always @(up_state) up <= #(p.pfd_delay_s * 1e9) up_state;
  always @(dn_state) dn <= #(p.pfd_delay_s * 1e9) dn_state;

  // checks
  always @(posedge up_state or posedge dn_state)
    assert ((^{ref_clk, div}) !== 1'bx) else $error("fanclk_pfd: unknown input");
  always @(up or dn)
    if (up && dn) begin : overlap
      #(2.0 * p.pfd_reset_s * 1e9 + 1e-3);
      assert (!(up && dn)) else $error("fanclk_pfd: up and dn both high past twice the reset delay");
    end
endmodule
