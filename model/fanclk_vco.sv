`timescale 1ns / 1fs

// ring oscillator: edges from the phase accumulated over the filter's segments
//
// The frequency is the fitted table at the band and vctrl, or at vmid while cal is high, times
// scale and times the supply's pushing. A testbench may change scale and pushing_per_v at any time
// (fanclk_model.vco.scale, fanclk_model.vco.pushing_per_v) to move the ring.
module fanclk_vco (
  input  logic       en,
  input  logic       cal,
  input  logic [4:0] band,
  input  int         seg_id,
  input  real        seg_t0,
  input  real        seg_a,
  input  real        seg_b,
  input  real        seg_c1,
  input  real        seg_k1,
  input  real        seg_c2,
  input  real        seg_k2,
  input  real        supply,
  output logic       ring
);
  fanclk_params p ();

  real scale = 1.0;
  // fractional change of frequency per volt of supply away from the fitted vdd
  real pushing_per_v = 0.0;

  // inputs held since the last update
  real t0 = 0.0, a = 0.0, b = 0.0, c1 = 0.0, k1 = 0.0, c2 = 0.0, k2 = 0.0;
  logic held_en = 1'b0, held_cal = 1'b0;
  logic [4:0] held_band = 5'd0;
  real held_scale = 1.0;
  real held_pushing = 1.0;

  // half cycles since the last edge
  real phase = 0.0;
  real t_phase = 0.0;
  int gen = 0;
  int fire = 0;
  int edges = 0;

  function automatic real now_s();
    return $realtime * 1e-9;
  endfunction

  // integral of exp(-k (t - t0)) over [ta, tb]
  function automatic real decay(input real c, input real k, input real ta, input real tb);
    real x;
    x = k * (tb - ta);
    if (c == 0.0) return 0.0;
    if (x < 1e-6) return c * $exp(-k * (ta - t0)) * (tb - ta) * (1.0 - x / 2.0);
    return c / k * $exp(-k * (ta - t0)) * (1.0 - $exp(-x));
  endfunction

  function automatic real control_at(input real t);
    return a + b * (t - t0) + c1 * $exp(-k1 * (t - t0)) + c2 * $exp(-k2 * (t - t0));
  endfunction

  function automatic real control_mean(input real ta, input real tb);
    if (tb - ta < 1e-18) return control_at(ta);
    return (a * (tb - ta) + b * ((tb - t0) * (tb - t0) - (ta - t0) * (ta - t0)) / 2.0
            + decay(c1, k1, ta, tb) + decay(c2, k2, ta, tb)) / (tb - ta);
  endfunction

  function automatic real frequency(input real v);
    real f;
    f = held_scale * held_pushing * p.osc_hz_at(held_band, held_cal ? p.vmid : v);
    return f > 1e6 ? f : 1e6;
  endfunction

  // mean frequency over [ta, tb], exact where the table is linear over the span of vctrl
  function automatic real rate(input real ta, input real tb);
    return frequency(control_mean(ta, tb));
  endfunction

  task automatic advance(input real t);
    if (held_en) phase = phase + 2.0 * (t - t_phase) * rate(t_phase, t);
    t_phase = t;
  endtask

  task automatic hold();
    t0 = seg_t0;
    a = seg_a;
    b = seg_b;
    c1 = seg_c1;
    k1 = seg_k1;
    c2 = seg_c2;
    k2 = seg_k2;
    held_en = en;
    held_cal = cal;
    held_band = band;
    held_scale = scale;
    held_pushing = 1.0 + pushing_per_v * (supply - p.vdd);
  endtask

  // next edge where the phase reaches one half cycle, by up to four fixed-point steps on the mean
  // rate; the steps stop once the span moves by less than a hundredth of the 1 fs resolution
  task automatic schedule(input real t);
    real left, span, next;
    bit moving;
    gen = gen + 1;
    if (!held_en) return;
    left = 1.0 - phase;
    if (left < 0.0) left = 0.0;
    span = left / (2.0 * frequency(control_at(t)));
    // the rate is constant while cal holds the ring at vmid or vctrl rests
    moving = !held_cal && (b != 0.0 || c1 != 0.0 || c2 != 0.0);
    for (int step = 0; step < 4 && moving; step++) begin
      next = left / (2.0 * rate(t, t + span));
      moving = next - span > 1e-17 || span - next > 1e-17;
      span = next;
    end
    fire <= #(span * 1e9) gen;
  endtask

  initial begin
    ring = 1'b0;
    #0;
    hold();
    schedule(now_s());
  end

  always @(seg_id or band or cal or en or scale or supply or pushing_per_v) begin
    advance(now_s());
    if (!en) begin
      phase = 0.0;
      ring = 1'b0;
    end
    hold();
    schedule(now_s());
  end

  always @(fire)
    if (fire == gen) begin
      advance(now_s());
      phase = phase - 1.0;
      ring = ~ring;
      edges++;
      schedule(now_s());
    end

  // checks
  always @(band or en)
    if (en) assert ((^band) !== 1'bx) else $error("fanclk_vco: unknown band");
  always @(posedge ring)
    assert (phase > -0.01 && phase < 0.01) else $error("fanclk_vco: phase %g at an edge", phase);
endmodule
