// Decision register and data-weighted averaging of the three-element DAC, one pointer for Cs1 and one for each Cs2 path.
`timescale 1ns / 1ps

module dwa (
    input  logic       clk,      // phi1, rising edge
    input  logic       dec,      // decision clock, rising between latch and phi2
    input  logic       rst_n,
    input  logic       en,
    input  logic       even,     // high in cycles where path A samples
    input  logic [2:0] therm,    // comparator outputs, thermometer code
    output logic [2:0] dout,     // converter output, therm taken on dec
    output logic [2:0] sel,      // Cs1 elements to vrefp in this phi2, from dout
    output logic [2:0] sel_d,    // transferring Cs2 path's elements to vrefp
    output logic       first     // transferring Cs2 path goes to vcm
);

    logic [1:0] ptr_s1, ptr_a, ptr_b;
    logic [1:0] phase;     // 0 in reset, 1 in the first cycle after release, 2 afterwards
    logic [1:0] count;

    function automatic logic [2:0] rotate(input logic [1:0] ones, input logic [1:0] ptr);
        logic [2:0] mask;
        mask = (3'b001 << ones) - 3'b001;
        case (ptr)
            2'd1:    rotate = {mask[1:0], mask[2]};
            2'd2:    rotate = {mask[0], mask[2:1]};
            default: rotate = mask;
        endcase
    endfunction

    function automatic logic [1:0] advance(input logic [1:0] ptr, input logic [1:0] ones);
        logic [2:0] sum;
        sum = {1'b0, ptr} + {1'b0, ones};
        advance = (sum >= 3'd3) ? 2'(sum - 3'd3) : sum[1:0];
    endfunction

    assign count = 2'(dout[0]) + 2'(dout[1]) + 2'(dout[2]);
    assign first = (phase != 2'd2);

    // DECISION
    // therm is taken once, by one flip-flop a bit, and the output, sel and the next sel_d all
    // come from that register. A comparator near its threshold can still resolve after dec;
    // flip-flops of their own for sel would then take a code other than the output's.
    // ptr_s1 advances on the same edge by the previous code (000 after reset), so sel
    // changes once a cycle, on dec, and the reference drivers stay still while Cs1 samples.
    always_ff @(posedge dec or negedge rst_n) begin
        if (!rst_n) begin
            dout   <= 3'b000;
            ptr_s1 <= 2'd0;
        end else begin
            dout <= therm;
            if (en) ptr_s1 <= advance(ptr_s1, count);
        end
    end

    assign sel = en ? rotate(count, ptr_s1) : dout;

    // POINTERS
    // The edge that starts a cycle sees the previous cycle's decision; the Cs2 path that
    // transfers in this cycle is A when even is low.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= 2'd0;
            ptr_a  <= 2'd0;
            ptr_b  <= 2'd0;
            sel_d  <= 3'b000;
        end else if (phase == 2'd0) begin
            phase <= 2'd1;
            sel_d <= 3'b000;
        end else begin
            phase <= 2'd2;
            if (en) begin
                if (!even) begin
                    sel_d <= rotate(count, ptr_a);
                    ptr_a <= advance(ptr_a, count);
                end else begin
                    sel_d <= rotate(count, ptr_b);
                    ptr_b <= advance(ptr_b, count);
                end
            end else begin
                sel_d <= dout;
            end
        end
    end

endmodule
