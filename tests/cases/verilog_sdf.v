module verilog_sdf (a, d0, d1, clk, reset_n, x, q0, q1, q_n0, q_n1, q);
    input a, d0, d1, clk, reset_n;
    output x, q0, q1, q_n0, q_n1, q;

    ivls_lh_1 shifter (.A(a), .X(x));
    ivdfrbp2_1 pair (.D0(d0), .D1(d1), .CLK(clk), .RESET_B(reset_n),
        .Q0(q0), .Q1(q1), .Q_N0(q_n0), .Q_N1(q_n1));
    ivlsdfrbp_1 flop (.D(d0), .CLK(clk), .RESET_B(reset_n), .Q(q));
endmodule
