`timescale 1ns / 1fs

// supply drop in lock around the logic and the loop model in system
//   +pushing=K +drop_v=V +fall_ns=T +settle=CYCLES +watch=CYCLES +log=PATH
// The log holds band, lock, cal, div and ref lines (a ref line gives late and vctrl at that edge),
// the drop's start and end, and the status read at the end.
module tb_supply_drop;
  system sys ();

  localparam int START_CYCLES = 4000;
  localparam int BEFORE_CYCLES = 20;
  localparam int FALL_STEPS = 100;

  int log;
  bit logging = 1'b0;

  always @(posedge sys.model.div) if (logging) $fdisplay(log, "div %.6f", $realtime);
  always @(sys.band) if (log != 0 && !$isunknown(sys.band)) $fdisplay(log, "band %0d", sys.band);
  always @(sys.core.lock) if (logging) $fdisplay(log, "lock %.6f %0d", $realtime, sys.core.lock === 1'b1);
  always @(sys.cal) if (logging) $fdisplay(log, "cal %.6f %0d", $realtime, sys.cal === 1'b1);
  always @(posedge sys.ref_clk)
    if (logging) $fdisplay(log, "ref %.6f %0d %.6f", $realtime, sys.model.late === 1'b1, sys.model.vctrl);

  initial begin
    string path;
    real pushing, drop_v, fall_ns, start_v;
    int settle, watch, cycles;
    logic [7:0] status;

    if (!($value$plusargs("pushing=%f", pushing) && $value$plusargs("drop_v=%f", drop_v)
          && $value$plusargs("fall_ns=%f", fall_ns) && $value$plusargs("settle=%d", settle)
          && $value$plusargs("watch=%d", watch) && $value$plusargs("log=%s", path)))
      $fatal(1, "tb_supply_drop needs +pushing +drop_v +fall_ns +settle +watch +log");
    log = $fopen(path, "w");
    if (log == 0) $fatal(1, "cannot write %s", path);
    $fdisplay(log, "corner %s", sys.model.vco.p.corner);
    sys.model.vco.pushing_per_v = pushing;

    // Normal start straight to ratio 20, the table filled on the way. auto_recal is left clear, so
    // the loop stays closed after a loss of lock and the whole response is seen; a loss sets lol
    // either way.
    sys.apply_reset();
    sys.write_register(sys.RATIO, 8'd20);
    sys.write_register(sys.CTRL, sys.ENABLE);
    sys.wait_lock(START_CYCLES, cycles);
    $fdisplay(log, "locked %.6f %0d", $realtime, cycles);
    sys.wait_cycles(settle - BEFORE_CYCLES);
    logging = 1'b1;
    $fdisplay(log, "lock %.6f %0d", $realtime, sys.core.lock === 1'b1);
    sys.wait_cycles(BEFORE_CYCLES);

    // linear fall in equal steps, then held
    start_v = sys.model.supply;
    $fdisplay(log, "drop %.6f %.6f %.6f", $realtime, start_v, pushing);
    for (int step = 1; step <= FALL_STEPS; step++) begin
      #(fall_ns / FALL_STEPS);
      sys.model.supply = start_v - drop_v * step / FALL_STEPS;
    end
    $fdisplay(log, "dropped %.6f %.6f", $realtime, sys.model.supply);

    sys.wait_cycles(watch);
    sys.read_register(sys.STATUS, status);
    $fdisplay(log, "status %.6f %0d %0d", $realtime, status[sys.LOCK_BIT], status[sys.LOL_BIT]);
    $fdisplay(log, "end %.6f", $realtime);
    $fflush(log);
    $finish;
  end
endmodule
