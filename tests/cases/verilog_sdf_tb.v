`timescale 1ns/1ps
module verilog_sdf_tb;
    reg a = 0;
    reg d0 = 0;
    reg d1 = 0;
    reg clk = 0;
    reg reset_n = 1;
    wire x, q0, q1, q_n0, q_n1, q;
    reg [8 * 256 - 1:0] sdf;
    realtime start;

    verilog_sdf dut (a, d0, d1, clk, reset_n, x, q0, q1, q_n0, q_n1, q);

    initial begin
        if ($value$plusargs("sdf=%s", sdf))
            $sdf_annotate(sdf, dut);
        #1 reset_n = 0;
        #5 reset_n = 1;
        d0 = 1;

        #5 a = 1;
        start = $realtime;
        @(posedge x) $display("A_X %.3f", $realtime - start);

        #5 clk = 1;
        start = $realtime;
        @(posedge q0) $display("CLK_Q0 %.3f", $realtime - start);

        #5 reset_n = 0;
        start = $realtime;
        @(negedge q0) $display("RESET_B_Q0 %.3f", $realtime - start);
        $finish;
    end
endmodule
