`timescale 1ns / 1fs

// duty-cycle monitor: a copy of clk or its inverse through two RC sections, and a comparator
// clocked by the falling edge of ref against tap code/64 of the supply
//
// The filter states are solved exactly between input edges. While en is low the model holds the
// filter's input low, and the logic's settling cycles cover whatever state that leaves.
module fanclk_dutymon (
  input  logic       clk,
  input  logic       ref_clk,
  input  logic       en,
  input  logic       pol,
  input  logic [5:0] code,
  output logic       cmp
);
  fanclk_params prm ();

  // The slower time constant is the one that the dutymon bench measures on the schematic at typ
  // (about 80 ns with the load of the ladder copy); the faster is the other pole of the two
  // loaded sections, 100 kohm with 0.14 pf and 100 kohm with 0.2 pf.
  parameter real FIRST_TAU_S = 6e-9;
  parameter real SECOND_TAU_S = 80e-9;
  parameter real DECISION_DELAY_S = 0.5e-9;
  parameter real OFFSET_V = 0.0;

  // comparator input offset, which a testbench may change at any time
  real offset_v = OFFSET_V;

  // section outputs at last_s, and the filter's input since then
  real first_v = 0.0;
  real second_v = 0.0;
  real input_v = 0.0;
  real last_s = 0.0;

  function automatic real now_s();
    return $realtime * 1e-9;
  endfunction

  task automatic advance(input real t);
    real span, first_decay, second_decay, first_step, shared;
    span = t - last_s;
    if (span <= 0.0) return;
    first_decay = $exp(-span / FIRST_TAU_S);
    second_decay = $exp(-span / SECOND_TAU_S);
    first_step = first_v - input_v;

    // equal time constants have a solution of their own
    if (FIRST_TAU_S - SECOND_TAU_S < 1e-6 * SECOND_TAU_S && SECOND_TAU_S - FIRST_TAU_S < 1e-6 * SECOND_TAU_S) begin
      second_v = input_v + (second_v - input_v + first_step * span / SECOND_TAU_S) * second_decay;
    end else begin
      shared = first_step * FIRST_TAU_S / (FIRST_TAU_S - SECOND_TAU_S);
      second_v = input_v + shared * first_decay + (second_v - input_v - shared) * second_decay;
    end
    first_v = input_v + first_step * first_decay;
    last_s = t;
  endtask

  always @(clk or pol or en) begin
    advance(now_s());
    input_v = (en === 1'b1 && (clk === pol)) ? prm.vdd : 0.0;
  end

  // comparator, held from one falling edge of ref to the next and low from en low until the
  // first decision after it rises
  logic decision = 1'b0;
  real tap_v;

  always @(negedge ref_clk)
    if (en === 1'b1) begin
      advance(now_s());
      tap_v = code * prm.vdd / 64.0;
      decision <= #(DECISION_DELAY_S * 1e9) second_v > tap_v + offset_v;
    end

  always @(posedge en) decision = 1'b0;

  assign cmp = en === 1'b1 && decision;

  // checks
  always @(negedge ref_clk)
    if (en !== 1'b0) assert ((^{en, pol, code, clk}) !== 1'bx) else $error("fanclk_dutymon: unknown input while enabled");
endmodule
