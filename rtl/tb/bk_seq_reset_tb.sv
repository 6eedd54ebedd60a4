`timescale 1ns/1ns

module bk_seq_reset_tb;

    localparam int HALF = 250;

    logic        CLK;
    logic        EN;
    logic [31:0] PAT;
    wire         KEY;

    int samples;
    int unknowns;

    bk_seq dut (
        .CLK (CLK),
        .EN  (EN),
        .PAT (PAT),
        .KEY (KEY)
    );

    task automatic sample(input string phase);
        samples++;
        if ($isunknown(KEY)) begin
            unknowns++;
            $display("unknown KEY = %b at %0t ns, %s, CLK = %b, EN = %b", KEY, $time, phase, CLK, EN);
        end
    endtask

    // CLK is held at each value for half a period, and KEY is sampled after every change
    task automatic drive_clock(input logic level, input string phase);
        CLK = level;
        #1 sample(phase);
        #(HALF - 2) sample(phase);
        #1;
    endtask

    initial begin
        samples = 0;
        unknowns = 0;

        CLK = 1'bx;
        EN  = 1'bx;
        PAT = 'x;
        #100;

        EN = 1'b0;
        #1 sample("EN low, CLK x");
        #(HALF - 1);

        for (int i = 0; i < 4; i++) begin
            drive_clock(1'b0, "CLK 0, PAT x");
            drive_clock(1'bx, "CLK x, PAT x");
        end
        drive_clock(1'b1, "CLK 1, PAT x");
        drive_clock(1'bx, "CLK x, PAT x");
        for (int i = 0; i < 3; i++) begin
            drive_clock(1'b0, "CLK toggling, PAT x");
            drive_clock(1'b1, "CLK toggling, PAT x");
        end

        // known inputs, still in reset
        PAT = 32'hC3A5_0F96;
        for (int i = 0; i < 2; i++) begin
            drive_clock(1'b0, "EN low, inputs known");
            drive_clock(1'b1, "EN low, inputs known");
        end

        // EN rises in the middle of a high phase, then sixteen bits are keyed
        CLK = 1'b0;
        #HALF CLK = 1'b1;
        #100 EN = 1'b1;
        #1 sample("EN released");
        #(HALF - 101);
        for (int i = 0; i < 18; i++) begin
            drive_clock(1'b0, "running");
            drive_clock(1'b1, "running");
        end

        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
