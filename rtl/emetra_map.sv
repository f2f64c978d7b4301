// Emetra code-to-enable mapping

`timescale 1ns / 1ps

module emetra_map (
    input  logic [6:0]  q,
    input  logic [41:0] slots,
    output logic [13:0] en
);

    logic [2:0] count;

    // Count the ones
    always_comb begin
        count = 3'd0;
        for (int k = 0; k < 7; k++)
            count = count + {2'b00, q[k]};
    end

    // Enable cells whose slot is below the count
    always_comb begin
        for (int index = 0; index < 14; index++)
            en[index] = slots[3*index +: 3] < count;
    end

endmodule
