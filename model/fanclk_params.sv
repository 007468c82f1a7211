// Parameter set of the block models. A bench selects a fitted file with
// +define+FANCLK_PARAMS="path"; without it the first-cut nominal file is read.
module fanclk_params;
  localparam int BANDS = 32;
  localparam int OSC_POINTS = 9;
  localparam int PUMP_POINTS = 25;

`ifdef FANCLK_PARAMS
`include `FANCLK_PARAMS
`else
`include "fanclk_nominal.svh"
`endif

  // oscillator frequency, linear in vctrl between the fitted points and beyond the ends
  function automatic real osc_hz_at(input int band, input real v);
    int i;
    i = 1;
    while (i < OSC_POINTS - 1 && v > osc_v[i]) i++;
    return osc_hz[band][i - 1] + (osc_hz[band][i] - osc_hz[band][i - 1]) * (v - osc_v[i - 1]) / (osc_v[i] - osc_v[i - 1]);
  endfunction

  // pump currents, held at the end values outside the sweep
  function automatic real pump_at(input bit up, input real v);
    int i;
    real low, high;
    if (v <= pump_v[0]) return up ? pump_up_a[0] : pump_dn_a[0];
    if (v >= pump_v[PUMP_POINTS - 1]) return up ? pump_up_a[PUMP_POINTS - 1] : pump_dn_a[PUMP_POINTS - 1];
    i = 1;
    while (i < PUMP_POINTS - 1 && v > pump_v[i]) i++;
    low = up ? pump_up_a[i - 1] : pump_dn_a[i - 1];
    high = up ? pump_up_a[i] : pump_dn_a[i];
    return low + (high - low) * (v - pump_v[i - 1]) / (pump_v[i] - pump_v[i - 1]);
  endfunction
endmodule
