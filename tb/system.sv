`timescale 1ns / 1ps

// The logic and the loop model joined as on the chip, with a 50 MHz reference and the
// register port driven by tasks. Call the tasks from one process at a time.
module system;

    localparam real REF_HALF_PERIOD = 10.0;

    logic       ref_clk = 1'b0;
    logic       reset_n;
    logic [3:0] address = '0;
    logic [7:0] write_data = '0;
    logic       write_enable = 1'b0;
    logic       read_enable = 1'b0;
    wire  [7:0] read_data;

    wire        en;
    wire        cal;
    wire  [4:0] band;
    wire  [3:0] p;
    wire        s;
    wire        mon_en;
    wire        clk_out;
    wire        mon_clk;
    wire        late;
    wire        duty_en;
    wire        duty_pol;
    wire  [5:0] duty_code;
    wire        duty_cmp;

    always #(REF_HALF_PERIOD) ref_clk = ~ref_clk;

    // Reset is asserted at time zero, once every process waits on its edges.
    initial #0 reset_n = 1'b0;

    // the logic's own copies of its analog inputs, which a bench may force without touching the model
    wire core_mon_clk = mon_clk;
    wire core_late = late;
    wire core_duty_cmp = duty_cmp;

    fanclk_logic core (
        .ref_clk     (ref_clk),
        .reset_n     (reset_n),
        .address     (address),
        .write_data  (write_data),
        .write_enable(write_enable),
        .read_enable (read_enable),
        .read_data   (read_data),
        .en          (en),
        .cal         (cal),
        .band        (band),
        .p           (p),
        .s           (s),
        .mon_en      (mon_en),
        .mon_clk     (core_mon_clk),
        .late        (core_late),
        .duty_en     (duty_en),
        .duty_pol    (duty_pol),
        .duty_code   (duty_code),
        .duty_cmp    (core_duty_cmp)
    );

    fanclk_model model (
        .ref_clk (ref_clk),
        .en      (en),
        .cal     (cal),
        .band    (band),
        .p       (p),
        .s       (s),
        .mon_en  (mon_en),
        .clk_out (clk_out),
        .mon_clk (mon_clk),
        .late     (late),
        .duty_en  (duty_en),
        .duty_pol (duty_pol),
        .duty_code(duty_code),
        .duty_cmp (duty_cmp)
    );

    // register addresses
    localparam logic [3:0] CTRL = 4'd0;
    localparam logic [3:0] RATIO = 4'd1;
    localparam logic [3:0] STATUS = 4'd2;
    localparam logic [3:0] BAND = 4'd3;
    localparam logic [3:0] MON_COUNT_LOW = 4'd4;
    localparam logic [3:0] MON_COUNT_HIGH = 4'd5;
    localparam logic [3:0] MON_TOL = 4'd6;
    localparam logic [3:0] DUTY = 4'd7;
    localparam logic [3:0] DUTY_TOL = 4'd8;

    // CTRL bits
    localparam logic [7:0] ENABLE = 8'h01;
    localparam logic [7:0] AUTO_RECAL = 8'h02;
    localparam logic [7:0] MON_EN = 8'h04;
    localparam logic [7:0] FLUSH = 8'h08;
    localparam logic [7:0] DUTY_EN = 8'h10;

    // STATUS bits
    localparam int LOCK_BIT = 0;
    localparam int LOL_BIT = 1;
    localparam int CAL_FAIL_BIT = 2;
    localparam int FREQ_FAULT_BIT = 3;
    localparam int BUSY_BIT = 4;
    localparam int ERR_BIT = 5;
    localparam int DUTY_FAULT_BIT = 6;

    // port cycles start and end on the falling edge, half a period from the sampling edge
    task automatic write_register(input logic [3:0] where, input logic [7:0] value);
        @(negedge ref_clk);
        address = where;
        write_data = value;
        write_enable = 1'b1;
        @(negedge ref_clk);
        write_enable = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] where, output logic [7:0] value);
        @(negedge ref_clk);
        address = where;
        read_enable = 1'b1;
        @(negedge ref_clk);
        read_enable = 1'b0;
        value = read_data;
    endtask

    task automatic read_mon_count(output logic [10:0] count);
        logic [7:0] low;
        logic [7:0] high;
        read_register(MON_COUNT_LOW, low);
        read_register(MON_COUNT_HIGH, high);
        count = {high[2:0], low};
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge ref_clk);
    endtask

    // Reset is held for four cycles. The task returns once the logic's own release has passed
    // its synchroniser, so that a register write can follow at once. The loop model keeps its state.
    task automatic apply_reset();
        reset_n = 1'b0;
        write_enable = 1'b0;
        read_enable = 1'b0;
        wait_cycles(4);
        @(negedge ref_clk);
        reset_n = 1'b1;
        wait_cycles(3);
    endtask

    // oscillator frequency as a multiple of the nominal model's
    task automatic set_scale(input real value);
        model.vco.scale = value;
    endtask

    // extra delay of clk_out's falling edge in seconds, or of its rising edge when negative
    task automatic set_clk_out_skew(input real seconds);
        model.clk_out_skew_s = seconds;
    endtask

    // comparator offset of the duty-cycle monitor in volts
    task automatic set_duty_offset(input real volts);
        model.dutymon.offset_v = volts;
    endtask

    // Waits for lock to be asserted, up to a number of reference cycles, and returns the cycles
    // taken or -1. A lock still held from before a write counts only once it has dropped.
    task automatic wait_lock(input int most, output int cycles);
        logic dropped;
        dropped = 1'b0;
        cycles = -1;
        for (int cycle = 1; cycle <= most; cycle++) begin
            @(posedge ref_clk);
            dropped |= core.lock !== 1'b1;
            if (dropped && core.lock === 1'b1) begin
                cycles = cycle;
                break;
            end
        end
    endtask

endmodule
