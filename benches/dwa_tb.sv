// Self-checking testbench of the DWA against a per-element reference, with resets in mid-run.
`timescale 1ns / 1ps

module dwa_tb;

    localparam real PERIOD = 1562.5;
    localparam int CYCLES = 4000;

    logic clk = 1'b0, dec = 1'b0, rst_n = 1'b1, en = 1'b1, even = 1'b1;
    logic [2:0] therm = 3'b000;
    logic [2:0] taken = 3'b000;  // therm at the last dec edge
    logic [2:0] sel_was;         // sel late in the previous cycle
    bit sel_was_valid = 1'b0;
    logic [2:0] dout, sel, sel_d;
    logic first;

    int failures = 0;
    int unknown_after_reset = 0;
    int seed = 17;

    // REFERENCE
    int ref_s1, ref_a, ref_b, ref_phase;
    logic [2:0] ref_sel_d;
    int usage_s1[3], usage_a[3], usage_b[3];

    dwa dut (.*);

    function automatic logic [2:0] pick(int start, int count);
        logic [2:0] chosen = 3'b000;
        for (int k = 0; k < count; k++) chosen[(start + k) % 3] = 1'b1;
        return chosen;
    endfunction

    function automatic int ones(logic [2:0] code);
        return int'(code[0]) + int'(code[1]) + int'(code[2]);
    endfunction

    task automatic check(string what, logic [2:0] got, logic [2:0] want);
        if (got !== want) begin
            failures++;
            if (failures <= 10) $display("mismatch %s at %0t: got %b want %b", what, $time, got, want);
        end
    endtask

    task automatic reference_reset;
        ref_s1 = 0; ref_a = 0; ref_b = 0; ref_phase = 0; ref_sel_d = 3'b000;
        for (int k = 0; k < 3; k++) begin usage_s1[k] = 0; usage_a[k] = 0; usage_b[k] = 0; end
    endtask

    task automatic reference_edge;
        int count = ones(taken);
        if (ref_phase == 0) begin
            ref_phase = 1;
            ref_sel_d = 3'b000;
        end else begin
            ref_phase = 2;
            if (!en) ref_sel_d = taken;
            else if (!even) begin
                ref_sel_d = pick(ref_a, count);
                for (int k = 0; k < count; k++) usage_a[(ref_a + k) % 3]++;
                ref_a = (ref_a + count) % 3;
            end else begin
                ref_sel_d = pick(ref_b, count);
                for (int k = 0; k < count; k++) usage_b[(ref_b + k) % 3]++;
                ref_b = (ref_b + count) % 3;
            end
            if (en) begin
                for (int k = 0; k < count; k++) usage_s1[(ref_s1 + k) % 3]++;
                ref_s1 = (ref_s1 + count) % 3;
            end
        end
    endtask

    function automatic int spread(int first_count, int second_count, int third_count);
        int low = first_count, high = first_count;
        if (second_count < low) low = second_count;
        if (third_count < low) low = third_count;
        if (second_count > high) high = second_count;
        if (third_count > high) high = third_count;
        return high - low;
    endfunction

    // STIMULUS
    initial begin
        reference_reset();
        #1 rst_n = 1'b0;
        #99;
        if ($isunknown(dout) || $isunknown(sel) || $isunknown(sel_d) || $isunknown(first) || first !== 1'b1)
            unknown_after_reset++;

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            if (cycle == 1) rst_n = 1'b1;
            if (cycle == 1700 || cycle == 1900) sel_was_valid = 1'b0;  // en is a static setting
            if (cycle == 1700) en = 1'b0;
            if (cycle == 1900) en = 1'b1;

            // phi1 rising edge starts the cycle
            clk = 1'b1;
            if (rst_n) reference_edge();
            #1;
            check("sel_d", sel_d, ref_sel_d);
            // sel changes on dec alone, so the reference drivers stay still while Cs1 samples
            if (rst_n && sel_was_valid) check("sel through phi1", sel, sel_was);
            if (first !== (ref_phase != 2)) begin
                failures++;
                $display("mismatch first at %0t", $time);
            end
            #759;
            clk = 1'b0;

            // comparators decide at 755 ns, dec rises at 775 ns, before phi2 at 790 ns
            therm = pick(0, $urandom(seed) % 4);
            seed = seed + 1;
            #15;
            dec = 1'b1;
            if (rst_n) taken = therm;
            #1;
            if (rst_n) begin
                check("dout", dout, taken);
                check("sel", sel, en ? pick(ref_s1, ones(taken)) : taken);
                if (ones(sel) != ones(taken)) failures++;
            end

            // a comparator that resolves after dec must change neither the output nor the DAC
            #2;
            therm = pick(0, (ones(therm) + 1 + $urandom(seed) % 3) % 4);
            seed = seed + 1;
            #7;
            if (rst_n) begin
                check("dout held", dout, taken);
                check("sel held", sel, en ? pick(ref_s1, ones(taken)) : taken);
                sel_was = sel;
                sel_was_valid = 1'b1;
            end
            #754;
            dec = 1'b0;

            // even toggles at 1550 ns, reset is asserted here in mid-run
            #(PERIOD - 1540 - 12.5);
            even = ~even;
            if (cycle == 2500) begin
                rst_n = 1'b0;
                sel_was_valid = 1'b0;
                #1;
                reference_reset();
                if ($isunknown(dout) || $isunknown(sel) || $isunknown(sel_d) || $isunknown(first) ||
                    first !== 1'b1 || dout !== 3'b000 || sel_d !== 3'b000 || sel !== 3'b000)
                    unknown_after_reset++;
                even = 1'b1;
            end
            if (cycle == 2502) rst_n = 1'b1;
            #12.5;

            if (rst_n && en && ref_phase == 2 && (spread(usage_s1[0], usage_s1[1], usage_s1[2]) > 1 ||
                                          spread(usage_a[0], usage_a[1], usage_a[2]) > 1 ||
                                          spread(usage_b[0], usage_b[1], usage_b[2]) > 1)) begin
                failures++;
                $display("element usage spread above one at cycle %0d", cycle);
            end
        end

        $display("cycles = %0d", CYCLES);
        $display("failures = %0d", failures);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $finish;
    end

endmodule
