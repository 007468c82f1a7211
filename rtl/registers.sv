`timescale 1ns / 1ps

module registers (
    input  logic        clock,
    input  logic        reset_n,

    // port
    input  logic [3:0]  address,
    input  logic [7:0]  write_data,
    input  logic        write_enable,
    input  logic        read_enable,
    output logic [7:0]  read_data,

    // control
    output logic        enable,
    output logic        auto_recal,
    output logic        mon_enable,
    output logic        flush,
    output logic [4:0]  ratio,
    output logic        ratio_written,
    output logic [7:0]  mon_tolerance,
    output logic        duty_enable,
    output logic [6:0]  duty_tolerance,

    // status
    input  logic        lock,
    input  logic        busy,
    input  logic        lol_set,
    input  logic        cal_fail_set,
    input  logic        freq_fault_set,
    input  logic [4:0]  band,
    input  logic [10:0] mon_count,
    input  logic        duty_fault_set,
    input  logic        duty_valid,
    input  logic [6:0]  duty_reading
);

    localparam logic [3:0] CTRL = 4'd0;
    localparam logic [3:0] RATIO = 4'd1;
    localparam logic [3:0] STATUS = 4'd2;
    localparam logic [3:0] BAND = 4'd3;
    localparam logic [3:0] MON_COUNT_LOW = 4'd4;
    localparam logic [3:0] MON_COUNT_HIGH = 4'd5;
    localparam logic [3:0] MON_TOL = 4'd6;
    localparam logic [3:0] DUTY = 4'd7;
    localparam logic [3:0] DUTY_TOL = 4'd8;

    localparam logic [4:0] RESET_RATIO = 5'd10;
    localparam logic [7:0] RESET_TOLERANCE = 8'd6;
    localparam logic [6:0] RESET_DUTY_TOLERANCE = 7'd6;

    logic lol;
    logic cal_fail;
    logic freq_fault;
    logic err;
    logic duty_fault;

    // MON_COUNT read in two halves
    logic [10:0] held_count;
    logic        high_pending;
    logic        low_pending;

    logic write_ok;
    logic ratio_ok;
    logic [7:0] status;

    assign ratio_ok = write_data >= 8'd10 && write_data <= 8'd20;
    assign write_ok = address == CTRL || address == STATUS || address == MON_TOL || address == DUTY_TOL
                      || (address == RATIO && ratio_ok);
    assign status = {1'b0, duty_fault, err, busy, freq_fault, cal_fail, lol, lock};

    // writes
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            enable <= 1'b0;
            auto_recal <= 1'b0;
            mon_enable <= 1'b0;
            flush <= 1'b0;
            ratio <= RESET_RATIO;
            ratio_written <= 1'b0;
            mon_tolerance <= RESET_TOLERANCE;
            duty_enable <= 1'b0;
            duty_tolerance <= RESET_DUTY_TOLERANCE;
        end else begin
            flush <= 1'b0;
            ratio_written <= 1'b0;

            if (write_enable)
                case (address)
                    CTRL: begin
                        enable <= write_data[0];
                        auto_recal <= write_data[1];
                        mon_enable <= write_data[2];
                        flush <= write_data[3];
                        duty_enable <= write_data[4];
                    end
                    RATIO:
                        if (ratio_ok) begin
                            ratio <= write_data[4:0];
                            ratio_written <= 1'b1;
                        end
                    MON_TOL: mon_tolerance <= write_data;
                    DUTY_TOL: duty_tolerance <= write_data[6:0];
                    default: ;
                endcase
        end

    // sticky status, write 1 to clear; a new event wins over a clear in the same cycle
    logic clear_write;
    assign clear_write = write_enable && address == STATUS;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            lol <= 1'b0;
            cal_fail <= 1'b0;
            freq_fault <= 1'b0;
            err <= 1'b0;
            duty_fault <= 1'b0;
        end else begin
            lol <= lol_set || (lol && !(clear_write && write_data[1]));
            cal_fail <= cal_fail_set || (cal_fail && !(clear_write && write_data[2]));
            freq_fault <= freq_fault_set || (freq_fault && !(clear_write && write_data[3]));
            err <= (write_enable && !write_ok) || (err && !(clear_write && write_data[5]));
            duty_fault <= duty_fault_set || (duty_fault && !(clear_write && write_data[6]));
        end

    // reads
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            read_data <= '0;
            held_count <= '0;
            high_pending <= 1'b0;
            low_pending <= 1'b0;
        end else if (read_enable) begin
            read_data <= '0;
            case (address)
                CTRL: read_data <= {3'b000, duty_enable, 1'b0, mon_enable, auto_recal, enable};
                RATIO: read_data <= {3'b000, ratio};
                STATUS: read_data <= status;
                BAND: read_data <= {3'b000, band};
                MON_COUNT_LOW:
                    if (low_pending) begin
                        read_data <= held_count[7:0];
                        low_pending <= 1'b0;
                    end else begin
                        read_data <= mon_count[7:0];
                        held_count <= mon_count;
                        high_pending <= 1'b1;
                    end
                MON_COUNT_HIGH:
                    if (high_pending) begin
                        read_data <= {5'b00000, held_count[10:8]};
                        high_pending <= 1'b0;
                    end else begin
                        read_data <= {5'b00000, mon_count[10:8]};
                        held_count <= mon_count;
                        low_pending <= 1'b1;
                    end
                MON_TOL: read_data <= mon_tolerance;
                DUTY: read_data <= {duty_valid, duty_reading};
                DUTY_TOL: read_data <= {1'b0, duty_tolerance};
                default: ;
            endcase
        end

endmodule
