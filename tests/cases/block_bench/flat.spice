* ---------------------------------------------------------------------------
* flat.spice  adder2_core's ports, rails and delay-line nodes, no function
* ---------------------------------------------------------------------------

.subckt adder2_core a0 a1 b0 b1 clk s0 s0_n s1 s1_n c2 c2_n VDD VSS
X0 d_a0 d_a0_n d_b0 d_b0_n sg13_lv_nmos w=0.5u l=0.13u
X1 d_a1 d_a1_n d_b1 d_b1_n sg13_lv_nmos w=0.5u l=0.13u
X2 d_s0 d_s0_n d_c1 d_c1_n sg13_lv_nmos w=0.5u l=0.13u
X3 d_p1 d_p1_n d_s1 d_s1_n sg13_lv_nmos w=0.5u l=0.13u
X4 d_g1 d_g1_n d_g2 d_g2_n sg13_lv_nmos w=0.5u l=0.13u
X5 d_c2 d_c2_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X6 xconv_a0_clk_d xconv_b0_clk_d xconv_a1_clk_d xconv_b1_clk_d sg13_lv_nmos w=0.5u l=0.13u
X7 xconv_a0_xdl_d1 xconv_b0_xdl_d1 xconv_a1_xdl_d1 xconv_b1_xdl_d1 sg13_lv_nmos w=0.5u l=0.13u
X8 xconv_a0_xdl_d2 xconv_b0_xdl_d2 xconv_a1_xdl_d2 xconv_b1_xdl_d2 sg13_lv_nmos w=0.5u l=0.13u
C0 d_a0 VSS 1e-15
.ends adder2_core
