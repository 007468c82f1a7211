`timescale 1ns / 1ps

module freq_monitor (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        run,
    input  logic        restart,
    input  logic        lock,
    input  logic [4:0]  ratio,
    input  logic [7:0]  tolerance,
    input  logic [10:0] count,
    output logic [10:0] last_count,
    output logic        fault
);

    logic        counting;
    logic [7:0]  cycle;
    logic [10:0] first_count;
    logic        started_in_lock;

    logic [10:0] measured;
    logic [11:0] expected;
    logic [11:0] error;

    assign measured = count - first_count;
    assign expected = {2'b00, ratio, 5'b00000};
    assign error = ({1'b0, measured} > expected) ? {1'b0, measured} - expected : expected - {1'b0, measured};

    // each window's stop sample is the next one's start sample
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            counting <= 1'b0;
            cycle <= '0;
            first_count <= '0;
            started_in_lock <= 1'b0;
            last_count <= '0;
            fault <= 1'b0;
        end else begin
            fault <= 1'b0;

            if (!run || restart) begin
                counting <= 1'b0;
            end else if (!counting) begin
                counting <= 1'b1;
                cycle <= '0;
                first_count <= count;
                started_in_lock <= lock;
            end else begin
                cycle <= cycle + 8'd1;
                if (cycle == 8'd255) begin
                    last_count <= measured;
                    fault <= started_in_lock && lock && error > {4'b0000, tolerance};
                    first_count <= count;
                    started_in_lock <= lock;
                end
            end
        end

endmodule
