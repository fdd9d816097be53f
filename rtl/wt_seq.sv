// Wiltune wake-up sequencer

`timescale 1ns/1ps

module wt_seq (
    input  logic       EN,
    input  logic       CLK,
    input  logic [5:0] TRIM,
    output logic       BIASEN,
    output logic [5:0] CODE,
    output logic       MUTE,
    output logic       READY
);

    typedef enum logic [1:0] {
        OFF  = 2'd0,
        BIAS = 2'd1,
        RAMP = 2'd2,
        ON   = 2'd3
    } state_t;

    state_t     state;
    logic       enable_meta;
    logic       enable_sync;
    logic [3:0] bias_count;
    logic [5:0] target;
    logic       at_target;
    logic       ramp_step;
    logic [5:0] code_next;

    // Enable synchroniser
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end
    end

    // Trim register
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN)
            target <= 6'd0;
        else
            target <= TRIM;
    end

    // Step one LSB toward the target
    // The compare against target keeps CODE inside 0 to 63, so it cannot wrap.
    always_comb begin
        at_target = (CODE == target);
        if (CODE < target)
            code_next = CODE + 6'd1;
        else if (CODE > target)
            code_next = CODE - 6'd1;
        else
            code_next = CODE;
    end

    // The last bias cycle already takes the first ramp step, so that a full
    // ramp to 63 is up after 2 + 16 + 63 + 1 clock edges.
    assign ramp_step = (state == RAMP) || (state == BIAS && bias_count == 4'd15);

    // State machine
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            state      <= OFF;
            bias_count <= 4'd0;
            BIASEN     <= 1'b0;
            CODE       <= 6'd0;
            MUTE       <= 1'b1;
            READY      <= 1'b0;
        end else begin
            case (state)
                OFF: begin
                    if (enable_sync) begin
                        state  <= BIAS;
                        BIASEN <= 1'b1;
                    end
                end

                BIAS: begin
                    bias_count <= bias_count + 4'd1;
                end

                ON: begin
                    CODE <= code_next;
                end

                default: ;
            endcase

            if (ramp_step) begin
                if (at_target) begin
                    state <= ON;
                    MUTE  <= 1'b0;
                    READY <= 1'b1;
                end else begin
                    state <= RAMP;
                    CODE  <= code_next;
                end
            end
        end
    end

endmodule
