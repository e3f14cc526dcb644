// ----------------------------------------------------------------------------
// verilog_flop_bench.v  Testbench of the huft__dff_1 model
// ----------------------------------------------------------------------------
// Q is printed just before each next step, and every change with its time.
`timescale 1ns / 1ps
`default_nettype none

module verilog_flop_bench;
    reg  CLK, D;
    wire Q;
    wire VGND = 1'b0, VNB = 1'b0, VPB = 1'b1, VPWR = 1'b1;

    huft__dff_1 dut (.CLK(CLK), .D(D), .VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR),
                     .Q(Q));

    always @(Q) $display("CHANGE Q %b %0.3f", Q, $realtime);

    task step(input [8*24-1:0] name, input clk, input d);
        begin
            CLK = clk;
            D = d;
            $display("APPLY %0s %0.3f", name, $realtime);
            #99.9 $display("STEP %0s %b", name, Q);
            #0.1;
        end
    endtask

    initial begin
        #100;
        step("power_up",         0, 0);
        step("d_rises_low",      0, 1);
        step("first_edge",       1, 1);
        step("d_falls_high",     1, 0);
        step("clock_falls",      0, 0);
        step("edge_takes_0",     1, 0);
        step("clock_falls_2",    0, 0);
        step("d_rises_low_2",    0, 1);
        step("edge_takes_1",     1, 1);
        step("d_falls_high_2",   1, 0);
        step("high_to_x",        1'bx, 0);
        step("x_to_low",         0, 0);
        step("low_to_x_differs", 1'bx, 0);
        step("clock_low",        0, 0);
        step("edge_takes_0_2",   1, 0);
        step("clock_falls_3",    0, 0);
        step("low_to_x_same",    1'bx, 0);
        step("x_to_high_same",   1, 0);
        step("clock_falls_4",    0, 1);
        step("low_to_x_new",     1'bx, 1);
        step("x_to_high_new",    1, 1);
        step("clock_falls_5",    0, 1);
        step("recovers",         1, 1);
        step("clock_falls_6",    0, 1'bx);
        step("edge_takes_x",     1, 1'bx);
        step("clock_falls_7",    0, 0);
        step("edge_takes_0_3",   1, 0);
        $finish;
    end
endmodule

`default_nettype wire
