// ----------------------------------------------------------------------------
// verilog_latch_bench.v  Testbench of the huft__cfglat_1 model
// ----------------------------------------------------------------------------
// Outputs are printed just before each next step, and every change with its
// time.
`timescale 1ns / 1ps
`default_nettype none

module verilog_latch_bench;
    reg  D, GATE, RESET_B;
    wire Q, Q_N;
    wire VGND = 1'b0, VNB = 1'b0, VPB = 1'b1, VPWR = 1'b1;

    huft__cfglat_1 dut (.D(D), .GATE(GATE), .RESET_B(RESET_B), .VGND(VGND), .VNB(VNB),
                        .VPB(VPB), .VPWR(VPWR), .Q(Q), .Q_N(Q_N));

    always @(Q)   $display("CHANGE Q %b %0.3f", Q, $realtime);
    always @(Q_N) $display("CHANGE Q_N %b %0.3f", Q_N, $realtime);

    task step(input [8*24-1:0] name, input d, input gate, input reset_b);
        begin
            D = d;
            GATE = gate;
            RESET_B = reset_b;
            $display("APPLY %0s %0.3f", name, $realtime);
            #99.9 $display("STEP %0s %b %b", name, Q, Q_N);
            #0.1;
        end
    endtask

    initial begin
        #100;
        step("power_up",         0, 0, 1);
        step("reset_gate_low",   0, 0, 0);
        step("release_low",      0, 0, 1);
        step("d_rises_closed",   1, 0, 1);
        step("open",             1, 1, 1);
        step("d_falls_open",     0, 1, 1);
        step("d_rises_open",     1, 1, 1);
        step("close",            1, 0, 1);
        step("d_falls_closed",   0, 0, 1);
        step("d_rises_closed_2", 1, 0, 1);
        step("open_2",           1, 1, 1);
        step("reset_gate_high",  1, 1, 0);
        step("release_high",     1, 1, 1);
        step("close_2",          1, 0, 1);
        step("reset_gate_low_2", 1, 0, 0);
        step("release_low_2",    1, 0, 1);
        step("gate_x_same",      0, 1'bx, 1);
        step("gate_x_differs",   1, 1'bx, 1);
        step("close_after_x",    1, 0, 1);
        step("reset_x_unknown",  1, 0, 1'bx);
        step("reset_again",      1, 0, 0);
        step("reset_x_holds_0",  1, 0, 1'bx);
        step("reset_x_open_d0",  0, 1, 1'bx);
        step("reset_x_open_d1",  1, 1, 1'bx);
        step("open_d_x",         1'bx, 1, 1);
        step("open_d1",          1, 1, 1);
        $finish;
    end
endmodule

`default_nettype wire
