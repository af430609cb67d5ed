// Reset test of dacq_decision with KSEL open and DET idle.
`timescale 1ns/1ps

module logic_reset;

    localparam real PERIOD = 20.0;
    localparam integer CLOCKS = 22;

    logic [3:0] det = 4'b0000;
    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    wire  [1:0] ksel;           // undriven, as with the pins open
    wire        bit_out;
    wire  [3:0] hit;

    integer samples = 0;
    integer unknowns = 0;

    dacq_decision dut (
        .DET   (det),
        .CLK   (clk),
        .RST_N (rst_n),
        .KSEL  (ksel),
        .BIT   (bit_out),
        .HIT   (hit)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic sample(input string label);
        samples = samples + 1;
        if ((^{bit_out, hit}) === 1'bx) begin
            unknowns = unknowns + 1;
            $display("UNKNOWN %s: BIT=%b HIT=%b at %0t", label, bit_out, hit, $time);
        end
    endtask

    // Any unknown output after reset counts, also between the samples
    bit watching = 1'b0;

    always @(bit_out or hit)
        if (watching && (^{bit_out, hit}) === 1'bx) begin
            unknowns = unknowns + 1;
            $display("UNKNOWN output change: BIT=%b HIT=%b at %0t", bit_out, hit, $time);
        end

    initial begin
        #3 rst_n = 1'b0;
        #1 sample("reset asserted");
        watching = 1'b1;
        #(2 * PERIOD) rst_n = 1'b1;
        repeat (CLOCKS) begin
            @(posedge clk);
            #(PERIOD / 4) sample("after reset");
        end
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
