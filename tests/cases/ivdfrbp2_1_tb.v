`timescale 1ns/1ps
module ivdfrbp2_1_tb;
    reg clk = 0;
    reg reset_n = 1;
    reg d0 = 0;
    reg d1 = 0;
    wire q0, q1, q_n0, q_n1;

    ivdfrbp2_1 dut (.D0(d0), .D1(d1), .CLK(clk), .RESET_B(reset_n),
        .Q0(q0), .Q1(q1), .Q_N0(q_n0), .Q_N1(q_n1));

    task show(input [8 * 12 - 1:0] step);
        $display("%0s Q0=%b Q1=%b Q_N0=%b Q_N1=%b", step, q0, q1, q_n0, q_n1);
    endtask

    initial begin
        #1 reset_n = 0;
        #4 show("reset");

        // reset holds both bits against a clock edge
        d0 = 1;
        d1 = 1;
        #5 clk = 1;
        #5 show("held");
        clk = 0;
        reset_n = 1;

        d0 = 1;
        d1 = 0;
        #5 clk = 1;
        #0.1 show("before");
        #4.9 show("load_10");
        clk = 0;

        d0 = 0;
        d1 = 1;
        #5 clk = 1;
        #5 show("load_01");
        clk = 0;

        // clear while the clock is low
        #5 reset_n = 0;
        #5 show("clear");
        $finish;
    end
endmodule
