`timescale 1ns / 1fs

// charge pump and loop filter, solved exactly between events
//
// The filter's two states are vctrl (on C2 and the node load) and the voltage on C1 behind R.
// Between events the pump current and the cal conductance are constant, so each state is
//   v(t) = a + b (t - t0) + c1 exp(-k1 (t - t0)) + c2 exp(-k2 (t - t0)),
// and the coefficients of vctrl are passed to the oscillator, which integrates its phase over them.
module fanclk_pump (
  input  logic up,
  input  logic dn,
  input  logic cal,
  input  logic en,
  output real  vctrl,
  output int   seg_id,
  output real  seg_t0,
  output real  seg_a,
  output real  seg_b,
  output real  seg_c1,
  output real  seg_k1,
  output real  seg_c2,
  output real  seg_k2
);
  fanclk_params p ();

  // re-evaluation step of the vctrl-dependent currents while a pulse is on
  real step_s = 50e-12;
  // refresh of the observable vctrl
  real observe_s = 1e-9;

  real inner [0:5];
  real outer [0:5];
  real t0 = 0.0;

  function automatic real now_s();
    return $realtime * 1e-9;
  endfunction

  function automatic real outer_at(input real t);
    real dt;
    dt = t - t0;
    return outer[0] + outer[1] * dt + outer[2] * $exp(-outer[3] * dt) + outer[4] * $exp(-outer[5] * dt);
  endfunction

  function automatic real inner_at(input real t);
    real dt;
    dt = t - t0;
    return inner[0] + inner[1] * dt + inner[2] * $exp(-inner[3] * dt) + inner[4] * $exp(-inner[5] * dt);
  endfunction

  // new segment from the states at time t, for current i into vctrl and conductance g to vmid
  task automatic start_segment(input real t, input real v2, input real v1, input real i, input real g);
    real c1, c2, r, total, q, d, tau, dinf;
    real a00, a01, a10, a11, half, root, l1, l2, y2, y1, ay2, ay1, vinf;
    c1 = p.c1_f;
    c2 = p.c2_f + p.c_load_f;
    r = p.r_ohm;
    t0 = t;
    if (g == 0.0) begin
      total = c1 + c2;
      q = c2 * v2 + c1 * v1;
      d = v2 - v1;
      tau = r * c1 * c2 / total;
      dinf = i * tau / c2;
      outer = '{(q + c1 * dinf) / total, i / total, c1 * (d - dinf) / total, 1.0 / tau, 0.0, 0.0};
      inner = '{(q - c2 * dinf) / total, i / total, -c2 * (d - dinf) / total, 1.0 / tau, 0.0, 0.0};
    end else begin
      a00 = -(g + 1.0 / r) / c2;
      a01 = 1.0 / (r * c2);
      a10 = 1.0 / (r * c1);
      a11 = -1.0 / (r * c1);
      half = (a00 + a11) / 2.0;
      root = $sqrt(half * half - (a00 * a11 - a01 * a10));
      l1 = half + root;
      l2 = half - root;
      vinf = p.vmid + i / g;
      y2 = v2 - vinf;
      y1 = v1 - vinf;
      ay2 = a00 * y2 + a01 * y1;
      ay1 = a10 * y2 + a11 * y1;
      outer = '{vinf, 0.0, (ay2 - l2 * y2) / (l1 - l2), -l1, (l1 * y2 - ay2) / (l1 - l2), -l2};
      inner = '{vinf, 0.0, (ay1 - l2 * y1) / (l1 - l2), -l1, (l1 * y1 - ay1) / (l1 - l2), -l2};
    end
    seg_t0 = t0;
    seg_a = outer[0];
    seg_b = outer[1];
    seg_c1 = outer[2];
    seg_k1 = outer[3];
    seg_c2 = outer[4];
    seg_k2 = outer[5];
    seg_id = seg_id + 1;
  endtask

  // states held at time t and a new segment for the present inputs
  task automatic update();
    real t, v2, v1, i, g;
    t = now_s();
    v2 = outer_at(t);
    v1 = inner_at(t);
    i = 0.0;
    g = 0.0;
    if (en && cal)
      g = 1.0 / p.cal_ohm;
    else if (en) begin
      if (up) i = i + p.pump_at(1'b1, v2);
      if (dn) i = i - p.pump_at(1'b0, v2);
    end
    start_segment(t, v2, v1, i, g);
    vctrl = v2;
  endtask

  // preset of both states, for a loop started from a known control voltage
  task automatic preset(input real v);
    start_segment(now_s(), v, v, 0.0, 0.0);
    update();
  endtask

  initial begin
    seg_id = 0;
    start_segment(0.0, p.vmid, p.vmid, 0.0, 0.0);
    vctrl = p.vmid;
  end

  always @(up or dn or cal or en) update();

  // currents follow vctrl during a pulse
  always begin : stepping
    wait (en && !cal && (up || dn));
    #(step_s * 1e9);
    if (en && !cal && (up || dn)) update();
  end

  always begin : observing
    #(observe_s * 1e9);
    vctrl = outer_at(now_s());
  end

  // checks
  always @(seg_id) begin
    assert (vctrl == vctrl && vctrl > -0.05 && vctrl < p.vdd + 0.05)
      else $error("fanclk_pump: vctrl = %g V, outside the rails", vctrl);
    if (en === 1'b1) assert ((^{up, dn, cal}) !== 1'bx) else $error("fanclk_pump: unknown input");
  end
endmodule
