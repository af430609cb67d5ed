// Testbench of the d_cosim wrapper with bridge-like x between levels.
`timescale 1ns/1ps

module cosim_tb;

    localparam real PERIOD = 20.0;

    logic [7:0] din = 8'b0000_0000;
    wire  [4:0] dout;

    integer checks = 0;
    integer failures = 0;

    dacq_decision_cosim dut (
        .din  (din),
        .dout (dout)
    );

    // Each edge passes through x for 0.2 ns, as adc_bridge reports between its thresholds.
    task automatic drive(input integer index, input logic level);
        din[index] = 1'bx;
        #0.2 din[index] = level;
    endtask

    task automatic clock_edge;
        drive(4, 1'b1);
        #(PERIOD / 2 - 0.2);
        drive(4, 1'b0);
        #(PERIOD / 2 - 0.2);
    endtask

    task automatic expect_dout(input string label, input logic [4:0] expected);
        checks = checks + 1;
        if (dout !== expected) begin
            failures = failures + 1;
            $display("FAIL %s: dout=%b, expected %b at %0t", label, dout, expected, $time);
        end
    endtask

    initial begin
        // RESET
        #1;
        clock_edge();
        expect_dout("reset", 5'b00000);
        drive(5, 1'b1);
        clock_edge();
        expect_dout("released", 5'b00000);

        // FOUR HITS, K=4
        for (int channel = 0; channel < 4; channel++) begin
            drive(channel, 1'b1);
            #2 drive(channel, 1'b0);
        end
        clock_edge();
        expect_dout("four hits", 5'b11111);
        clock_edge();
        expect_dout("four hits, next bit", 5'b00000);

        // THREE HITS, K=4
        for (int channel = 1; channel < 4; channel++) begin
            drive(channel, 1'b1);
            #2 drive(channel, 1'b0);
        end
        clock_edge();
        expect_dout("three hits", 5'b01110);

        // THREE HITS, K=3
        din[7:6] = 2'b01;
        clock_edge();
        clock_edge();
        for (int channel = 0; channel < 3; channel++) begin
            drive(channel, 1'b1);
            #2 drive(channel, 1'b0);
        end
        clock_edge();
        expect_dout("three hits, k=3", 5'b10111);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
