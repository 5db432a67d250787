// Wake-up sequencer for the residue stage.
// A three-bit counter counts gated clock edges after en rises, and three
// sticky flip-flops assert bias_en on the first edge, amp_en on the third and
// ready on the seventh, then hold them while en stays high. en low clears
// every flop asynchronously. The clock arrives through the kit clock gate
// enabled by en, so the first edge it passes after en rises is a full pulse.
module sequencer (
    input  logic clk,
    input  logic en,
    output logic bias_en,
    output logic amp_en,
    output logic ready
);

    logic [2:0] count;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            count   <= 3'd0;
            bias_en <= 1'b0;
            amp_en  <= 1'b0;
            ready   <= 1'b0;
        end else begin
            bias_en <= 1'b1;
            if (count == 3'd2) amp_en <= 1'b1;
            if (count == 3'd6) ready <= 1'b1;
            // hold the count once ready, so it never wraps
            if (!ready) count <= count + 3'd1;
        end
    end

endmodule
