`timescale 1ns / 1ps

module fanclk_logic (
    input  logic       ref_clk,
    input  logic       reset_n,

    // register port
    input  logic [3:0] address,
    input  logic [7:0] write_data,
    input  logic       write_enable,
    input  logic       read_enable,
    output logic [7:0] read_data,

    // analog top
    output logic       en,
    output logic       cal,
    output logic [4:0] band,
    output logic [3:0] p,
    output logic       s,
    output logic       mon_en,
    input  logic       mon_clk,
    input  logic       late,
    output logic       duty_en,
    output logic       duty_pol,
    output logic [5:0] duty_code,
    input  logic       duty_cmp
);

    // resets
    logic ref_reset_n;
    logic mon_reset_n;

    reset_sync ref_reset (
        .clock         (ref_clk),
        .reset_n       (reset_n),
        .synced_reset_n(ref_reset_n)
    );

    reset_sync mon_reset (
        .clock         (mon_clk),
        .reset_n       (reset_n),
        .synced_reset_n(mon_reset_n)
    );

    // register block
    logic        enable;
    logic        auto_recal;
    logic        mon_enable;
    logic        flush;
    logic [4:0]  ratio;
    logic        ratio_written;
    logic [7:0]  mon_tolerance;
    logic        lock;
    logic        busy;
    logic        lol_set;
    logic        cal_fail_set;
    logic        freq_fault_set;
    logic [4:0]  next_band;
    logic [10:0] mon_count;
    logic        duty_enable;
    logic [6:0]  duty_tolerance;
    logic        duty_fault_set;
    logic        duty_valid;
    logic [6:0]  duty_reading;

    registers registers (
        .clock         (ref_clk),
        .reset_n       (ref_reset_n),
        .address       (address),
        .write_data    (write_data),
        .write_enable  (write_enable),
        .read_enable   (read_enable),
        .read_data     (read_data),
        .enable        (enable),
        .auto_recal    (auto_recal),
        .mon_enable    (mon_enable),
        .flush         (flush),
        .ratio         (ratio),
        .ratio_written (ratio_written),
        .mon_tolerance (mon_tolerance),
        .lock          (lock),
        .busy          (busy),
        .lol_set       (lol_set),
        .cal_fail_set  (cal_fail_set),
        .freq_fault_set(freq_fault_set),
        .band          (band),
        .mon_count     (mon_count),
        .duty_enable   (duty_enable),
        .duty_tolerance(duty_tolerance),
        .duty_fault_set(duty_fault_set),
        .duty_valid    (duty_valid),
        .duty_reading  (duty_reading)
    );

    // sequencer
    logic       search_start;
    logic       search_abort;
    logic [4:0] search_ratio;
    logic       search_done;
    logic [4:0] search_band;
    logic       search_fail;
    logic       table_write;
    logic [4:0] table_write_ratio;
    logic [4:0] table_write_band;
    logic       table_invalidate;
    logic       table_valid;
    logic [4:0] table_band;
    logic       lock_lost;
    logic       detector_clear;
    logic       loop_closed;
    logic       monitor_restart;
    logic       bias_enable;
    logic       next_cal;
    logic       searching;
    logic [4:0] applied_ratio;

    sequencer control (
        .clock            (ref_clk),
        .reset_n          (ref_reset_n),
        .enable           (enable),
        .auto_recal       (auto_recal),
        .ratio            (ratio),
        .ratio_written    (ratio_written),
        .lol_set          (lol_set),
        .cal_fail_set     (cal_fail_set),
        .busy             (busy),
        .search_start     (search_start),
        .search_abort     (search_abort),
        .search_ratio     (search_ratio),
        .search_done      (search_done),
        .search_band      (search_band),
        .search_fail      (search_fail),
        .table_write      (table_write),
        .table_write_ratio(table_write_ratio),
        .table_write_band (table_write_band),
        .table_invalidate (table_invalidate),
        .table_valid      (table_valid),
        .table_band       (table_band),
        .lock             (lock),
        .lock_lost        (lock_lost),
        .detector_clear   (detector_clear),
        .loop_closed      (loop_closed),
        .monitor_restart  (monitor_restart),
        .bias_enable      (bias_enable),
        .cal              (next_cal),
        .searching        (searching),
        .applied_ratio    (applied_ratio),
        .band             (next_band)
    );

    // band search on its own counter
    logic [8:0] search_count;

    clock_counter #(.WIDTH(9)) search_counter (
        .count_clock  (mon_clk),
        .count_reset_n(mon_reset_n),
        .clock        (ref_clk),
        .reset_n      (ref_reset_n),
        .count        (search_count)
    );

    band_search search (
        .clock  (ref_clk),
        .reset_n(ref_reset_n),
        .start  (search_start),
        .abort  (search_abort),
        .ratio  (search_ratio),
        .count  (search_count),
        .band   (search_band),
        .done   (search_done),
        .fail   (search_fail)
    );

    // band table
    band_table band_store (
        .clock           (ref_clk),
        .reset_n         (ref_reset_n),
        .flush           (flush),
        .write           (table_write),
        .write_ratio     (table_write_ratio),
        .write_band      (table_write_band),
        .invalidate      (table_invalidate),
        .invalidate_ratio(applied_ratio),
        .read_ratio      (ratio),
        .read_valid      (table_valid),
        .read_band       (table_band)
    );

    // lock
    lock_detector detector (
        .clock  (ref_clk),
        .reset_n(ref_reset_n),
        .clear  (detector_clear),
        .late   (late),
        .lock   (lock),
        .lost   (lock_lost)
    );

    // frequency monitor on its own counter
    logic [10:0] monitor_count;

    clock_counter #(.WIDTH(11)) monitor_counter (
        .count_clock  (mon_clk),
        .count_reset_n(mon_reset_n),
        .clock        (ref_clk),
        .reset_n      (ref_reset_n),
        .count        (monitor_count)
    );

    freq_monitor monitor (
        .clock     (ref_clk),
        .reset_n   (ref_reset_n),
        .run       (mon_enable && loop_closed),
        .restart   (monitor_restart),
        .lock      (lock),
        .ratio     (applied_ratio),
        .tolerance (mon_tolerance),
        .count     (monitor_count),
        .last_count(mon_count),
        .fault     (freq_fault_set)
    );

    // duty-cycle monitor, in lock only
    logic duty_active;

    duty_monitor duty (
        .clock    (ref_clk),
        .reset_n  (ref_reset_n),
        .enable   (duty_enable),
        .run      (duty_enable && loop_closed && lock),
        .restart  (monitor_restart),
        .tolerance(duty_tolerance),
        .active   (duty_active),
        .pol      (duty_pol),
        .code     (duty_code),
        .cmp      (duty_cmp),
        .reading  (duty_reading),
        .valid    (duty_valid),
        .fault    (duty_fault_set)
    );

    // Every analog input except duty_pol and duty_code changes on the falling edge of ref, half
    // a period from the divider's reload in lock. duty_en falls on the same edge as cal rises.
    always_ff @(negedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) begin
            en <= 1'b0;
            cal <= 1'b1;
            band <= 5'd16;
            p <= 4'd5;
            s <= 1'b0;
            mon_en <= 1'b0;
            duty_en <= 1'b0;
        end else begin
            en <= bias_enable;
            cal <= next_cal;
            band <= next_band;
            p <= applied_ratio[4:1];
            s <= applied_ratio[0];
            mon_en <= mon_enable || searching;
            duty_en <= duty_active && loop_closed;
        end

endmodule
