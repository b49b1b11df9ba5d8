Follower rails under the bridge load, magnitude steps
.include ../spice/bias.spice
.include ../spice/follower.spice
.include ../spice/trim_array.spice
.include ../spice/lo_buffer.spice
.include ../spice/chain.spice
.include ../spice/tg_mux.spice
.include ../spice/driver.spice
.include ../spice/half_bridge.spice
.include ../spice/output_match.spice
.include ../spice/core_i.spice
.include ../spice/phase_xor.spice
.include ../spice/detector.spice

vdda vdda 0 {vdd}
vsupf vdda vdda_fol 0
vpd pd 0 0
vpdb pd_b 0 {vdd}
iref vdda ibias 10u
vhold hold 0 0

* codes at mid code
vhigh code_high 0 {vdd}
vlow code_low 0 0

* LO phases, 2.4 GHz through 100 ohm
vlo_i_p lo_i_p_source 0 pulse(0 {vdd} 0 25p 25p 183.33p 416.67p)
vlo_q_p lo_q_p_source 0 pulse(0 {vdd} 104.17p 25p 25p 183.33p 416.67p)
vlo_i_n lo_i_n_source 0 pulse(0 {vdd} 208.33p 25p 25p 183.33p 416.67p)
vlo_q_n lo_q_n_source 0 pulse(0 {vdd} 312.5p 25p 25p 183.33p 416.67p)
rlo_i_p lo_i_p_source lo_i_p 100
rlo_q_p lo_q_p_source lo_q_p 100
rlo_i_n lo_i_n_source lo_i_n 100
rlo_q_n lo_q_n_source lo_q_n 100

* magnitudes referred to mag_ref, I 0.7 to 0.1 V and Q 0 to 0.5 V and back
* Each rail is read 5 ns after a step and again over the last 3 ns before the next.
vmagnitude_i magnitude_i 0 pwl(0 0.7 12n 0.7 12.5n 0.1 27n 0.1 27.5n 0.7)
vmagnitude_q magnitude_q 0 pwl(0 0 12n 0 12.5n 0.5 27n 0.5 27.5n 0)
bmag_i mag_i_source 0 v = v(mag_ref_i) + v(magnitude_i)
bmag_q mag_q_source 0 v = v(mag_ref_q) + v(magnitude_q)
rmag_i mag_i_source mag_i 500
rmag_q mag_q_source mag_q 500

* signs low
vneg_i neg_i_source 0 0
vneg_q neg_q_source 0 0
rneg_i neg_i_source neg_i 1k
rneg_q neg_q_source neg_q 1k

* bias and followers
xbias vdda 0 ibias pd pd_b ifol_i ifol_q bias
xfollower_i vdda_fol 0 mag_i rail_i rail_i mag_ref_i ifol_i pd pd_b hold follower
xfollower_q vdda_fol 0 mag_q rail_q rail_q mag_ref_q ifol_q pd pd_b hold follower

* LO buffers at mid code
xbuffer_ip vdda 0 pd lo_i_p buf_i_p code_low code_low code_low code_low code_high lo_buffer
xbuffer_in vdda 0 pd lo_i_n buf_i_n code_low code_low code_low code_low code_high lo_buffer
xbuffer_qp vdda 0 pd lo_q_p buf_q_p code_low code_low code_low code_low code_high lo_buffer
xbuffer_qn vdda 0 pd lo_q_n buf_q_n code_low code_low code_low code_low code_high lo_buffer

* I and Q branches at mid code
xcore_i vdda vdda 0 buf_i_p buf_i_n neg_i rail_i sw_i tap_i tap_i_b pd
+ code_low code_low code_low code_low code_high code_low code_low code_low code_low code_high core_i
xdriver_q vdda 0 buf_q_p buf_q_n neg_q drive_q
+ code_low code_low code_low code_low code_high code_low code_low code_low code_low code_high driver
xbridge_q vdda 0 drive_q rail_q sw_q tap_q tap_q_b pd half_bridge

