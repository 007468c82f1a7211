`timescale 1ns / 1fs

// monitor divider, divide by 8 while enabled
module fanclk_mondiv (
  input  logic clk,
  input  logic en,
  output logic mon_clk
);
  int count = 0;

  initial mon_clk = 1'b0;

  always @(posedge clk or negedge en)
    if (!en) begin
      count = 0;
      mon_clk = 1'b0;
    end else begin
      count = (count + 1) % 4;
      if (count == 0) mon_clk = ~mon_clk;
    end

  // checks
  realtime last_rise = 0;
  int clocks = 0;
  always @(posedge clk) clocks++;
  always @(posedge mon_clk) begin
    if (last_rise > 0) assert (clocks == 8) else $error("fanclk_mondiv: %0d clocks in one period", clocks);
    last_rise = $realtime;
    clocks = 0;
  end
  always @(negedge en) last_rise = 0;
endmodule
