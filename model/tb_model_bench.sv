`timescale 1ns / 1fs

// scenarios of the model bench, around the logic and the loop model in system
//   +plan=PATH   lines "dr3 RATIO SCALE", "drift SCALE" and "far_edge BAND SEARCH_SCALE SCALE VCTRL"
//   +log=PATH    events for measure/model.py: case, write, div, lock, vctrl, search, start, band, monitor, end
// monitor lines give the ratio, the count read, and the ring edges and the time that they span over
// the monitor's last window
module tb_model_bench;
  system sys ();

  localparam int START_CYCLES = 4000;
  localparam int LOCK_CYCLES = 1000;
  localparam int SETTLE_CYCLES = 100;
  localparam int RELOCK_CYCLES = 400;
  localparam int SEARCH_RELOCK_CYCLES = 600;
  localparam int WINDOW_CYCLES = 256;
  localparam real RAMP_STEP = 0.002;
  localparam int RAMP_CYCLES = 10;
  localparam int RECOVERY_CYCLES = 4000;

  int log;
  bit logging = 1'b0;
  int dr3_ratios [$];
  real dr3_scales [$];
  real drift_scales [$];
  int far_band = -1;
  real far_search_scale, far_scale, far_start;

  // ring edges, counted with the time of the last one, for the true frequency
  longint ring_edges = 0;
  realtime last_ring_edge = 0;
  always @(posedge sys.model.ring) begin
    ring_edges++;
    last_ring_edge = $realtime;
  end

  // span of the monitor's last window, sampled where the monitor samples its count
  longint window_edges [0:1] = '{0, 0};
  realtime window_time [0:1] = '{0, 0};
  always @(posedge sys.ref_clk)
    if (sys.core.monitor.counting !== 1'b1 || sys.core.monitor.cycle == 8'd255) begin
      window_edges[0] = window_edges[1];
      window_time[0] = window_time[1];
      window_edges[1] = ring_edges;
      window_time[1] = last_ring_edge;
    end

  always @(posedge sys.model.div) if (logging) $fdisplay(log, "div %.6f", $realtime);
  always @(sys.band) if (log != 0 && !$isunknown(sys.band)) $fdisplay(log, "band %0d", sys.band);
  always @(sys.core.lock) if (logging) $fdisplay(log, "lock %.6f %0d", $realtime, sys.core.lock === 1'b1);
  always @(posedge sys.ref_clk) if (logging) $fdisplay(log, "vctrl %.6f %.6f", $realtime, sys.model.vctrl);

  // searches begun since the last write, a refill counting eleven
  int searches = 0;
  always @(posedge sys.ref_clk)
    if (sys.core.search_start === 1'b1) begin
      searches++;
      if (logging) $fdisplay(log, "search %.6f", $realtime);
    end

  task automatic read_plan();
    string path, kind;
    int file, ratio, found;
    real value;
    if (!$value$plusargs("plan=%s", path)) $fatal(1, "tb_model_bench needs +plan");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot read %s", path);
    while (!$feof(file)) begin
      found = $fscanf(file, "%s", kind);
      if (found != 1) break;
      if (kind == "dr3") begin
        found = $fscanf(file, "%d %f", ratio, value);
        if (found != 2) $fatal(1, "%s: a dr3 line needs a ratio and a scale", path);
        dr3_ratios.push_back(ratio);
        dr3_scales.push_back(value);
      end else if (kind == "drift") begin
        found = $fscanf(file, "%f", value);
        if (found != 1) $fatal(1, "%s: a drift line needs a scale", path);
        drift_scales.push_back(value);
      end else if (kind == "far_edge") begin
        found = $fscanf(file, "%d %f %f %f", far_band, far_search_scale, far_scale, far_start);
        if (found != 4) $fatal(1, "%s: a far_edge line needs a band, two scales and a control voltage", path);
      end else
        $fatal(1, "%s: unknown line %s", path, kind);
    end
    $fclose(file);
  endtask

  task automatic begin_case(input string name);
    $fdisplay(log, "case %s", name);
    logging = 1'b1;
  endtask

  task automatic end_case();
    logging = 1'b0;
    $fdisplay(log, "end %.6f", $realtime);
  endtask

  // the ratio takes effect at the rising edge inside the write cycle, half a period before it ends
  task automatic write_ratio(input int ratio);
    sys.write_register(sys.RATIO, 8'(ratio));
    searches = 0;
    $fdisplay(log, "write %.6f %0d", $realtime - sys.REF_HALF_PERIOD, ratio);
  endtask

  task automatic step_and_watch(input string name, input int ratio, input int cycles);
    begin_case(name);
    write_ratio(ratio);
    sys.wait_cycles(cycles);
    end_case();
  endtask

  task automatic settle_at(input int ratio);
    int cycles;
    write_ratio(ratio);
    sys.wait_lock(LOCK_CYCLES, cycles);
    sys.wait_cycles(SETTLE_CYCLES);
  endtask

  // a fresh logic with the table filled at ratio 16
  task automatic cold_start(input logic [7:0] control);
    int cycles;
    sys.apply_reset();
    sys.write_register(sys.RATIO, 8'd16);
    sys.write_register(sys.CTRL, control | sys.ENABLE);
    sys.wait_lock(START_CYCLES, cycles);
    $fdisplay(log, "cold_start %.6f %0d", $realtime, cycles);
    sys.wait_cycles(SETTLE_CYCLES);
  endtask

  // temperature moves slowly against the loop, so the scale moves in 0.2% steps, each a phase error of
  // about 0.1 ns; the cycles out of lock and the span of vctrl are kept over the ramp and its settling
  int ramp_losses;
  real ramp_low, ramp_high;
  task automatic ramp_cycles(input int cycles);
    repeat (cycles) begin
      @(posedge sys.ref_clk);
      if (sys.core.lock !== 1'b1) ramp_losses++;
      if (sys.model.vctrl < ramp_low) ramp_low = sys.model.vctrl;
      if (sys.model.vctrl > ramp_high) ramp_high = sys.model.vctrl;
    end
  endtask

  task automatic ramp_scale(input real target);
    real start;
    int steps;
    ramp_losses = 0;
    ramp_low = sys.model.vctrl;
    ramp_high = sys.model.vctrl;
    start = sys.model.vco.scale;
    steps = $rtoi((target > start ? target - start : start - target) / RAMP_STEP) + 1;
    for (int index = 1; index <= steps; index++) begin
      sys.set_scale(start + (target - start) * index / steps);
      ramp_cycles(RAMP_CYCLES);
    end
    ramp_cycles(SETTLE_CYCLES);
  endtask

  // a case that has not relocked must still end in lock, after a refill if need be, and never wait
  task automatic watch_recovery(input string name);
    int cycles;
    cycles = 0;
    while (cycles < RECOVERY_CYCLES && !(sys.core.lock === 1'b1 && sys.core.busy === 1'b0)) begin
      @(posedge sys.ref_clk);
      cycles++;
    end
    $fdisplay(log, "recovered %s %.6f %0d %0d %0d", name, $realtime, sys.core.lock === 1'b1,
              sys.core.busy === 1'b1, searches);
  endtask

  task automatic monitor_at(input int ratio);
    logic [10:0] count;
    longint edges;
    realtime span;
    int cycles;
    write_ratio(ratio);
    sys.wait_lock(LOCK_CYCLES, cycles);
    // the window that the write restarted may straddle the relock; the next one lies in lock
    sys.wait_cycles(2 * WINDOW_CYCLES + 8);
    edges = window_edges[1] - window_edges[0];
    span = window_time[1] - window_time[0];
    sys.read_mon_count(count);
    $fdisplay(log, "monitor %0d %0d %0d %.6f %0d", ratio, count, edges, span, cycles);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("log=%s", path)) $fatal(1, "tb_model_bench needs +log");
    log = $fopen(path, "w");
    if (log == 0) $fatal(1, "cannot write %s", path);
    read_plan();
    $fdisplay(log, "corner %s", sys.model.pump.p.corner);

    // cold start at 16 fills every entry, then the first step to 20 uses the table
    cold_start(sys.AUTO_RECAL);
    step_and_watch("relock_16_20", 20, RELOCK_CYCLES);

    // monitor reading at every ratio, each read a window after the one that straddles the relock
    sys.write_register(sys.CTRL, sys.ENABLE | sys.AUTO_RECAL | sys.MON_EN);
    for (int ratio = 10; ratio <= 20; ratio++)
      monitor_at(ratio);

    // entry 20 flushed, so the step from 10 searches
    sys.write_register(sys.CTRL, sys.ENABLE | sys.AUTO_RECAL);
    settle_at(10);
    sys.write_register(sys.CTRL, sys.ENABLE | sys.AUTO_RECAL | sys.FLUSH);
    step_and_watch("relock_10_20", 20, SEARCH_RELOCK_CYCLES);

    // target placed across one band step by the ring's scale, each case a flush and a search
    for (int index = 0; index < dr3_ratios.size(); index++) begin
      sys.write_register(sys.CTRL, sys.ENABLE | sys.FLUSH);
      sys.set_scale(dr3_scales[index]);
      step_and_watch($sformatf("dr3_%0d_%0d", dr3_ratios[index], index), dr3_ratios[index], RELOCK_CYCLES);
    end
    sys.set_scale(1.0);

    // table filled, ring drifted, then a step from 16 to 20 on the drifted entries
    foreach (drift_scales[index]) begin
      cold_start(sys.AUTO_RECAL);
      ramp_scale(drift_scales[index]);
      $fdisplay(log, "drifted %.6f %0d %0d %.6f %.6f", $realtime, sys.core.lock === 1'b1, ramp_losses,
                ramp_low, ramp_high);
      step_and_watch($sformatf("drift_%0d", index), 20, RELOCK_CYCLES);
      watch_recovery($sformatf("drift_%0d", index));
      sys.set_scale(1.0);
    end

    // Table step from the far edge of the window. The band for 20 is found by a search at a scale
    // that makes it the nearest, the loop waits at 16, and the step then sets the scale that puts
    // the lock point at the window edge and presets vctrl to the other edge.
    if (far_band < 0) $fatal(1, "the plan has no far_edge line");
    sys.write_register(sys.CTRL, sys.ENABLE | sys.FLUSH);
    settle_at(16);
    sys.set_scale(far_search_scale);
    settle_at(20);
    sys.set_scale(1.0);
    settle_at(16);
    sys.write_register(sys.CTRL, sys.ENABLE | sys.AUTO_RECAL);
    begin_case("relock_far_edge");
    write_ratio(20);
    // the new band is driven on a falling edge a cycle or two after the write
    for (int edges = 0; edges < 4 && sys.band !== 5'(far_band); edges++) begin
      @(negedge sys.ref_clk);
      #0.1;
    end
    sys.set_scale(far_scale);
    sys.model.pump.preset(far_start);
    $fdisplay(log, "start %0d %.6f", sys.band, sys.model.vctrl);
    sys.wait_cycles(RELOCK_CYCLES - 2);
    end_case();
    sys.set_scale(1.0);

    $fdisplay(log, "done %.6f", $realtime);
    $fflush(log);
    $finish;
  end
endmodule