* match, antenna and the tap loads
xmatch sw_i sw_q rf_p rf_n 0 output_match
rload rf_p rf_n 50
xxor vdda 0 tap_i tap_i_b tap_q tap_q_b phase phase_b phase_xor
xdetector_i vdda 0 tap_i tap_i_b 0 decision_i detector
xdetector_q vdda 0 tap_q tap_q_b 0 decision_q detector
xdetector_iq vdda 0 phase phase_b 0 decision_iq detector

.control
save v(rail_i) v(rail_q) v(mag_ref_i) v(mag_ref_q) v(sw_i) v(sw_q) i(vsupf)
op
let ref_i = v(mag_ref_i)
let ref_q = v(mag_ref_q)
let op_error_i = 1000*(v(rail_i) - 0.7)
let op_error_q = 1000*v(rail_q)
echo "op_rail_error_mv_i = $&op_error_i"
echo "op_rail_error_mv_q = $&op_error_q"
echo "op_mag_ref_i = $&ref_i"
echo "op_mag_ref_q = $&ref_q"

tran 5p 42n
meas tran first_i avg v(rail_i) from=9n to=12n
meas tran first_q avg v(rail_q) from=9n to=12n
meas tran second_i avg v(rail_i) from=24n to=27n
meas tran second_q avg v(rail_q) from=24n to=27n
meas tran third_i avg v(rail_i) from=39n to=42n
meas tran third_q avg v(rail_q) from=39n to=42n
meas tran early_i avg v(rail_i) from=17n to=18n
meas tran early_q avg v(rail_q) from=17n to=18n
meas tran late_i avg v(rail_i) from=32n to=33n
meas tran late_q avg v(rail_q) from=32n to=33n
meas tran ref_i_max max v(mag_ref_i) from=1n to=42n
meas tran ref_i_min min v(mag_ref_i) from=1n to=42n
meas tran ref_q_max max v(mag_ref_q) from=1n to=42n
meas tran ref_q_min min v(mag_ref_q) from=1n to=42n
meas tran supply avg i(vsupf) from=1n to=42n
meas tran start_i avg v(rail_i) from=0 to=1n
meas tran start_q avg v(rail_q) from=0 to=1n
let error_first_i = 1000*(first_i - 0.7)
let error_first_q = 1000*first_q
let error_second_i = 1000*(second_i - 0.1)
let error_second_q = 1000*(second_q - 0.5)
let error_third_i = 1000*(third_i - 0.7)
let error_third_q = 1000*third_q
let start_error_i = 1000*(start_i - 0.7)
let start_error_q = 1000*start_q
let early_error_i = 1000*(early_i - 0.1)
let early_error_q = 1000*(early_q - 0.5)
let late_error_i = 1000*(late_i - 0.7)
let late_error_q = 1000*late_q
let ref_i_span = 1000*(ref_i_max - ref_i_min)
let ref_q_span = 1000*(ref_q_max - ref_q_min)
let supply_ma = 1000*supply
echo "start_rail_error_mv_i = $&start_error_i"
echo "start_rail_error_mv_q = $&start_error_q"
echo "rail_error_mv_i_0p7 = $&error_first_i"
echo "rail_error_mv_q_0 = $&error_first_q"
echo "rail_error_mv_i_0p1 = $&error_second_i"
echo "rail_error_mv_q_0p5 = $&error_second_q"
echo "rail_error_mv_i_0p7_again = $&error_third_i"
echo "rail_error_mv_q_0_again = $&error_third_q"
echo "rail_error_mv_i_5ns_after_fall = $&early_error_i"
echo "rail_error_mv_q_5ns_after_rise = $&early_error_q"
echo "rail_error_mv_i_5ns_after_rise = $&late_error_i"
echo "rail_error_mv_q_5ns_after_fall = $&late_error_q"
echo "mag_ref_span_mv_i = $&ref_i_span"
echo "mag_ref_span_mv_q = $&ref_q_span"
echo "follower_supply_ma = $&supply_ma"
.endc
.end
