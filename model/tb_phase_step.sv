`timescale 1ns / 1fs

// closed loop without the logic: band, ratio and vctrl preset, and the reference started a
// phase step after the first divided edge
//   +ratio=N +band=B +vctrl=V +step_ns=T +stop_ns=T +log=PATH [+sample_ns=T]
module tb_phase_step;
  logic ref_clk = 1'b0;
  logic en = 1'b0;
  logic cal = 1'b0;
  logic mon_en = 1'b0;
  logic [4:0] band = 5'd0;
  logic [3:0] p = 4'd10;
  logic s = 1'b0;
  logic duty_en = 1'b0;
  logic duty_pol = 1'b0;
  logic [5:0] duty_code = 6'd0;
  wire clk_out, mon_clk, late, duty_cmp;

  fanclk_model dut (
    .ref_clk(ref_clk), .en(en), .cal(cal), .band(band), .p(p), .s(s), .mon_en(mon_en),
    .clk_out(clk_out), .mon_clk(mon_clk), .late(late),
    .duty_en(duty_en), .duty_pol(duty_pol), .duty_code(duty_code), .duty_cmp(duty_cmp)
  );

  int ratio, code, log;
  real vctrl, step_ns, stop_ns, sample_ns, first;
  string path;

  initial begin
    if (!($value$plusargs("ratio=%d", ratio) && $value$plusargs("band=%d", code)
          && $value$plusargs("vctrl=%f", vctrl) && $value$plusargs("step_ns=%f", step_ns)
          && $value$plusargs("stop_ns=%f", stop_ns) && $value$plusargs("log=%s", path))) begin
      $display("ERROR: tb_phase_step needs +ratio +band +vctrl +step_ns +stop_ns +log");
      $finish;
    end
    if (!$value$plusargs("sample_ns=%f", sample_ns)) sample_ns = 1.0;
    log = $fopen(path, "w");
    if (log == 0) begin
      $display("ERROR: cannot write %s", path);
      $finish;
    end
    $fdisplay(log, "corner %s", dut.pump.p.corner);
    band = code;
    p = ratio / 2;
    s = ratio % 2;

    // the ring starts a femtosecond after the preset, from phase zero
    #1e-6;
    dut.pump.preset(vctrl);
    en = 1'b1;

    @(posedge dut.div);
    first = $realtime;
    #(step_ns);
    forever begin
      ref_clk = 1'b1;
      #10;
      ref_clk = 1'b0;
      #10;
    end
  end

  initial begin
    #(stop_ns);
    $fdisplay(log, "end %.6f", $realtime);
    $fflush(log);
    $finish;
  end

  always @(posedge ref_clk) $fdisplay(log, "ref %.6f", $realtime);
  always @(posedge dut.div) $fdisplay(log, "div %.6f", $realtime);
  always @(posedge late) $fdisplay(log, "late %.6f", $realtime);
  always begin
    #(sample_ns);
    $fdisplay(log, "vctrl %.6f %.9f", $realtime, dut.vctrl);
  end
endmodule
