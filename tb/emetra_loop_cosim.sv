// Emetra loop logic for ngspice co-simulation

`timescale 1ps / 1ps

module emetra_loop_cosim #(
    parameter logic [41:0] SLOTS = 42'd0,
    parameter logic [2:0]  TRIM = 3'd4,
    parameter int          RING_CYCLES = 3,
    parameter int          MAP_DELAY_PS = 1500,
    parameter int          REGISTER_DELAY_PS = 300
) (
    input  logic [7:0]  din,
    output logic [20:0] dout
);

    logic clk;
    logic [6:0] q;
    logic rst_n = 1'b1;
    logic [7:0] cycle = '0;

    logic ring_en, hold, int_reset, use_map, ready;
    logic [13:0] mapped, en;

    assign clk = din[7];
    assign q = din[6:0];

    // Assert reset at once, release it at the first clock edge
    initial #1 rst_n = 1'b0;

    always @(posedge clk) begin
        rst_n <= 1'b1;
        if (rst_n && cycle != 8'hff)
            cycle <= cycle + 8'd1;
    end

    // Run the all-bypassed window, then hand over as the calibration does
    emetra_handover handover (
        .clk          (clk),
        .rst_n        (rst_n),
        .ring_request (cycle >= 8'd1),
        .start        (cycle == 8'(RING_CYCLES)),
        .abort        (1'b0),
        .ring_en      (ring_en),
        .hold         (hold),
        .int_reset    (int_reset),
        .use_map      (use_map),
        .ready        (ready)
    );

    emetra_map mapping (
        .q     (q),
        .slots (SLOTS),
        .en    (mapped)
    );

    assign en = use_map ? mapped : 14'd0;

    // Delay outputs by the mapping path and the register clock-to-output
    assign #(MAP_DELAY_PS) dout[13:0] = en;
    assign #(REGISTER_DELAY_PS) dout[20:14] = {ready, int_reset, hold, ring_en, TRIM};

endmodule
