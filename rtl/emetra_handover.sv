// Emetra handover from calibration to conversion

`timescale 1ns / 1ps

module emetra_handover #(
    parameter int SETTLE_CYCLES = 2,
    parameter int READY_DELAY = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic ring_request,
    input  logic start,
    input  logic abort,
    output logic ring_en,
    output logic hold,
    output logic int_reset,
    output logic use_map,
    output logic ready
);

    logic       release_request;
    logic [3:0] cycles;

    // Step through map, stop, settle, release and ready
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            use_map <= 1'b0;
            release_request <= 1'b0;
            ready <= 1'b0;
            cycles <= '0;
        end else if (abort) begin
            use_map <= 1'b0;
            release_request <= 1'b0;
            ready <= 1'b0;
            cycles <= '0;
        end else if (start) begin
            use_map <= 1'b1;
            cycles <= '0;
        end else if (use_map && !ready) begin
            cycles <= cycles + 4'd1;
            // Release two cycles after ring_en fell, ready at the first rising edge READY_DELAY cycles after that
            if (cycles == 4'(SETTLE_CYCLES - 1))
                release_request <= 1'b1;
            if (cycles == 4'(SETTLE_CYCLES + READY_DELAY))
                ready <= 1'b1;
        end
    end

    // Move ring, hold and reset on the falling edge of clk
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ring_en <= 1'b0;
            hold <= 1'b1;
            int_reset <= 1'b1;
        end else begin
            ring_en <= ring_request && !use_map;
            hold <= !release_request;
            int_reset <= !release_request;
        end
    end

endmodule
