`timescale 1ns / 1ps

module duty_monitor #(
    // The filter must settle within 0.1 of a tap step after pol changes, which the dutymon
    // cell's budget allows in 32 reference cycles for duty cycles of 30 to 70 %.
    parameter int SETTLE_CYCLES = 32
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       run,
    input  logic       restart,
    input  logic [6:0] tolerance,

    // dutymon block
    output logic       active,
    output logic       pol,
    output logic [5:0] code,
    input  logic       cmp,

    // reading
    output logic [6:0] reading,
    output logic       valid,
    output logic       fault
);

    localparam int DECISIONS = 6;
    localparam int LAST_CYCLE = SETTLE_CYCLES + DECISIONS;
    localparam int TIMER_WIDTH = $clog2(LAST_CYCLE + 1);
    localparam logic [5:0] FIRST_TRIAL = 6'd32;
    localparam logic [6:0] MIDDLE = 7'd64;

    logic [TIMER_WIDTH-1:0] timer;
    logic [5:0] mask;
    logic [5:0] high_code;

    // successive approximation
    logic       deciding;
    logic [5:0] kept;
    logic [5:0] next_code;

    assign deciding = timer > TIMER_WIDTH'(SETTLE_CYCLES);
    assign kept = cmp ? code : code & ~mask;
    assign next_code = kept | (mask >> 1);

    // reading and its distance from 50 %
    logic [6:0] result;
    logic [6:0] error;

    assign result = MIDDLE + {1'b0, high_code} - {1'b0, kept};
    assign error = (result > MIDDLE) ? result - MIDDLE : MIDDLE - result;

    // cmp is launched by the falling edge of ref inside the block, so it is taken here without a
    // synchroniser, half a period after the decision
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            active <= 1'b0;
            pol <= 1'b0;
            code <= '0;
            mask <= '0;
            timer <= '0;
            high_code <= '0;
            reading <= '0;
            valid <= 1'b0;
            fault <= 1'b0;
        end else begin
            fault <= 1'b0;

            if (!enable)
                valid <= 1'b0;

            if (!run || restart) begin
                active <= 1'b0;
                pol <= 1'b0;
                code <= '0;
                mask <= '0;
                timer <= '0;
            end else if (!active) begin
                active <= 1'b1;
                pol <= 1'b1;
                code <= FIRST_TRIAL;
                mask <= FIRST_TRIAL;
                timer <= 1;
            end else begin
                timer <= timer + 1'b1;

                if (deciding) begin
                    code <= next_code;
                    mask <= mask >> 1;
                end

                // the last decision ends the conversion and starts the next on the other polarity
                if (timer == TIMER_WIDTH'(LAST_CYCLE)) begin
                    pol <= !pol;
                    code <= FIRST_TRIAL;
                    mask <= FIRST_TRIAL;
                    timer <= 1;
                    if (pol) begin
                        high_code <= kept;
                    end else begin
                        reading <= result;
                        valid <= 1'b1;
                        fault <= error > tolerance;
                    end
                end
            end
        end

endmodule
