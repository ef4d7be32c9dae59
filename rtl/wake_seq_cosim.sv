// d_cosim wrapper of wake_seq for Icarus

`timescale 1ns / 1ps
`default_nettype none

// Ascending ranges, so that bit i of each vector is connection i of the
// d_cosim instance (the Icarus shim hands a vector over MSB first).
module wake_seq_cosim (
    input  wire [0:17] pins_in,
    output wire [0:5]  pins_out
);

    wake_seq sequencer (
        .clk        (pins_in[0]),
        .rst_n      (pins_in[1]),
        .rearm      (pins_in[2]),
        .dout       (pins_in[3]),
        .window_len (pins_in[4:7]),
        .sleep_len  (pins_in[8:17]),
        .en         (pins_out[0]),
        .dis        (pins_out[1]),
        .smp        (pins_out[2]),
        .bit_out    (pins_out[3]),
        .bit_valid  (pins_out[4]),
        .wake       (pins_out[5])
    );

endmodule

`default_nettype wire
