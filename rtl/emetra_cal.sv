// Emetra start-up calibration

`timescale 1ns / 1ps

module emetra_cal #(
    parameter int WINDOW = 1024
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        recal,
    input  logic        ring_div,
    input  logic [6:0]  q,
    output logic        ring_en,
    output logic        hold,
    output logic        int_reset,
    output logic [13:0] en,
    output logic [2:0]  trim,
    output logic [2:0]  code,
    output logic [15:0] full_scale,
    output logic        overrange,
    output logic        ready
);

    // 10.24 us in units of 0.01 ps: a period is this over the edge count
    localparam logic [30:0] PERIOD_NUMERATOR = 31'd1_024_000_000;
    localparam int SETTLE_CYCLES = 2;
    localparam int DRAIN_CYCLES = 6;
    localparam int READY_DELAY = 4;

    typedef enum logic [3:0] {
        STOP, START, WAIT_START, COUNT, DRAIN, STORE,
        DIVIDE, RANK_CELLS, RANK_PAIRS, FINISH,
        CONVERT
    } state_t;

    state_t state;
    logic [3:0]  window_index;
    logic [10:0] cycles;
    logic [4:0]  step;

    logic        window_open;
    logic        ring_request;
    logic        use_map;
    logic        handover_start;
    logic        handover_abort;
    logic [13:0] cal_enables;

    logic [15:0] counts [15];
    logic [19:0] periods [15];
    logic [3:0]  cell_at [14];
    logic [20:0] pair_sums [7];
    logic [2:0]  pair_rank [7];
    logic [41:0] slots;

    logic [3:0]  outer;
    logic [3:0]  inner;
    logic [3:0]  rank;
    logic [24:0] period_total;

    // Count both edges of ring_div inside the synchronised window
    logic window_sync1, window_sync2, window_sync3;
    logic [15:0] count_rise, count_fall;

    always_ff @(posedge ring_div or negedge rst_n) begin
        if (!rst_n) begin
            window_sync1 <= 1'b0;
            window_sync2 <= 1'b0;
            window_sync3 <= 1'b0;
            count_rise <= '0;
        end else begin
            window_sync1 <= window_open;
            window_sync2 <= window_sync1;
            window_sync3 <= window_sync2;
            if (window_sync2 && !window_sync3)
                count_rise <= 16'd1;
            else if (window_sync2)
                count_rise <= count_rise + 16'd1;
        end
    end

    // Synchronise the window on the falling edges too, so the two counts split a period
    logic window_fall1, window_fall2, window_fall3;

    always_ff @(negedge ring_div or negedge rst_n) begin
        if (!rst_n) begin
            window_fall1 <= 1'b0;
            window_fall2 <= 1'b0;
            window_fall3 <= 1'b0;
            count_fall <= '0;
        end else begin
            window_fall1 <= window_open;
            window_fall2 <= window_fall1;
            window_fall3 <= window_fall2;
            if (window_fall2 && !window_fall3)
                count_fall <= 16'd1;
            else if (window_fall2)
                count_fall <= count_fall + 16'd1;
        end
    end

    // Divide the period numerator by an edge count
    logic        divide_busy;
    logic [4:0]  divide_bit;
    logic [30:0] divide_rest;
    logic [15:0] divide_by;
    logic [30:0] divide_quotient;
    logic [31:0] divide_trial;

    assign divide_trial = {divide_rest[30:0], 1'b0} | 32'(PERIOD_NUMERATOR[divide_bit]);

    // Map the comparator code while converting
    logic [13:0] mapped_enables;

    emetra_map mapping (
        .q     (q),
        .slots (slots),
        .en    (mapped_enables)
    );

    assign en = use_map ? mapped_enables : cal_enables;

    // Hand over to conversion
    emetra_handover handover (
        .clk          (clk),
        .rst_n        (rst_n),
        .ring_request (ring_request),
        .start        (handover_start),
        .abort        (handover_abort),
        .ring_en      (ring_en),
        .hold         (hold),
        .int_reset    (int_reset),
        .use_map      (use_map),
        .ready        (ready)
    );

    // Rank a value against the others, larger first, ties by index
    function automatic logic beats(input logic [20:0] other, input logic [20:0] own,
                                   input logic [3:0] other_index, input logic [3:0] own_index);
        return (other > own) || (other == own && other_index < own_index);
    endfunction

    function automatic logic [2:0] slot_of_rank(input logic [2:0] pair_position);
        // Order the pairs largest, smallest, second largest and so on
        return (pair_position <= 3'd3) ? 3'(2 * pair_position) : 3'(2 * (6 - pair_position) + 1);
    endfunction

    // Choose the pump trim so that current times unit stays near its typical value
    function automatic logic [2:0] trim_for(input logic [15:0] scale);
        if (scale < 16'd10850) return 3'd7;
        if (scale < 16'd11990) return 3'd6;
        if (scale < 16'd13400) return 3'd5;
        if (scale < 16'd15190) return 3'd4;
        if (scale < 16'd17530) return 3'd3;
        if (scale < 16'd20710) return 3'd2;
        if (scale < 16'd25320) return 3'd1;
        return 3'd0;
    endfunction

    // Sequence the calibration
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= STOP;
            window_index <= '0;
            cycles <= '0;
            step <= '0;
            window_open <= 1'b0;
            ring_request <= 1'b0;
            handover_start <= 1'b0;
            handover_abort <= 1'b0;
            cal_enables <= 14'd1;
            slots <= '0;
            trim <= 3'd4;
            full_scale <= '0;
            outer <= '0;
            inner <= '0;
            rank <= '0;
            period_total <= '0;
            divide_busy <= 1'b0;
            divide_bit <= '0;
            divide_rest <= '0;
            divide_by <= '0;
            divide_quotient <= '0;
            for (int index = 0; index < 15; index++) begin
                counts[index] <= '0;
                periods[index] <= '0;
            end
            for (int index = 0; index < 14; index++)
                cell_at[index] <= '0;
            for (int index = 0; index < 7; index++) begin
                pair_sums[index] <= '0;
                pair_rank[index] <= '0;
            end
        end else begin
            cycles <= cycles + 11'd1;

            case (state)
                // Set one cell alone, or none, with the ring stopped
                STOP: begin
                    ring_request <= 1'b0;
                    handover_abort <= 1'b0;
                    cal_enables <= (window_index < 4'd14) ? (14'd1 << window_index) : 14'd0;
                    if (cycles >= 11'(SETTLE_CYCLES)) begin
                        state <= START;
                        cycles <= '0;
                    end
                end

                // Restart the ring in the low phase of clk
                START: begin
                    ring_request <= 1'b1;
                    state <= WAIT_START;
                    cycles <= '0;
                end

                WAIT_START: begin
                    if (cycles >= 11'd1) begin
                        window_open <= 1'b1;
                        state <= COUNT;
                        cycles <= '0;
                    end
                end

                COUNT: begin
                    if (cycles == 11'(WINDOW - 1)) begin
                        window_open <= 1'b0;
                        state <= DRAIN;
                        cycles <= '0;
                    end
                end

                // Let the counters stop before reading them
                DRAIN: begin
                    if (cycles >= 11'(DRAIN_CYCLES))
                        state <= STORE;
                end

                // Stop the ring before the enables change
                STORE: begin
                    counts[window_index] <= count_rise + count_fall;
                    if (window_index != 4'd14)
                        ring_request <= 1'b0;
                    cycles <= '0;
                    if (window_index == 4'd14) begin
                        state <= DIVIDE;
                        window_index <= '0;
                        divide_busy <= 1'b0;
                    end else begin
                        window_index <= window_index + 4'd1;
                        state <= STOP;
                    end
                end

                // Turn counts into ring periods, one restoring division each
                DIVIDE: begin
                    if (!divide_busy) begin
                        divide_busy <= 1'b1;
                        divide_bit <= 5'd30;
                        divide_rest <= '0;
                        divide_by <= counts[window_index];
                        divide_quotient <= '0;
                    end else if (divide_trial >= {16'd0, divide_by}) begin
                        divide_rest <= 31'(divide_trial - {16'd0, divide_by});
                        divide_quotient[divide_bit] <= 1'b1;
                    end else begin
                        divide_rest <= divide_trial[30:0];
                    end

                    if (divide_busy && divide_bit == 5'd0) begin
                        periods[window_index] <= (divide_trial >= {16'd0, divide_by})
                            ? 20'(divide_quotient | 31'd1) : 20'(divide_quotient);
                        divide_busy <= 1'b0;
                        if (window_index == 4'd14) begin
                            state <= RANK_CELLS;
                            outer <= '0;
                            inner <= '0;
                            rank <= '0;
                        end else begin
                            window_index <= window_index + 4'd1;
                        end
                    end else if (divide_busy) begin
                        divide_bit <= divide_bit - 5'd1;
                    end
                end

                // Sort the half-cells by period, largest first
                RANK_CELLS: begin
                    if (inner != outer && beats({1'b0, periods[inner]}, {1'b0, periods[outer]}, inner, outer))
                        rank <= rank + 4'd1;
                    if (inner == 4'd13) begin
                        cell_at[(inner != outer && beats({1'b0, periods[inner]}, {1'b0, periods[outer]}, inner, outer))
                                ? rank + 4'd1 : rank] <= outer;
                        inner <= '0;
                        rank <= '0;
                        if (outer == 4'd13) begin
                            state <= RANK_PAIRS;
                            outer <= '0;
                            step <= '0;
                        end else begin
                            outer <= outer + 4'd1;
                        end
                    end else begin
                        inner <= inner + 4'd1;
                    end
                end

                // Pair largest with smallest and rank the pairs
                RANK_PAIRS: begin
                    if (step == 5'd0) begin
                        for (int pair = 0; pair < 7; pair++)
                            pair_sums[pair] <= {1'b0, periods[cell_at[pair]]} + {1'b0, periods[cell_at[13 - pair]]};
                        step <= 5'd1;
                        outer <= '0;
                        inner <= '0;
                        rank <= '0;
                    end else begin
                        if (inner != outer && beats(pair_sums[inner[2:0]], pair_sums[outer[2:0]], inner, outer))
                            rank <= rank + 4'd1;
                        if (inner == 4'd6) begin
                            pair_rank[outer[2:0]] <=
                                (inner != outer && beats(pair_sums[inner[2:0]], pair_sums[outer[2:0]], inner, outer))
                                ? 3'(rank + 4'd1) : 3'(rank);
                            inner <= '0;
                            rank <= '0;
                            if (outer == 4'd6) begin
                                state <= FINISH;
                                step <= '0;
                            end else begin
                                outer <= outer + 4'd1;
                            end
                        end else begin
                            inner <= inner + 4'd1;
                        end
                    end
                end

                // Store the slots, sum the full scale and choose the trim
                FINISH: begin
                    case (step)
                        5'd0: begin
                            for (int pair = 0; pair < 7; pair++) begin
                                slots[3*cell_at[pair] +: 3] <= slot_of_rank(pair_rank[pair]);
                                slots[3*cell_at[13 - pair] +: 3] <= slot_of_rank(pair_rank[pair]);
                            end
                            period_total <= '0;
                            outer <= '0;
                            step <= 5'd1;
                        end
                        5'd1: begin
                            period_total <= period_total + 25'(periods[outer]);
                            if (outer == 4'd13)
                                step <= 5'd2;
                            else
                                outer <= outer + 4'd1;
                        end
                        5'd2: begin
                            full_scale <= 16'((period_total - 25'(14) * 25'(periods[14]) + 25'd5) / 25'd10);
                            step <= 5'd3;
                        end
                        default: begin
                            trim <= trim_for(full_scale);
                            handover_start <= 1'b1;
                            state <= CONVERT;
                        end
                    endcase
                end

                // Convert until a recalibration is asked for
                CONVERT: begin
                    handover_start <= 1'b0;
                    if (recal && ready) begin
                        handover_abort <= 1'b1;
                        ring_request <= 1'b0;
                        state <= STOP;
                        window_index <= '0;
                        cycles <= '0;
                    end
                end

                default: state <= STOP;
            endcase
        end
    end


    // Register the code and flag a converter held at either end
    logic [3:0] end_cycles;
    logic [2:0] ones;

    always_comb begin
        ones = 3'd0;
        for (int k = 0; k < 7; k++)
            ones = ones + {2'b00, q[k]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= '0;
            end_cycles <= '0;
            overrange <= 1'b0;
        end else if (!ready) begin
            end_cycles <= '0;
            if (recal)
                overrange <= 1'b0;
        end else begin
            code <= ones;
            if (recal) begin
                overrange <= 1'b0;
                end_cycles <= '0;
            end else if (ones == 3'd0 || ones == 3'd7) begin
                if (end_cycles == 4'd7)
                    overrange <= 1'b1;
                else
                    end_cycles <= end_cycles + 4'd1;
            end else begin
                end_cycles <= '0;
            end
        end
    end

endmodule
