* CONTROLLER
* The RTL runs in Icarus through d_cosim. The bridges stand for the controller's input and output cells.
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rumle_cosim.vvp"] delay=0.4n
Actrl [clk_d rstn_d test_en_d cap_sel2_d cap_sel1_d cap_sel0_d rep1_d rep0_d q_d qb_d lo_d lo_d lo_d lo_d
+ lo_d lo_d lo_d lo_d lo_d lo_d lo_d lo_d lo_d lo_d lo_d lo_d
+ lo_d lo_d lo_d lo_d lo_d lo_d lo_d lo_d lo_d lo_d lo_d lo_d
+ lo_d lo_d lo_d lo_d lo_d lo_d lo_d lo_d lo_d lo_d lo_d lo_d]
+ [ap9_d ap8_d ap7_d ap6_d ap5_d ap4_d ap3_d ap2_d ap1_d ap0_d bp9_d bp8_d
+ bp7_d bp6_d bp5_d bp4_d bp3_d bp2_d bp1_d bp0_d an9_d an8_d an7_d an6_d
+ an5_d an4_d an3_d an2_d an1_d an0_d bn9_d bn8_d bn7_d bn6_d bn5_d bn4_d
+ bn3_d bn2_d bn1_d bn0_d sample_d clkc_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d
+ dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d drdy_d ovr_d tph_d] ctrl_cosim

* One threshold, so that no input passes through the unknown state: Verilog counts 0 to x and x to 1
* as two rising edges, which once slipped the sequence by a cycle.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.05n fall_delay=0.05n
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=0.2n t_fall=0.2n
* TEST_EN, CAP_SEL and REP are driven by the deck, and held low for sixteen-repeat normal conversions.
Ain [CLK RSTN TEST_EN CAP_SEL2 CAP_SEL1 CAP_SEL0 REP1 REP0 Q QB 0] [clk_d rstn_d test_en_d cap_sel2_d cap_sel1_d cap_sel0_d rep1_d rep0_d q_d qb_d lo_d] to_logic
Aout [ap9_d ap8_d ap7_d ap6_d ap5_d ap4_d ap3_d ap2_d ap1_d ap0_d bp9_d bp8_d
+ bp7_d bp6_d bp5_d bp4_d bp3_d bp2_d bp1_d bp0_d an9_d an8_d an7_d an6_d
+ an5_d an4_d an3_d an2_d an1_d an0_d bn9_d bn8_d bn7_d bn6_d bn5_d bn4_d
+ bn3_d bn2_d bn1_d bn0_d sample_d clkc_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d
+ dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d drdy_d ovr_d tph_d]
+ [AP9 AP8 AP7 AP6 AP5 AP4 AP3 AP2 AP1 AP0 BP9 BP8
+ BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 AN9 AN8 AN7 AN6
+ AN5 AN4 AN3 AN2 AN1 AN0 BN9 BN8 BN7 BN6 BN5 BN4
+ BN3 BN2 BN1 BN0 SAMPLE CLKC DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8
+ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY OVR TPH] to_analog
