// Sequencer reset from unknown state
`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam realtime PERIOD = 100.0;

    logic clk = 1'b0;
    logic en;
    logic en_latched;
    logic gated_clk;
    logic bias_en, amp_en, ready;

    int unknown_outputs = 0;
    int samples = 0;

    always #(PERIOD / 2) clk = ~clk;

    always_latch if (!clk) en_latched = en;
    assign gated_clk = clk & en_latched;

    sequencer dut (
        .clk(gated_clk),
        .en(en),
        .bias_en(bias_en),
        .amp_en(amp_en),
        .ready(ready)
    );

    task automatic count_unknown();
        logic [2:0] outputs;
        outputs = {bias_en, amp_en, ready};
        samples++;
        for (int i = 0; i < 3; i++)
            if ($isunknown(outputs[i])) unknown_outputs++;
    endtask

    // en stays X through two clock edges so the flops hold unknown state
    initial begin
        en = 1'bx;
        #(2 * PERIOD + 10) en = 1'b0;
        #1 count_unknown();

        repeat (20) begin
            @(posedge clk) #1 count_unknown();
            @(negedge clk) #1 count_unknown();
        end

        if (samples != 41) begin
            unknown_outputs++;
            $display("expected 41 samples, got %0d", samples);
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // the flops must start unknown, otherwise the test proves nothing
    initial begin
        #(2 * PERIOD + 5);
        if (!$isunknown({bias_en, amp_en, ready})) begin
            unknown_outputs++;
            $display("outputs were already known before reset");
        end
    end

endmodule
