// Self-checking testbench of dacq_decision against the model's expected bits.
`timescale 1ns/1ps

module logic_bench;

    localparam real PERIOD = 20.0;
    localparam integer MAX_ALTERNATIVES = 16;
    localparam integer MAX_REPORTED = 40;     // failed bits printed in full

    logic [3:0] det = 4'b0000;
    logic       clk;
    logic       rst_n = 1'bx;
    logic [1:0] ksel_drive = 2'b00;
    logic       ksel_open = 1'b1;
    wire  [1:0] ksel;
    wire        bit_out;
    wire  [3:0] hit;

    integer checks = 0;
    integer failures = 0;
    integer unknowns = 0;
    integer groups = 0;

    assign ksel = ksel_open ? 2'bzz : ksel_drive;

    dacq_decision dut (
        .DET   (det),
        .CLK   (clk),
        .RST_N (rst_n),
        .KSEL  (ksel),
        .BIT   (bit_out),
        .HIT   (hit)
    );

    // CLOCK AND RESET
    // Boundaries fall at n * PERIOD, and bit n is read half a period after boundary n + 1.
    always begin
        clk = 1'b1;
        #(PERIOD / 2);
        clk = 1'b0;
        #(PERIOD / 2);
    end

    initial begin
        #1 rst_n = 1'b0;
        #4 rst_n = 1'b1;
    end

    function automatic real ns_of(input longint ps);
        ns_of = ps / 1000.0;
    endfunction

    // STIMULUS
    // Each line is: time in ps, kind (0 DET, 1 KSEL), channel, level or KSEL value (4 is open).
    string stimulus_file;
    string expected_file;
    bit    stimulus_done = 1'b0;

    initial begin : stimulus
        integer file;
        integer kind, channel, value, fields;
        longint time_ps;

        if (!$value$plusargs("stimulus=%s", stimulus_file)) $fatal(1, "no +stimulus= file");
        file = $fopen(stimulus_file, "r");
        if (file == 0) $fatal(1, "can't open %s", stimulus_file);
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %d %d\n", time_ps, kind, channel, value);
            if (fields == -1 && $feof(file)) break;
            if (fields != 4) $fatal(1, "unreadable line in %s", stimulus_file);
            if (ns_of(time_ps) < $realtime) $fatal(1, "stimulus out of order at %0d ps", time_ps);
            #(ns_of(time_ps) - $realtime);
            if (kind == 0)
                det[channel] = value[0];
            else if (value == 4)
                ksel_open = 1'b1;
            else begin
                ksel_open = 1'b0;
                ksel_drive = value[1:0];
            end
        end
        $fclose(file);
        stimulus_done = 1'b1;
    end

    // CHECKER
    logic [3:0] seen_hit [0:1];
    logic       seen_bit [0:1];
    integer     alternative_hit [0:MAX_ALTERNATIVES - 1][0:1];
    integer     alternative_bit [0:MAX_ALTERNATIVES - 1][0:1];

    // Each group is one bit, or the two bits around a boundary with a detection within
    // 1 ns of it. Its lines list every legal outcome as HIT BIT pairs, one pair a bit.
    initial begin : compare
        integer file, fields, first, size, count, index, position;
        integer hit_first, bit_first, hit_second, bit_second;
        bit     unknown, matched;

        if (!$value$plusargs("expected=%s", expected_file)) $fatal(1, "no +expected= file");
        file = $fopen(expected_file, "r");
        if (file == 0) $fatal(1, "can't open %s", expected_file);

        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %d\n", first, size, count);
            if (fields == -1 && $feof(file)) break;
            if (fields != 3) $fatal(1, "unreadable group in %s", expected_file);
            if (size < 1 || size > 2 || count < 1 || count > MAX_ALTERNATIVES)
                $fatal(1, "bad group %0d %0d %0d", first, size, count);
            for (index = 0; index < count; index++) begin
                fields = $fscanf(file, "%d %d %d %d\n", hit_first, bit_first, hit_second, bit_second);
                if (fields != 4) $fatal(1, "unreadable outcome of group %0d", first);
                alternative_hit[index][0] = hit_first;
                alternative_bit[index][0] = bit_first;
                alternative_hit[index][1] = hit_second;
                alternative_bit[index][1] = bit_second;
            end

            unknown = 1'b0;
            for (position = 0; position < size; position++) begin
                if ((first + position + 1.5) * PERIOD < $realtime) $fatal(1, "group %0d out of order", first);
                #((first + position + 1.5) * PERIOD - $realtime);
                seen_hit[position] = hit;
                seen_bit[position] = bit_out;
                if ((^{bit_out, hit}) === 1'bx) unknown = 1'b1;
            end

            matched = 1'b0;
            if (!unknown)
                for (index = 0; index < count; index++) begin
                    if (seen_hit[0] == alternative_hit[index][0][3:0] && seen_bit[0] == alternative_bit[index][0][0]
                        && (size == 1 || (seen_hit[1] == alternative_hit[index][1][3:0]
                                          && seen_bit[1] == alternative_bit[index][1][0])))
                        matched = 1'b1;
                end

            groups = groups + 1;
            checks = checks + size;
            if (unknown) unknowns = unknowns + size;
            if (!matched) begin
                failures = failures + size;
                if (failures <= MAX_REPORTED)
                    $display("FAIL bit %0d (%0d bits, KSEL %b): HIT %b BIT %b, then HIT %b BIT %b; expected HIT %b BIT %b first",
                             first, size, ksel, seen_hit[0], seen_bit[0], seen_hit[1], seen_bit[1],
                             alternative_hit[0][0][3:0], alternative_bit[0][0][0]);
            end
        end
        $fclose(file);

        if (!stimulus_done) $fatal(1, "the expected bits end before the stimulus");
        $display("groups = %0d", groups);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
