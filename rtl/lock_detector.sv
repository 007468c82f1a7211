`timescale 1ns / 1ps

module lock_detector (
    input  logic clock,
    input  logic reset_n,
    input  logic clear,
    input  logic late,
    output logic lock,
    output logic lost
);

    localparam int LOCK_CYCLES = 16;
    localparam int LOSS_CYCLES = 4;

    // late is settled at the rising edge of ref only in lock, so it is synchronised
    logic late_synced;

    synchronizer #(.WIDTH(1)) late_sync (
        .clock  (clock),
        .reset_n(reset_n),
        .d      (late),
        .q      (late_synced)
    );

    logic [4:0] clean_cycles;
    logic [2:0] late_cycles;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            lock <= 1'b0;
            lost <= 1'b0;
            clean_cycles <= '0;
            late_cycles <= '0;
        end else begin
            lost <= 1'b0;

            if (clear) begin
                lock <= 1'b0;
                clean_cycles <= '0;
                late_cycles <= '0;
            end else if (late_synced) begin
                clean_cycles <= '0;
                if (late_cycles != 3'(LOSS_CYCLES))
                    late_cycles <= late_cycles + 3'd1;
                if (lock && late_cycles == 3'(LOSS_CYCLES - 1)) begin
                    lock <= 1'b0;
                    lost <= 1'b1;
                end
            end else begin
                late_cycles <= '0;
                if (clean_cycles != 5'(LOCK_CYCLES))
                    clean_cycles <= clean_cycles + 5'd1;
                if (clean_cycles == 5'(LOCK_CYCLES - 1))
                    lock <= 1'b1;
            end
        end

endmodule
