* KAYCOL trim logic, co-simulated

.subckt kaycol_trimlogic_cosim CLK RSTN START Q S1 S2 S3 S4 S5 S6 S7 B0 B1 B2 CAL DONE VDD VSS

* Scale the inputs to the supply, so the bridge threshold sits at VDD/2
Bclk   clk_n   0 V = V(CLK, VSS) / max(V(VDD, VSS), 0.1)
Brstn  rstn_n  0 V = V(RSTN, VSS) / max(V(VDD, VSS), 0.1)
Bstart start_n 0 V = V(START, VSS) / max(V(VDD, VSS), 0.1)
Bq     q_n     0 V = V(Q, VSS) / max(V(VDD, VSS), 0.1)
Aadc [q_n start_n rstn_n clk_n] [q_d start_d rstn_d clk_d] to_digital
.model to_digital adc_bridge (in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p)

* Run the SystemVerilog in Icarus
* The first node of a list is the most significant bit of the vector.
Alogic [q_d start_d rstn_d clk_d] [done_d cal_d b2_d b1_d b0_d s7_d s6_d s5_d s4_d s3_d s2_d s1_d] null trimlogic
.model trimlogic d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/kaycol_trimlogic_cosim.vvp"] delay=300p)

* Drive the outputs from 0 to 1, then scale them to the supply
Adac [s1_d s2_d s3_d s4_d s5_d s6_d s7_d b0_d b1_d b2_d cal_d done_d]
+ [s1_u s2_u s3_u s4_u s5_u s6_u s7_u b0_u b1_u b2_u cal_u done_u] to_analog
.model to_analog dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)

Bs1   s1_o   VSS V = V(s1_u) * V(VDD, VSS)
Bs2   s2_o   VSS V = V(s2_u) * V(VDD, VSS)
Bs3   s3_o   VSS V = V(s3_u) * V(VDD, VSS)
Bs4   s4_o   VSS V = V(s4_u) * V(VDD, VSS)
Bs5   s5_o   VSS V = V(s5_u) * V(VDD, VSS)
Bs6   s6_o   VSS V = V(s6_u) * V(VDD, VSS)
Bs7   s7_o   VSS V = V(s7_u) * V(VDD, VSS)
Bb0   b0_o   VSS V = V(b0_u) * V(VDD, VSS)
Bb1   b1_o   VSS V = V(b1_u) * V(VDD, VSS)
Bb2   b2_o   VSS V = V(b2_u) * V(VDD, VSS)
Bcal  cal_o  VSS V = V(cal_u) * V(VDD, VSS)
Bdone done_o VSS V = V(done_u) * V(VDD, VSS)

* Add the output resistance of a logic gate
Rs1   s1_o   S1   1k
Rs2   s2_o   S2   1k
Rs3   s3_o   S3   1k
Rs4   s4_o   S4   1k
Rs5   s5_o   S5   1k
Rs6   s6_o   S6   1k
Rs7   s7_o   S7   1k
Rb0   b0_o   B0   1k
Rb1   b1_o   B1   1k
Rb2   b2_o   B2   1k
Rcal  cal_o  CAL  1k
Rdone done_o DONE 1k

.ends kaycol_trimlogic_cosim
