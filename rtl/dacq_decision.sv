// Per-channel event latches and the k-of-four bit decision.
`timescale 1ns/1ps

module dacq_decision (
    input  logic [3:0] DET,
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [1:0] KSEL,
    output logic       BIT,
    output logic [3:0] HIT
);

    // KSEL PINS
    // Open pins read 0 on silicon through the rhigh pull-downs in dacq_ksel, and an
    // x or z here takes the else branch to read 0 as well. Synthesis keeps a wire.
    logic [1:0] ksel_pin;

    always_comb begin
        for (int i = 0; i < 2; i++) begin
            if (KSEL[i] == 1'b1)
                ksel_pin[i] = 1'b1;
            else
                ksel_pin[i] = 1'b0;
        end
    end

    // KSEL SYNCHRONIZER
    // ksel_used delays the synchronised value by one more bit, so that a change
    // reaches the decision decoded just after the third boundary.
    logic [1:0] ksel_meta;
    logic [1:0] ksel_sync;
    logic [1:0] ksel_used;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            ksel_meta <= 2'b00;
            ksel_sync <= 2'b00;
            ksel_used <= 2'b00;
        end else begin
            ksel_meta <= ksel_pin;
            ksel_sync <= ksel_meta;
            ksel_used <= ksel_sync;
        end
    end

    // EVENT LATCHES
    // A flag differs from its sampled copy while an event waits for the next boundary.
    // Further edges in the same bit load the same value, so they count once.
    logic [3:0] flag;       // clocked by DET
    logic [3:0] seen;       // flag at the last boundary
    logic [3:0] seen_last;  // flag at the boundary before

    for (genvar channel = 0; channel < 4; channel++) begin : latch
        logic toggle;

        always_ff @(posedge DET[channel] or negedge RST_N) begin
            if (!RST_N)
                toggle <= 1'b0;
            else
                toggle <= ~seen[channel];
        end

        assign flag[channel] = toggle;
    end

    // BOUNDARY SAMPLE
    // seen is the only flop that samples a flag, and HIT, BIT and the toggle flops are
    // all decoded from it, so an edge at the boundary counts in exactly one bit. A
    // metastable seen settles long before the channel's next DET edge, which comes at
    // least one dead time later.
    //
    // Reset is released without a synchronizer. Every flop here loads its reset value
    // until a detection arrives, so flops leaving reset on different edges agree.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            seen <= 4'b0000;
            seen_last <= 4'b0000;
        end else begin
            seen <= flag;
            seen_last <= seen;
        end
    end

    // DECISION
    logic [2:0] count;
    logic [2:0] threshold;

    assign HIT = seen ^ seen_last;
    assign count = {2'b00, HIT[0]} + {2'b00, HIT[1]} + {2'b00, HIT[2]} + {2'b00, HIT[3]};
    assign threshold = 3'd4 - {1'b0, ksel_used};
    assign BIT = count >= threshold;

endmodule
