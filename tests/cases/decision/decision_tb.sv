// Directed testbench of dacq_decision for Icarus.
`timescale 1ns/1ps

module decision_tb;

    localparam real PERIOD = 20.0;

    logic [3:0] det = 4'b0000;
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] ksel_drive = 2'b00;
    logic       ksel_open = 1'b1;
    wire  [1:0] ksel;
    wire        bit_out;
    wire  [3:0] hit;

    integer checks = 0;
    integer failures = 0;
    integer unknowns = 0;

    assign ksel = ksel_open ? 2'bzz : ksel_drive;

    dacq_decision dut (
        .DET   (det),
        .CLK   (clk),
        .RST_N (rst_n),
        .KSEL  (ksel),
        .BIT   (bit_out),
        .HIT   (hit)
    );

    always #(PERIOD / 2) clk = ~clk;

    // HELPERS
    // Intra-assignment delays schedule the pulse without blocking the caller.
    task automatic pulse(input integer channel, input real offset, input real width);
        det[channel] <= #(offset) 1'b1;
        det[channel] <= #(offset + width) 1'b0;
    endtask

    task automatic expect_outputs(input string label, input logic [3:0] hit_expected,
                                  input logic bit_expected);
        checks = checks + 1;
        if ((^{bit_out, hit}) === 1'bx) begin
            unknowns = unknowns + 1;
            failures = failures + 1;
            $display("FAIL %s: unknown output BIT=%b HIT=%b at %0t", label, bit_out, hit, $time);
        end else if (hit !== hit_expected || bit_out !== bit_expected) begin
            failures = failures + 1;
            $display("FAIL %s: BIT=%b HIT=%b, expected BIT=%b HIT=%b at %0t",
                     label, bit_out, hit, bit_expected, hit_expected, $time);
        end
    endtask

    // Waits for the boundary that ends the current bit and samples just after it.
    task automatic end_bit;
        @(posedge clk);
        #1;
    endtask

    task automatic set_ksel(input logic [1:0] value);
        ksel_open = 1'b0;
        ksel_drive = value;
        end_bit();
        end_bit();
        end_bit();
    endtask

    function automatic real boundary_offset(input integer index);
        case (index)
            0: boundary_offset = -0.9;
            1: boundary_offset = -0.5;
            2: boundary_offset = -0.1;
            3: boundary_offset = -0.001;
            4: boundary_offset = 0.0;
            5: boundary_offset = 0.001;
            6: boundary_offset = 0.1;
            7: boundary_offset = 0.5;
            default: boundary_offset = 0.9;
        endcase
    endfunction

    function automatic integer ones(input logic [3:0] value);
        ones = value[0] + value[1] + value[2] + value[3];
    endfunction

    integer k;
    integer subset;
    integer bit_index;
    integer counted;
    real    offset;

    initial begin
        // RESET WITH KSEL OPEN
        #1 rst_n = 1'b0;
        #0.5 expect_outputs("reset asserted", 4'b0000, 1'b0);
        pulse(2, 3.0, 2.0);
        end_bit();
        expect_outputs("reset held", 4'b0000, 1'b0);
        end_bit();
        #3 rst_n = 1'b1;
        end_bit();
        expect_outputs("reset released", 4'b0000, 1'b0);

        // DEFAULT K WITH KSEL OPEN
        for (subset = 0; subset < 16; subset++) begin
            for (int channel = 0; channel < 4; channel++)
                if (subset[channel]) pulse(channel, 1.0 + channel, 2.0);
            end_bit();
            expect_outputs($sformatf("open k=4 subset %0d", subset), subset[3:0], ones(subset) >= 4);
        end
        end_bit();
        expect_outputs("open idle", 4'b0000, 1'b0);

        // K FROM KSEL
        for (k = 4; k >= 1; k--) begin
            set_ksel(2'(4 - k));
            for (subset = 0; subset < 16; subset++) begin
                for (int channel = 0; channel < 4; channel++)
                    if (subset[channel]) pulse(channel, 2.0 + 3.0 * channel, 2.0);
                end_bit();
                expect_outputs($sformatf("k=%0d subset %0d", k, subset), subset[3:0], ones(subset) >= k);
            end
        end

        // KSEL LATENCY
        // A change made early in a bit applies to the decision two boundaries later.
        set_ksel(2'b00);
        ksel_drive = 2'b11;
        pulse(0, 2.0, 2.0);
        end_bit();
        expect_outputs("ksel latency, same bit", 4'b0001, 1'b0);
        pulse(0, 2.0, 2.0);
        end_bit();
        expect_outputs("ksel latency, next bit", 4'b0001, 1'b0);
        pulse(0, 2.0, 2.0);
        end_bit();
        expect_outputs("ksel latency, third bit", 4'b0001, 1'b1);

        // UNKNOWN KSEL READS 0
        ksel_open = 1'b0;
        ksel_drive = 2'bxx;
        end_bit();
        end_bit();
        end_bit();
        for (int channel = 0; channel < 3; channel++) pulse(channel, 1.0, 2.0);
        end_bit();
        expect_outputs("ksel x three hits", 4'b0111, 1'b0);
        for (int channel = 0; channel < 4; channel++) pulse(channel, 1.0, 2.0);
        end_bit();
        expect_outputs("ksel x four hits", 4'b1111, 1'b1);

        // SEVERAL EVENTS IN ONE BIT
        set_ksel(2'b00);
        for (int channel = 0; channel < 3; channel++)
            for (int repeat_index = 0; repeat_index < 4; repeat_index++)
                pulse(channel, 1.0 + 4.0 * repeat_index, 2.0);
        end_bit();
        expect_outputs("repeated events, three channels", 4'b0111, 1'b0);
        end_bit();
        expect_outputs("repeated events, next bit empty", 4'b0000, 1'b0);
        set_ksel(2'b11);
        pulse(1, 1.0, 2.0);
        pulse(1, 5.0, 2.0);
        end_bit();
        expect_outputs("repeated events, k=1", 4'b0010, 1'b1);
        end_bit();
        expect_outputs("repeated events, k=1, next bit", 4'b0000, 1'b0);

        // PULSE ACROSS A BOUNDARY
        pulse(3, 17.0, 6.0);
        end_bit();
        expect_outputs("pulse across boundary, first bit", 4'b1000, 1'b1);
        end_bit();
        expect_outputs("pulse across boundary, second bit", 4'b0000, 1'b0);

        // EVENTS NEAR A BOUNDARY
        // The sample point is 1 ns after the boundary, so the edges stay within 0.9 ns of it.
        for (int index = 0; index < 9; index++) begin
            offset = boundary_offset(index);
            @(posedge clk);
            #(PERIOD - 1.0);
            pulse(0, 1.0 + offset, 2.0);
            counted = 0;
            for (bit_index = 0; bit_index < 2; bit_index++) begin
                end_bit();
                checks = checks + 1;
                if ((^{bit_out, hit}) === 1'bx) begin
                    unknowns = unknowns + 1;
                    failures = failures + 1;
                    $display("FAIL boundary %0.3f: unknown output at %0t", offset, $time);
                end
                counted = counted + hit[0];
            end
            checks = checks + 1;
            if (counted != 1) begin
                failures = failures + 1;
                $display("FAIL boundary %0.3f: counted %0d times", offset, counted);
            end
        end

        // RESET DURING A BIT
        pulse(0, 2.0, 2.0);
        pulse(1, 2.0, 2.0);
        #8 rst_n = 1'b0;
        #1 expect_outputs("reset mid-bit", 4'b0000, 1'b0);
        ksel_open = 1'b1;
        #2 rst_n = 1'b1;
        end_bit();
        expect_outputs("reset mid-bit, events dropped", 4'b0000, 1'b0);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
