* Incora top level
* The logic runs as a d_cosim instance of the model incora_logic, which the testbench
* defines with the path of the compiled incora_ctrl_cosim.
.subckt incora vdda vdda_drv vdda_lo vdda_det vdda_fol vccd vss lo_i_p lo_i_n lo_q_p lo_q_n mag_i mag_q mag_ref_i mag_ref_q
+ neg_i neg_q ibias rf_p rf_n pd clk rst_n trim_load cal_req
+ trim_data24 trim_data23 trim_data22 trim_data21 trim_data20 trim_data19 trim_data18 trim_data17
+ trim_data16 trim_data15 trim_data14 trim_data13 trim_data12 trim_data11 trim_data10 trim_data9
+ trim_data8 trim_data7 trim_data6 trim_data5 trim_data4 trim_data3 trim_data2 trim_data1 trim_data0
+ trim_code24 trim_code23 trim_code22 trim_code21 trim_code20 trim_code19 trim_code18 trim_code17
+ trim_code16 trim_code15 trim_code14 trim_code13 trim_code12 trim_code11 trim_code10 trim_code9
+ trim_code8 trim_code7 trim_code6 trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0

* Logic on vccd
* d_cosim takes each vector most significant bit first.
alogic_in [clk rst_n pd trim_load cal_req
+ trim_data24 trim_data23 trim_data22 trim_data21 trim_data20 trim_data19 trim_data18 trim_data17
+ trim_data16 trim_data15 trim_data14 trim_data13 trim_data12 trim_data11 trim_data10 trim_data9
+ trim_data8 trim_data7 trim_data6 trim_data5 trim_data4 trim_data3 trim_data2 trim_data1 trim_data0]
+ [d_clk d_rst_n d_pd d_trim_load d_cal_req
+ d_data24 d_data23 d_data22 d_data21 d_data20 d_data19 d_data18 d_data17
+ d_data16 d_data15 d_data14 d_data13 d_data12 d_data11 d_data10 d_data9
+ d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0] logic_in
alogic [d_clk d_rst_n d_pd d_trim_load d_cal_req
+ d_data24 d_data23 d_data22 d_data21 d_data20 d_data19 d_data18 d_data17
+ d_data16 d_data15 d_data14 d_data13 d_data12 d_data11 d_data10 d_data9
+ d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0]
+ [d_code24 d_code23 d_code22 d_code21 d_code20 d_code19 d_code18 d_code17
+ d_code16 d_code15 d_code14 d_code13 d_code12 d_code11 d_code10 d_code9
+ d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_pd_a d_cal] incora_logic
alogic_out [d_code24 d_code23 d_code22 d_code21 d_code20 d_code19 d_code18 d_code17
+ d_code16 d_code15 d_code14 d_code13 d_code12 d_code11 d_code10 d_code9
+ d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_pd_a d_cal]
+ [trim_code24 trim_code23 trim_code22 trim_code21 trim_code20 trim_code19 trim_code18 trim_code17
+ trim_code16 trim_code15 trim_code14 trim_code13 trim_code12 trim_code11 trim_code10 trim_code9
+ trim_code8 trim_code7 trim_code6 trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 pd_a cal] logic_out
.model logic_in adc_bridge in_low={vccd/2} in_high={vccd/2} rise_delay=10p fall_delay=10p
* An unknown logic output reads low, so the operating point is taken powered up.
.model logic_out dac_bridge out_low=0 out_high={vccd} out_undef=0 t_rise=100p t_fall=100p

* Power-down complement on vdda
xpd_inv_n pd_b pd_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd_inv_p pd_b pd_a vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Supply decoupling
* Each supply pin comes in through a bond wire of about 1 nH, so each group carries its
* own MIM bank, sized for its charge per carrier cycle at 50 mV of ripple. The units are
* 30 x 30 um, 1.82 pF each, one instance a bank with the kit's mult for its mismatch.
xdecouple_vdda vdda vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=170 mult=170
xdecouple_drv vdda_drv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55 mult=55
xdecouple_lo vdda_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28 mult=28
xdecouple_det vdda_det vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 mult=6
xdecouple_fol vdda_fol vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28 mult=28

* Bias and supply modulators
xbias vdda vss ibias pd_a pd_b ifol_i ifol_q bias
xfollower_i vdda_fol vss mag_i rail_i rail_i mag_ref_i ifol_i pd_a pd_b cal follower
xfollower_q vdda_fol vss mag_q rail_q rail_q mag_ref_q ifol_q pd_a pd_b cal follower

* LO buffers, skew code on Q
xbuffer_ip vdda_lo vss pd_a lo_i_p buf_i_p vss vss vss vss vdda_lo lo_buffer
xbuffer_in vdda_lo vss pd_a lo_i_n buf_i_n vss vss vss vss vdda_lo lo_buffer
xbuffer_qp vdda_lo vss pd_a lo_q_p buf_q_p trim_code10 trim_code11 trim_code12 trim_code13 trim_code14 lo_buffer
xbuffer_qn vdda_lo vss pd_a lo_q_n buf_q_n trim_code10 trim_code11 trim_code12 trim_code13 trim_code14 lo_buffer

* I branch (drawn core) and Q branch
* Codes: I+ [4:0], Q+ [9:5], skew [14:10], I- [19:15], Q- [24:20]
xcore_i vdda vdda_drv vss buf_i_p buf_i_n neg_i rail_i sw_i tap_i tap_i_b pd_a cal
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code15 trim_code16 trim_code17 trim_code18 trim_code19 core_i
xdriver_q vdda_drv vss buf_q_p buf_q_n neg_q drive_q
+ trim_code5 trim_code6 trim_code7 trim_code8 trim_code9 trim_code20 trim_code21 trim_code22 trim_code23 trim_code24 driver
xbridge_q vdda vss drive_q rail_q sw_q tap_q tap_q_b pd_a cal half_bridge

* Load network
xmatch sw_i sw_q rf_p rf_n vss output_match

* Detectors
* The strobe stays low, and the detectors idle, until the calibration sequencer drives it.
xxor vdda_det vss tap_i tap_i_b tap_q tap_q_b phase phase_b phase_xor
xdetector_i vdda_det vss tap_i tap_i_b vss decision_i detector
xdetector_q vdda_det vss tap_q tap_q_b vss decision_q detector
xdetector_iq vdda_det vss phase phase_b vss decision_iq detector
.ends
