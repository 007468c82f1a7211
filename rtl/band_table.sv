`timescale 1ns / 1ps

// one band for each ratio from 10 to 20
module band_table (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        flush,
    input  logic        write,
    input  logic [4:0]  write_ratio,
    input  logic [4:0]  write_band,
    input  logic        invalidate,
    input  logic [4:0]  invalidate_ratio,
    input  logic [4:0]  read_ratio,
    output logic        read_valid,
    output logic [4:0]  read_band
);

    localparam logic [4:0] LOWEST = 5'd10;
    localparam int ENTRIES = 11;

    logic [10:0] valid;
    logic [4:0]  bands [ENTRIES];

    logic [3:0] write_index;
    logic [3:0] invalidate_index;
    logic [3:0] read_index;

    assign write_index = 4'(write_ratio - LOWEST);
    assign invalidate_index = 4'(invalidate_ratio - LOWEST);
    assign read_index = 4'(read_ratio - LOWEST);

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            valid <= '0;
            for (int entry = 0; entry < ENTRIES; entry++)
                bands[entry] <= '0;
        end else if (flush) begin
            valid <= '0;
        end else begin
            if (invalidate)
                valid[invalidate_index] <= 1'b0;
            if (write) begin
                valid[write_index] <= 1'b1;
                bands[write_index] <= write_band;
            end
        end

    assign read_valid = valid[read_index];
    assign read_band = bands[read_index];

endmodule
