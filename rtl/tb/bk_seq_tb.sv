`timescale 1ns/1ns

module bk_seq_tb;

    localparam int PERIOD = 500;
    localparam int HALF = PERIOD / 2;
    localparam int LATENCY = 3;
    localparam int PRINT_LIMIT = 20;

    bit          CLK;
    logic        EN;
    logic [31:0] PAT;
    wire         KEY;

    int checks;
    int failures;
    string phase;

    bk_seq dut (
        .CLK (CLK),
        .EN  (EN),
        .PAT (PAT),
        .KEY (KEY)
    );

    // CLK is two-state, so no negedge from x at time 0 reaches the checker
    always #HALF CLK = ~CLK;

    // reference model: CLK rise n after EN keys PAT[(n - 3) mod 32], and KEY is 0 before that
    int rises;
    logic expected;

    always @(EN) begin
        if (EN !== 1'b1) begin
            rises = 0;
            expected = 1'b0;
        end
    end

    always @(posedge CLK) begin
        if (EN === 1'b1) begin
            rises++;
            expected = rises >= LATENCY ? PAT[(rises - LATENCY) % 32] : 1'b0;
        end
    end

    task automatic check(input logic want, input string what);
        checks++;
        if (KEY !== want) begin
            failures++;
            if (failures <= PRINT_LIMIT)
                $display("FAIL at %0t ns: %s, %s, PAT = %h, CLK rise %0d after EN, expected KEY = %b, got %b",
                         $time, phase, what, PAT, rises, want, KEY);
        end
    endtask

    // KEY is compared half a period after every CLK rise, once the register has settled
    always @(negedge CLK) check(expected, "bit slot");

    task automatic wait_rises(input int count);
        repeat (count) @(posedge CLK);
    endtask

    // EN moves at an offset after a CLK rise, never on an edge
    task automatic raise_enable(input int offset);
        @(posedge CLK);
        #offset EN = 1'b1;
    endtask

    task automatic drop_enable(input int offset);
        @(posedge CLK);
        #offset EN = 1'b0;
        #1 check(1'b0, "KEY low at once after EN low");
    endtask

    // two runs of each pattern: the first is cut mid-pattern, the second restarts it from PAT[0]
    task automatic run_pattern(input logic [31:0] pattern, input string name, input int rise_offset,
                               input int fall_offset);
        phase = name;
        PAT = pattern;
        $display("pattern %h, %s", pattern, name);
        wait_rises(2);

        raise_enable(rise_offset);
        wait_rises(LATENCY - 1 + 80);
        drop_enable(fall_offset);

        phase = {name, ", restart"};
        wait_rises(2);
        raise_enable(PERIOD - fall_offset);
        wait_rises(LATENCY - 1 + 72);
        drop_enable(PERIOD - rise_offset);
    endtask

    int seeds[6] = '{1, 7, 42, 1234, 20240, 99991};
    int rise_offsets[6] = '{70, 140, 210, 290, 350, 440};
    int fall_offsets[6] = '{330, 180, 460, 20, 120, 400};
    int seed;
    logic [31:0] random_pattern;

    initial begin
        checks = 0;
        failures = 0;
        rises = 0;
        expected = 1'b0;
        phase = "reset";
        EN = 1'b0;
        PAT = 32'h0;

        run_pattern(32'h0000_0000, "all zeros", 100, 360);
        run_pattern(32'hFFFF_FFFF, "all ones", 130, 60);
        run_pattern(32'h5555_5555, "alternating from 1", 310, 200);
        run_pattern(32'hAAAA_AAAA, "alternating from 0", 420, 300);
        run_pattern(32'h0000_0001, "lone one in bit 0", 60, 150);
        run_pattern(32'h8000_0000, "lone one in bit 31", 380, 480);

        foreach (seeds[i]) begin
            // the first draws from a small seed hold few ones, so two are discarded
            seed = seeds[i];
            repeat (3) random_pattern = $random(seed);
            run_pattern(random_pattern, $sformatf("random, seed %0d", seeds[i]), rise_offsets[i],
                        fall_offsets[i]);
        end

        wait_rises(2);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
