// Sequencer testbench behind a model of the kit clock gate
`timescale 1ns/1ps

module sequencer_tb;

    localparam realtime PERIOD = 100.0;

    logic clk = 1'b0;
    logic en;
    logic en_latched;
    logic gated_clk;
    logic bias_en, amp_en, ready;

    int edges = 0;
    int failures = 0;
    int checks = 0;

    always #(PERIOD / 2) clk = ~clk;

    // clock gate, latch open while clk is low
    always_latch if (!clk) en_latched = en;
    assign gated_clk = clk & en_latched;

    sequencer dut (
        .clk(gated_clk),
        .en(en),
        .bias_en(bias_en),
        .amp_en(amp_en),
        .ready(ready)
    );

    task automatic check(input string when);
        logic [2:0] expected, actual;
        expected = {edges >= 1, edges >= 3, edges >= 7};
        actual = {bias_en, amp_en, ready};
        checks++;
        for (int i = 0; i < 3; i++) begin
            if (actual[i] !== expected[i]) begin
                failures++;
                $display("%0t %s: edge %0d, %s = %b, expected %b", $realtime, when, edges,
                         i == 2 ? "bias_en" : i == 1 ? "amp_en" : "ready", actual[i], expected[i]);
            end
        end
    endtask

    // reference edge count
    always @(posedge clk) begin
        if (en === 1'b1) edges++;
        #1 check("after rising edge");
    end

    always @(negedge clk) check("mid period");

    always @(negedge en) begin
        edges = 0;
        #0.5 check("after en fell");
    end

    // One wake-up: en rises on_phase after a clk edge, stays high for
    // high_edges rising edges, falls off_phase after the last one.
    task automatic wake(input realtime on_phase, input int high_edges, input realtime off_phase);
        @(posedge clk);
        #(on_phase) en = 1'b1;
        repeat (high_edges) @(posedge clk);
        #(off_phase) en = 1'b0;
        repeat (3) @(posedge clk);
    endtask

    // en starts unknown and falls, which clears the flops as at power-up
    initial begin
        $timeformat(-9, 1, " ns", 0);
        en = 1'bx;
        #5 en = 1'b0;
        repeat (3) @(posedge clk);

        // full sequences, en rising at several clock phases
        wake(1.0, 9, 20.0);
        wake(10.0, 8, 60.0);
        wake(49.0, 7, 3.0);
        wake(51.0, 8, 97.0);
        wake(75.0, 12, 45.0);
        wake(99.0, 8, 1.0);

        // en falling mid-sequence, then a second wake-up
        wake(1.0, 1, 30.0);
        wake(1.0, 2, 55.0);
        wake(30.0, 3, 10.0);
        wake(60.0, 5, 80.0);
        wake(1.0, 6, 99.0);
        wake(1.0, 9, 20.0);

        // en pulse too short to pass a clock edge
        @(posedge clk);
        #60 en = 1'b1;
        #30 en = 1'b0;
        repeat (3) @(posedge clk);

        // long enable, outputs must hold
        wake(20.0, 40, 50.0);

        if (checks < 300) begin
            failures++;
            $display("only %0d checks ran", checks);
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
