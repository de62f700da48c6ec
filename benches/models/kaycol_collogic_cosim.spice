* KAYCOL column logic, co-simulated

.subckt kaycol_collogic_cosim CLK CCLK RSTN START Q RUN UP CMP S1 S2 S3 S4 S5 S6 S7 B0 B1 B2 CAL DONE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 VDD VSS

* Scale the inputs to the supply, so the bridge threshold sits at VDD/2
* CCLK carries the clock's enable window; the Verilog wrapper makes the 100 MHz edges inside it.
Bclk    clk_n    0 V = V(CLK, VSS) / max(V(VDD, VSS), 0.1)
Bcclk   cclk_n   0 V = V(CCLK, VSS) / max(V(VDD, VSS), 0.1)
Brstn   rstn_n   0 V = V(RSTN, VSS) / max(V(VDD, VSS), 0.1)
Bstart  start_n  0 V = V(START, VSS) / max(V(VDD, VSS), 0.1)
Bq      q_n      0 V = V(Q, VSS) / max(V(VDD, VSS), 0.1)
Brun    run_n    0 V = V(RUN, VSS) / max(V(VDD, VSS), 0.1)
Bup     up_n     0 V = V(UP, VSS) / max(V(VDD, VSS), 0.1)
Bcmp    cmp_n    0 V = V(CMP, VSS) / max(V(VDD, VSS), 0.1)
Aadc [cmp_n up_n run_n q_n start_n rstn_n cclk_n clk_n] [cmp_d up_d run_d q_d start_d rstn_d cclk_d clk_d] to_digital
.model to_digital adc_bridge (in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p)

* Run the SystemVerilog in Icarus
* The first node of a list is the most significant bit of the vector.
Alogic [cmp_d up_d run_d q_d start_d rstn_d cclk_d clk_d]
+ [d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d done_d cal_d b2_d b1_d b0_d s7_d s6_d s5_d s4_d s3_d s2_d s1_d]
+ null collogic
.model collogic d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/kaycol_collogic_cosim.vvp"] delay=300p)

* Drive the outputs from 0 to 1, then scale them to the supply
Adac [s1_d s2_d s3_d s4_d s5_d s6_d s7_d b0_d b1_d b2_d cal_d done_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d]
+ [s1_u s2_u s3_u s4_u s5_u s6_u s7_u b0_u b1_u b2_u cal_u done_u d0_u d1_u d2_u d3_u d4_u d5_u d6_u d7_u d8_u d9_u d10_u] to_analog
.model to_analog dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)

Bs1    s1_o    VSS V = V(s1_u) * V(VDD, VSS)
Bs2    s2_o    VSS V = V(s2_u) * V(VDD, VSS)
Bs3    s3_o    VSS V = V(s3_u) * V(VDD, VSS)
Bs4    s4_o    VSS V = V(s4_u) * V(VDD, VSS)
Bs5    s5_o    VSS V = V(s5_u) * V(VDD, VSS)
Bs6    s6_o    VSS V = V(s6_u) * V(VDD, VSS)
Bs7    s7_o    VSS V = V(s7_u) * V(VDD, VSS)
Bb0    b0_o    VSS V = V(b0_u) * V(VDD, VSS)
Bb1    b1_o    VSS V = V(b1_u) * V(VDD, VSS)
Bb2    b2_o    VSS V = V(b2_u) * V(VDD, VSS)
Bcal   cal_o   VSS V = V(cal_u) * V(VDD, VSS)
Bdone  done_o  VSS V = V(done_u) * V(VDD, VSS)
Bd0    d0_o    VSS V = V(d0_u) * V(VDD, VSS)
Bd1    d1_o    VSS V = V(d1_u) * V(VDD, VSS)
Bd2    d2_o    VSS V = V(d2_u) * V(VDD, VSS)
Bd3    d3_o    VSS V = V(d3_u) * V(VDD, VSS)
Bd4    d4_o    VSS V = V(d4_u) * V(VDD, VSS)
Bd5    d5_o    VSS V = V(d5_u) * V(VDD, VSS)
Bd6    d6_o    VSS V = V(d6_u) * V(VDD, VSS)
Bd7    d7_o    VSS V = V(d7_u) * V(VDD, VSS)
Bd8    d8_o    VSS V = V(d8_u) * V(VDD, VSS)
Bd9    d9_o    VSS V = V(d9_u) * V(VDD, VSS)
Bd10   d10_o   VSS V = V(d10_u) * V(VDD, VSS)

* Add the output resistance of a logic gate
Rs1    s1_o    S1    1k
Rs2    s2_o    S2    1k
Rs3    s3_o    S3    1k
Rs4    s4_o    S4    1k
Rs5    s5_o    S5    1k
Rs6    s6_o    S6    1k
Rs7    s7_o    S7    1k
Rb0    b0_o    B0    1k
Rb1    b1_o    B1    1k
Rb2    b2_o    B2    1k
Rcal   cal_o   CAL   1k
Rdone  done_o  DONE  1k
Rd0    d0_o    D0    1k
Rd1    d1_o    D1    1k
Rd2    d2_o    D2    1k
Rd3    d3_o    D3    1k
Rd4    d4_o    D4    1k
Rd5    d5_o    D5    1k
Rd6    d6_o    D6    1k
Rd7    d7_o    D7    1k
Rd8    d8_o    D8    1k
Rd9    d9_o    D9    1k
Rd10   d10_o   D10   1k

.ends kaycol_collogic_cosim
