`timescale 1ns/1ns

// d_cosim lists the bits of each port msb first, in port order. The Icarus shim
// packs a port into one 32-bit word, so CLK and EN have a port of their own.
module bk_seq_cosim (
    input  logic [1:0]  ctl,
    input  logic [31:0] pat,
    output logic [0:0]  key
);

    bk_seq sequencer (
        .CLK (ctl[1]),
        .EN  (ctl[0]),
        .PAT (pat),
        .KEY (key[0])
    );

endmodule
