`timescale 1ns / 1ps

module sequencer (
    input  logic       clock,
    input  logic       reset_n,

    // register block
    input  logic       enable,
    input  logic       auto_recal,
    input  logic [4:0] ratio,
    input  logic       ratio_written,
    output logic       lol_set,
    output logic       cal_fail_set,
    output logic       busy,

    // band search
    output logic       search_start,
    output logic       search_abort,
    output logic [4:0] search_ratio,
    input  logic       search_done,
    input  logic [4:0] search_band,
    input  logic       search_fail,

    // band table
    output logic       table_write,
    output logic [4:0] table_write_ratio,
    output logic [4:0] table_write_band,
    output logic       table_invalidate,
    input  logic       table_valid,
    input  logic [4:0] table_band,

    // lock detector and monitor
    input  logic       lock,
    input  logic       lock_lost,
    output logic       detector_clear,
    output logic       loop_closed,
    output logic       monitor_restart,

    // towards the analog top
    output logic       bias_enable,
    output logic       cal,
    output logic       searching,
    output logic [4:0] applied_ratio,
    output logic [4:0] band
);

    localparam int BIAS_CYCLES = 64;
    localparam int LOCK_TIMEOUT = 128;
    localparam logic [4:0] FIRST_RATIO = 5'd10;
    localparam logic [4:0] LAST_RATIO = 5'd20;

    typedef enum logic [2:0] {
        OFF,
        BIAS,
        FILL,
        SEARCH,
        CLOSED,
        LOCKED,
        FAILED
    } state_t;

    state_t     state;
    logic [6:0] timer;
    logic [1:0] timeouts;
    logic [4:0] fill_ratio;
    logic [4:0] closed_band;

    // events
    logic timeout;
    logic loss;
    logic apply;

    assign loop_closed = state == CLOSED || state == LOCKED;
    assign searching = state == FILL || state == SEARCH;
    assign timeout = state == CLOSED && !lock && timer == 7'(LOCK_TIMEOUT - 1);
    assign loss = timeout || (state == LOCKED && lock_lost);
    assign apply = ratio_written && (loop_closed || state == FAILED);

    assign detector_clear = !loop_closed || apply;
    assign monitor_restart = apply || loss;
    assign search_abort = !enable;
    assign busy = state == BIAS || searching || state == CLOSED;
    assign bias_enable = state != OFF;
    assign cal = !loop_closed;
    assign band = searching ? search_band : closed_band;

    // the entry of the ratio in use: written back at lock, dropped at a loss
    assign table_write_ratio = state == FILL ? fill_ratio : applied_ratio;
    assign table_write = (searching && search_done) || (state == CLOSED && lock);
    assign table_write_band = searching ? search_band : closed_band;
    assign table_invalidate = loss;

    // an entry written in this cycle is already the one to use
    logic       entry_valid;
    logic [4:0] entry_band;
    logic       entry_written;

    assign entry_written = table_write && table_write_ratio == ratio;
    assign entry_valid = table_valid || entry_written;
    assign entry_band = entry_written ? table_write_band : table_band;

    // a ratio from the table closes the loop at once, otherwise its band is searched first
    task automatic close_at_ratio();
        applied_ratio <= ratio;
        if (entry_valid) begin
            closed_band <= entry_band;
            timer <= '0;
            state <= CLOSED;
        end else begin
            search_start <= 1'b1;
            search_ratio <= ratio;
            state <= SEARCH;
        end
    endtask

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state <= OFF;
            timer <= '0;
            timeouts <= '0;
            fill_ratio <= FIRST_RATIO;
            applied_ratio <= FIRST_RATIO;
            closed_band <= 5'd16;
            search_start <= 1'b0;
            search_ratio <= FIRST_RATIO;
            lol_set <= 1'b0;
            cal_fail_set <= 1'b0;
        end else begin
            search_start <= 1'b0;
            lol_set <= 1'b0;
            cal_fail_set <= searching && search_done && search_fail;
            timer <= timer + 7'd1;

            if (ratio_written || (state == CLOSED && lock))
                timeouts <= '0;

            if (!enable) begin
                state <= OFF;
            end else begin
                case (state)
                    OFF: begin
                        timer <= '0;
                        timeouts <= '0;
                        state <= BIAS;
                    end

                    BIAS:
                        if (timer == 7'(BIAS_CYCLES - 1)) begin
                            fill_ratio <= FIRST_RATIO;
                            search_start <= 1'b1;
                            search_ratio <= FIRST_RATIO;
                            state <= FILL;
                        end

                    // a RATIO write only stores the ratio until every entry is searched
                    FILL:
                        if (search_done && !search_start) begin
                            if (fill_ratio == LAST_RATIO) begin
                                close_at_ratio();
                            end else begin
                                fill_ratio <= fill_ratio + 5'd1;
                                search_start <= 1'b1;
                                search_ratio <= fill_ratio + 5'd1;
                            end
                        end

                    SEARCH:
                        if (ratio_written) begin
                            applied_ratio <= ratio;
                            search_start <= 1'b1;
                            search_ratio <= ratio;
                        end else if (search_done && !search_start) begin
                            closed_band <= search_band;
                            timer <= '0;
                            state <= CLOSED;
                        end

                    CLOSED, LOCKED:
                        if (apply) begin
                            close_at_ratio();
                        end else if (state == CLOSED && lock) begin
                            state <= LOCKED;
                        end else if (loss) begin
                            lol_set <= 1'b1;
                            if (timeout && timeouts != 2'd0) begin
                                cal_fail_set <= 1'b1;
                                state <= FAILED;
                            end else if (auto_recal) begin
                                fill_ratio <= FIRST_RATIO;
                                search_start <= 1'b1;
                                search_ratio <= FIRST_RATIO;
                                state <= FILL;
                            end else begin
                                timer <= '0;
                                state <= CLOSED;
                            end
                            if (timeout)
                                timeouts <= timeouts + 2'd1;
                        end

                    FAILED:
                        if (apply)
                            close_at_ratio();

                    default: state <= OFF;
                endcase
            end
        end

endmodule
