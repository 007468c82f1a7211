`timescale 1ns / 1ps

module band_search (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       start,
    input  logic       abort,
    input  logic [4:0] ratio,
    input  logic [8:0] count,
    output logic [4:0] band,
    output logic       done,
    output logic       fail
);

    localparam int SETTLE = 2;
    localparam int LATENCY = 2;
    localparam int SHORT = 16;
    localparam int LONG = 32;
    localparam int LAST_STEP = 4;

    logic       active;
    logic [4:0] target_ratio;
    logic [4:0] mask;
    logic [2:0] step;
    logic [5:0] timer;
    logic [8:0] first_count;
    logic [4:0] trial_band;
    logic [8:0] trial_count;

    // window and target
    logic       long_window;
    logic [5:0] window;
    logic [8:0] target;
    logic [8:0] measured;
    logic       too_fast;

    assign long_window = step >= 3'd3;
    assign window = long_window ? 6'(LONG) : 6'(SHORT);
    assign target = long_window ? {2'b00, target_ratio, 2'b00} : {3'b000, target_ratio, 1'b0};
    assign measured = count - first_count;

    // band 0 is the fastest, so a count above target keeps the bit and moves to slower bands
    assign too_fast = measured > target;

    // last pair: the successive approximation's band and its neighbour across the target
    logic [4:0] other_band;
    logic [9:0] trial_error;
    logic [9:0] other_error;
    logic [9:0] step_size;
    logic       keep_other;

    assign other_band = too_fast ? ((band == 5'd31) ? 5'd30 : band + 5'd1) : band - 5'd1;

    function automatic logic [9:0] distance(input logic [8:0] a, input logic [8:0] b);
        return (a > b) ? 10'(a - b) : 10'(b - a);
    endfunction

    assign trial_error = distance(trial_count, target);
    assign other_error = distance(measured, target);
    assign step_size = distance(trial_count, measured);
    assign keep_other = other_error < trial_error;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            active <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            band <= 5'd16;
            mask <= 5'd16;
            step <= '0;
            timer <= '0;
            target_ratio <= 5'd10;
            first_count <= '0;
            trial_band <= '0;
            trial_count <= '0;
        end else begin
            done <= 1'b0;

            if (abort) begin
                active <= 1'b0;
            end else if (start) begin
                active <= 1'b1;
                fail <= 1'b0;
                target_ratio <= ratio;
                band <= 5'd16;
                mask <= 5'd16;
                step <= '0;
                timer <= 6'd1;
            end else if (active) begin
                timer <= timer + 6'd1;

                if (timer == 6'(SETTLE + LATENCY))
                    first_count <= count;

                if (timer == 6'(SETTLE + LATENCY) + window) begin
                    timer <= 6'd1;
                    step <= step + 3'd1;

                    if (step < 3'(LAST_STEP)) begin
                        // successive approximation
                        band <= (too_fast ? band : band & ~mask) | (mask >> 1);
                        mask <= mask >> 1;
                    end else if (step == 3'(LAST_STEP)) begin
                        // count the other band of the bracketing pair
                        trial_band <= band;
                        trial_count <= measured;
                        band <= other_band;
                    end else begin
                        // keep the nearer of the two
                        band <= keep_other ? band : trial_band;
                        fail <= (keep_other ? other_error : trial_error) > step_size + 10'd1;
                        active <= 1'b0;
                        done <= 1'b1;
                    end
                end
            end
        end

endmodule
