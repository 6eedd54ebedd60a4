// The precision is 1 ns because the Icarus shim of d_cosim reports a time reversal
// whenever ngspice steps back by more than one tick, which it does after a KEY edge.
`timescale 1ns/1ns

module bk_seq (
    input  logic        CLK,
    input  logic        EN,
    input  logic [31:0] PAT,
    output logic        KEY
);

    logic [1:0] sync;
    logic [4:0] index;

    // enable synchroniser, cleared at once by EN low
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    // KEY is registered so that no select glitch of the pattern mux reaches the tank
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            index <= 5'd0;
            KEY   <= 1'b0;
        end else if (sync[1]) begin
            KEY   <= PAT[index];
            index <= index + 5'd1;
        end
    end

endmodule
