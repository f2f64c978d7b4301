// Emetra mapping window logic for ngspice co-simulation

`timescale 1ps / 1ps

module emetra_map_window_cosim #(
    // The ss_cold mapping of the loop's calibration in the .ci/run of commit a10b9f8 (schematic),
    // cells 0 to 13 in slots 0 4 4 0 6 5 3 6 5 1 1 3 2 2, so code 6 enables all but cells 4 and 7
    parameter logic [41:0] SLOTS = 42'h1264dcee120
) (
    input  logic [6:0]  din,
    output logic [13:0] dout
);

    // Leave the mapping's delay to the d_cosim instance, so that Icarus holds no future event
    // An output scheduled inside Icarus made ngspice cut a step back behind the logic's time,
    // and the shim's time reversal error voids a deck run
    emetra_map mapping (
        .q     (din),
        .slots (SLOTS),
        .en    (dout)
    );

endmodule
