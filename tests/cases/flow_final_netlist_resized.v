module pga_ctrl (amplify,
    amplify_b,
    amplify_g1,
    amplify_g4,
    autozero,
    cm_select,
    noise_hold,
    output_reset,
    phi1,
    phi1e,
    phi2,
    preset,
    range16_sel,
    range_sel,
    rst_n,
    sample,
    sample_early,
    short_b);
 output amplify;
 output amplify_b;
 output amplify_g1;
 output amplify_g4;
 output autozero;
 output cm_select;
 output noise_hold;
 output output_reset;
 input phi1;
 input phi1e;
 input phi2;
 output preset;
 input range16_sel;
 input range_sel;
 input rst_n;
 output sample;
 output sample_early;
 output short_b;

 wire _00_;
 wire _01_;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire net9;
 wire net10;
 wire phi1_first;
 wire phi1_late;
 wire phi1_second;
 wire phi1e_first;
 wire phi1e_late;
 wire phi1e_second;
 wire net1;
 wire net11;
 wire range16_q;
 wire net2;
 wire range_q;
 wire net3;
 wire net4;
 wire net12;
 wire net13;
 wire net14;
 wire phi1_regs;
 wire clknet_0_phi1;
 wire clknet_1_0__leaf_phi1;
 wire clknet_1_1__leaf_phi1;
 wire clknet_0_phi1_regs;
 wire clknet_1_0__leaf_phi1_regs;
 wire clknet_1_1__leaf_phi1_regs;
 wire clknet_0_phi1e;
 wire clknet_1_0__leaf_phi1e;
 wire clknet_1_1__leaf_phi1e;
 wire clknet_0_phi1e_late;
 wire clknet_1_0__leaf_phi1e_late;
 wire clknet_1_1__leaf_phi1e_late;

 sg13g2_nor2_2 _02_ (.A(range_q),
    .B(range16_q),
    .Y(_00_));
 sg13g2_and2_1 _03_ (.A(net1),
    .B(_00_),
    .X(net6));
 sg13g2_and2_1 _04_ (.A(range16_q),
    .B(net1),
    .X(net14));
 sg13g2_nor2b_1 _05_ (.A(_00_),
    .B_N(net1),
    .Y(net7));
 sg13g2_and3_1 _06_ (.X(net8),
    .A(range16_q),
    .B(clknet_1_0__leaf_phi1e),
    .C(clknet_1_0__leaf_phi1e_late));
 sg13g2_and3_1 _07_ (.X(net9),
    .A(range16_q),
    .B(clknet_1_0__leaf_phi1),
    .C(phi1_late));
 sg13g2_nor2_1 _08_ (.A(net1),
    .B(net9),
    .Y(net10));
 sg13g2_nand2_1 _09_ (.Y(_01_),
    .A(clknet_1_1__leaf_phi1e),
    .B(clknet_1_1__leaf_phi1e_late));
 sg13g2_nor2_1 _10_ (.A(range16_q),
    .B(_01_),
    .Y(net13));
 sg13g2_inv_1 _11_ (.Y(net11),
    .A(net4));
 sg13g2_nor2b_1 _12_ (.A(range16_q),
    .B_N(net1),
    .Y(net5));
 sg13g2_buf_1 _15_ (.A(clknet_1_0__leaf_phi1),
    .X(net12));
 sg13g2_buf_4 clkbuf_0_phi1 (.X(clknet_0_phi1),
    .A(phi1));
 sg13g2_buf_4 clkbuf_0_phi1_regs (.X(clknet_0_phi1_regs),
    .A(phi1_regs));
 sg13g2_buf_4 clkbuf_0_phi1e (.X(clknet_0_phi1e),
    .A(phi1e));
 sg13g2_buf_4 clkbuf_0_phi1e_late (.X(clknet_0_phi1e_late),
    .A(phi1e_late));
 sg13g2_buf_4 clkbuf_1_0__f_phi1 (.X(clknet_1_0__leaf_phi1),
    .A(clknet_0_phi1));
 sg13g2_buf_4 clkbuf_1_0__f_phi1_regs (.X(clknet_1_0__leaf_phi1_regs),
    .A(clknet_0_phi1_regs));
 sg13g2_buf_4 clkbuf_1_0__f_phi1e (.X(clknet_1_0__leaf_phi1e),
    .A(clknet_0_phi1e));
 sg13g2_buf_4 clkbuf_1_0__f_phi1e_late (.X(clknet_1_0__leaf_phi1e_late),
    .A(clknet_0_phi1e_late));
 sg13g2_buf_4 clkbuf_1_1__f_phi1 (.X(clknet_1_1__leaf_phi1),
    .A(clknet_0_phi1));
 sg13g2_buf_4 clkbuf_1_1__f_phi1_regs (.X(clknet_1_1__leaf_phi1_regs),
    .A(clknet_0_phi1_regs));
 sg13g2_buf_4 clkbuf_1_1__f_phi1e (.X(clknet_1_1__leaf_phi1e),
    .A(clknet_0_phi1e));
 sg13g2_buf_4 clkbuf_1_1__f_phi1e_late (.X(clknet_1_1__leaf_phi1e_late),
    .A(clknet_0_phi1e_late));
 sg13g2_buf_4 clkbuf_regs_0_phi1 (.X(phi1_regs),
    .A(phi1));
 sg13g2_inv_1 clkload0 (.A(clknet_1_1__leaf_phi1));
 sg13g2_buf_1 clkload1 (.A(clknet_1_1__leaf_phi1e));
 sg13g2_buf_1 clkload2 (.A(clknet_1_0__leaf_phi1e_late));
 sg13g2_buf_1 input1 (.A(phi2),
    .X(net1));
 sg13g2_buf_1 input2 (.A(range16_sel),
    .X(net2));
 sg13g2_buf_1 input3 (.A(range_sel),
    .X(net3));
 sg13g2_buf_1 input4 (.A(rst_n),
    .X(net4));
 sg13g2_buf_1 output10 (.A(net9),
    .X(cm_select));
 sg13g2_buf_1 output11 (.A(net9),
    .X(noise_hold));
 sg13g2_buf_1 output12 (.A(net10),
    .X(output_reset));
 sg13g2_buf_1 output13 (.A(net11),
    .X(preset));
 sg13g2_buf_1 output14 (.A(net12),
    .X(sample));
 sg13g2_buf_1 output15 (.A(net13),
    .X(sample_early));
 sg13g2_buf_1 output16 (.A(net14),
    .X(short_b));
 sg13g2_buf_1 output5 (.A(net1),
    .X(amplify));
 sg13g2_buf_1 output6 (.A(net5),
    .X(amplify_b));
 sg13g2_buf_1 output7 (.A(net6),
    .X(amplify_g1));
 sg13g2_buf_1 output8 (.A(net7),
    .X(amplify_g4));
 sg13g2_buf_1 output9 (.A(net8),
    .X(autozero));
 sg13g2_dlygate4sd3_1 phi1_delay_first (.A(clknet_1_1__leaf_phi1),
    .X(phi1_first));
 sg13g2_dlygate4sd3_1 phi1_delay_second (.A(phi1_first),
    .X(phi1_second));
 sg13g2_dlygate4sd1_1 phi1_delay_third (.A(phi1_second),
    .X(phi1_late));
 sg13g2_dlygate4sd3_1 phi1e_delay_first (.A(clknet_1_0__leaf_phi1e),
    .X(phi1e_first));
 sg13g2_dlygate4sd3_1 phi1e_delay_second (.A(phi1e_first),
    .X(phi1e_second));
 sg13g2_dlygate4sd3_1 phi1e_delay_third (.A(phi1e_second),
    .X(phi1e_late));
 sg13g2_dfrbpq_1 \range16_q$_DFF_PN0_  (.RESET_B(net4),
    .D(net2),
    .Q(range16_q),
    .CLK(clknet_1_0__leaf_phi1_regs));
 sg13g2_dfrbpq_1 \range_q$_DFF_PN0_  (.RESET_B(net4),
    .D(net3),
    .Q(range_q),
    .CLK(clknet_1_1__leaf_phi1_regs));
endmodule
