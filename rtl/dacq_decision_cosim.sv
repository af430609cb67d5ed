// Single-vector wrapper of dacq_decision for ngspice d_cosim.
`timescale 1ns/1ps

module dacq_decision_cosim (
    input  wire [7:0] din,      // {KSEL[1:0], RST_N, CLK, DET[3:0]}
    output wire [4:0] dout      // {BIT, HIT[3:0]}
);

    // EDGE INPUTS
    // adc_bridge reports x between its thresholds, and Icarus takes both 0->x
    // and x->1 as rising edges. Each of RST_N, CLK and DET holds its last
    // valid level instead, so one analog edge makes exactly one digital edge.
    wire [5:0] held;

    for (genvar i = 0; i < 6; i++) begin : hold
        assign held[i] = (din[i] === 1'b1) || (din[i] !== 1'b0 && held[i]);
    end

    // DECISION
    wire       bit_out;
    wire [3:0] hit;

    dacq_decision decision (
        .DET   (held[3:0]),
        .CLK   (held[4]),
        .RST_N (held[5]),
        .KSEL  (din[7:6]),
        .BIT   (bit_out),
        .HIT   (hit)
    );

    assign dout = {bit_out, hit};

endmodule
