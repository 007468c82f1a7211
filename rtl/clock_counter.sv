`timescale 1ns / 1ps

// Free-running count of count_clock, read in the clock domain. The count crosses as Gray code,
// so a sample taken while it moves is off by at most one. Every user takes a window as the
// difference of two samples, so the synchroniser's latency is the same at both ends and cancels.
module clock_counter #(
    parameter int WIDTH = 11
) (
    input  logic             count_clock,
    input  logic             count_reset_n,
    input  logic             clock,
    input  logic             reset_n,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_synced;

    // count_clock domain
    always_ff @(posedge count_clock or negedge count_reset_n)
        if (!count_reset_n) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray <= binary ^ (binary >> 1);
        end

    // timing exception: the Gray bus needs a skew below one count_clock period, not a
    // single-cycle path
    synchronizer #(.WIDTH(WIDTH)) gray_sync (
        .clock  (clock),
        .reset_n(reset_n),
        .d      (gray),
        .q      (gray_synced)
    );

    always_comb
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            count[bit_index] = ^(gray_synced >> bit_index);

endmodule
