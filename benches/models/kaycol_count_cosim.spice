* KAYCOL conversion counter, co-simulated

.subckt kaycol_count_cosim CCLK RSTN RUN UP CMP D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 VDD VSS

* Scale the inputs to the supply, so the bridge threshold sits at VDD/2
* CCLK carries the clock's enable window; the Verilog wrapper makes the 100 MHz edges inside it.
Bcclk cclk_n 0 V = V(CCLK, VSS) / max(V(VDD, VSS), 0.1)
Brstn rstn_n 0 V = V(RSTN, VSS) / max(V(VDD, VSS), 0.1)
Brun  run_n  0 V = V(RUN, VSS) / max(V(VDD, VSS), 0.1)
Bup   up_n   0 V = V(UP, VSS) / max(V(VDD, VSS), 0.1)
Bcmp  cmp_n  0 V = V(CMP, VSS) / max(V(VDD, VSS), 0.1)
Aadc [cmp_n up_n run_n rstn_n cclk_n] [cmp_d up_d run_d rstn_d cclk_d] to_digital
.model to_digital adc_bridge (in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p)

* Run the SystemVerilog in Icarus
* The first node of a list is the most significant bit of the vector.
Acount [cmp_d up_d run_d rstn_d cclk_d] [d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] null count
.model count d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/kaycol_count_cosim.vvp"] delay=300p)

* Drive the outputs from 0 to 1, then scale them to the supply
Adac [d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d]
+ [d0_u d1_u d2_u d3_u d4_u d5_u d6_u d7_u d8_u d9_u d10_u] to_analog
.model to_analog dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)

Bd0  d0_o  VSS V = V(d0_u) * V(VDD, VSS)
Bd1  d1_o  VSS V = V(d1_u) * V(VDD, VSS)
Bd2  d2_o  VSS V = V(d2_u) * V(VDD, VSS)
Bd3  d3_o  VSS V = V(d3_u) * V(VDD, VSS)
Bd4  d4_o  VSS V = V(d4_u) * V(VDD, VSS)
Bd5  d5_o  VSS V = V(d5_u) * V(VDD, VSS)
Bd6  d6_o  VSS V = V(d6_u) * V(VDD, VSS)
Bd7  d7_o  VSS V = V(d7_u) * V(VDD, VSS)
Bd8  d8_o  VSS V = V(d8_u) * V(VDD, VSS)
Bd9  d9_o  VSS V = V(d9_u) * V(VDD, VSS)
Bd10 d10_o VSS V = V(d10_u) * V(VDD, VSS)

* Add the output resistance of a logic gate
Rd0  d0_o  D0  1k
Rd1  d1_o  D1  1k
Rd2  d2_o  D2  1k
Rd3  d3_o  D3  1k
Rd4  d4_o  D4  1k
Rd5  d5_o  D5  1k
Rd6  d6_o  D6  1k
Rd7  d7_o  D7  1k
Rd8  d8_o  D8  1k
Rd9  d9_o  D9  1k
Rd10 d10_o D10 1k

.ends kaycol_count_cosim
