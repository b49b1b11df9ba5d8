phase XOR sign and slope, fed from the taps of the I and Q half bridges
.include ../spice/half_bridge.spice
.include ../spice/phase_xor.spice
.include ../spice/detector.spice

.param per={1/2.4e9}
.param skew=5p
.param delay_a=0
.param delay_b=0

vdda vdda 0 {vdd}
vmux vmux 0 {vdd}
vpd pd 0 0
vcal cal_src 0 {vdd}
rcal cal_src cal 100

* I and Q carriers through the mux output model, Q a quarter period late plus skew
vi si 0 pulse(0 {vdd} {delay_a} 25p 25p {per/2-25p} {per})
vq sq 0 pulse(0 {vdd} {per/4+skew+delay_b} 25p 25p {per/2-25p} {per})
ri si si_r 100
rq sq sq_r 100
xian in_i si_r 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiap in_i si_r vmux vmux sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqan in_q sq_r 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqap in_q sq_r vmux vmux sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* both bridges calibrating with their rails at ground
xbridge_i vdda 0 in_i rail_i sw_i a a_b pd cal half_bridge
xbridge_q vdda 0 in_q rail_q sw_q b b_b pd cal half_bridge
rrail_i rail_i 0 8
rrail_q rail_q 0 8
rsw sw_i sw_q 20

* each bridge's own detector on its taps, as in the circuit
xdet_i vdda 0 a a_b 0 dec_i detector
xdet_q vdda 0 b b_b 0 dec_q detector

xxor vdda 0 a a_b b b_b x x_b phase_xor

* 40 MHz strobe, first edge once the filters have settled from mid supply
vstb stb 0 pulse(0 {vdd} 27n 25p 25p 12.5n 25n)
rstb stb strobe 100

xdet vdda 0 x x_b strobe dec detector
.ic v(xdet.mid_p)={vdd/2} v(xdet.mid_n)={vdd/2} v(xdet.flt_p)={vdd/2} v(xdet.flt_n)={vdd/2}

* logic input load
xln decb dec 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp decb dec vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
set num_threads=1
save v(vdda) v(x) v(x_b) v(dec) v(xxor.xn_i) v(xxor.x_i)
op
let vsupply = v(vdda)
set vdd_text = "$&vsupply"

* decision with Q late by 5 ps, then early by 5 ps
tran 1p 41n 0 2p
unlet dec_late
meas tran dec_late find v(dec) at=40n
let dec_ratio = dec_late/v(vdda)[0]
set dec_late_text = "$&dec_ratio"
alterparam skew = -5p
reset
tran 1p 41n 0 2p
unlet dec_early
meas tran dec_early find v(dec) at=40n
let dec_ratio = dec_early/v(vdda)[0]
set dec_early_text = "$&dec_ratio"
echo "dec_q_late = $dec_late_text"
echo "dec_q_early = $dec_early_text"
let sign_flips = 0
if $dec_late_text > 0.5
  if $dec_early_text < 0.5
    let sign_flips = 1
  end
end
echo "sign_flips = $&sign_flips"

* high time of x in one period at half supply, against 10 ps of delay on a alone and on b alone
alterparam skew = 0
setplot const
let hvec = vector(5)
let svec = vector(5)
let k = 0
foreach step ref a_early a_late b_early b_late
  strcmp differ $step ref
  if $differ = 0
    alterparam delay_a = 0
    alterparam delay_b = 0
  end
  strcmp differ $step a_early
  if $differ = 0
    alterparam delay_a = -10p
    alterparam delay_b = 0
  end
  strcmp differ $step a_late
  if $differ = 0
    alterparam delay_a = 10p
    alterparam delay_b = 0
  end
  strcmp differ $step b_early
  if $differ = 0
    alterparam delay_a = 0
    alterparam delay_b = -10p
  end
  strcmp differ $step b_late
  if $differ = 0
    alterparam delay_a = 0
    alterparam delay_b = 10p
  end
  reset
  tran 0.5p 8n 0 1p
  unlet r1 f1 r2 f2 xmax xmin
  meas tran r1 when v(x)=$vdd_text/2 rise=1 td=5n
  meas tran f1 when v(x)=$vdd_text/2 fall=1 td=$&r1
  meas tran r2 when v(x)=$vdd_text/2 rise=2 td=5n
  meas tran f2 when v(x)=$vdd_text/2 fall=2 td=$&r1
  meas tran xmax max v(x) from=5n to=7n
  meas tran xmin min v(x) from=5n to=7n
  let high_ps = (f1 - r1 + f2 - r2)*1e12
  let swing = (xmax - xmin)/v(vdda)[0]
  echo "high_time_ps_$step = $&high_ps"
  echo "swing_$step = $&swing"
  let hvec[k] = high_ps
  let svec[k] = swing
  let k = k + 1
end
setplot const
let slope_a = (hvec[2] - hvec[1])/20
let slope_b = (hvec[4] - hvec[3])/20
let slope_asymmetry = slope_a + slope_b
let swing_worst = vecmin(svec)
let high_ref = hvec[0]
echo "high_time_ps = $&high_ref"
echo "xor_slope_a = $&slope_a"
echo "xor_slope_b = $&slope_b"
echo "high_time_slope_asymmetry = $&slope_asymmetry"
echo "xor_swing = $&swing_worst"
.endc

.end
