duty: trim search of the I+ chain against its own detector, under mismatch
.include ../spice/trim_array.spice
.include ../spice/lo_buffer.spice
.include ../spice/chain.spice
.include ../spice/tg_mux.spice
.include ../spice/driver.spice
.include ../spice/half_bridge.spice
.include ../spice/detector.spice

.param per={1/2.4e9}
.param code=16
.param link=1m force=1g
.param differential=0
.param lo_high={vdd}

vdda vdda 0 {vdd}
vpd pd 0 0
vcal cal 0 {vdd}
vneg neg 0 0

* LO phases through a divider's output resistance
vlo_p lo_p_s 0 pulse(0 {lo_high} 0 25p 25p {per/2-25p} {per})
vlo_n lo_n_s 0 pulse(0 {lo_high} {per/2} 25p 25p {per/2-25p} {per})
rlo_p lo_p_s lo_p 100
rlo_n lo_n_s lo_n 100

* code lines of the positive chain, the negative one at mid code
vc0 c0 0 {vdd*(code-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 c4 0 {vdd*floor(code/16)}

* I branch path from the LO inputs to the timing taps, rail held at ground
xbuf_p vdda 0 pd lo_p buf_p 0 0 0 0 vdda lo_buffer
xbuf_n vdda 0 pd lo_n buf_n 0 0 0 0 vdda lo_buffer
xdriver vdda 0 buf_p buf_n neg drive c0 c1 c2 c3 c4 0 0 0 0 vdda driver
xbridge vdda 0 drive rail sw tap tap_b pd cal half_bridge
rhold rail 0 2
csw sw 0 20p

* detector on the taps, or on a forced difference when its offset is measured
rlink_p tap in_p {link}
rlink_n tap_b in_n {link}
vforce_p force_p 0 {vdd/2 + differential/2}
vforce_n force_n 0 {vdd/2 - differential/2}
rforce_p force_p in_p {force}
rforce_n force_n in_n {force}
vstrobe strobe_s 0 pulse(0 {vdd} 1.5n 100p 100p 1.5n 25n)
rstrobe strobe_s strobe 100
xdet vdda 0 in_p in_n strobe dec detector
xload_n dec_b dec 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_p dec_b dec vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
set num_threads=1
option klu
save v(tap) v(dec) v(vdda)

* vectors made before the first analysis stay visible after every later one
let vdd_value = 0
let low = -0.03
let high = 0.03
let middle = 0
let step = 0
let offset_v = 0
let detector_offset_mv = 0
let code = 0
let bit = 16
let trial = 0
let high_time = 0
let duty = 0
let seen = 0
let residual_pct = 0
op
let vdd_value = v(vdda)

* comparator offset, bisected on a forced difference at the filter inputs
* The LO stops meanwhile, because these runs only need the comparator and cost little that way.
alterparam lo_high = 0
alterparam link = 1g
alterparam force = 1m
while step < 7
  let middle = (low + high)/2
  alterparam differential = $&middle
  reset
  tran 5p 2.8n
  meas tran decision find v(dec) at=2.7n
  * dec high means in_p was read above in_n
  if decision gt vdd_value/2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_v = -(low + high)/2
let detector_offset_mv = offset_v*1000
echo "detector_offset_mv = $&detector_offset_mv"

* duty at the tap for a code, in percent of the period
alterparam lo_high = $&vdd_value
alterparam link = 1m
alterparam force = 1g
alterparam differential = 0
while bit >= 1
  let trial = code + bit
  alterparam code = $&trial
  reset
  tran 2p 3.4n
  meas tran rise_tap when v(tap)=vdd_value/2 rise=4
  meas tran fall_tap when v(tap)=vdd_value/2 fall=4
  meas tran rise_next when v(tap)=vdd_value/2 rise=5
  let high_time = fall_tap - rise_tap
  if high_time lt 0
    let high_time = high_time + (rise_next - rise_tap)
  end
  let duty = high_time/(rise_next - rise_tap)
  * the comparator reads the filtered tap against its complement, plus its offset
  let seen = vdd_value*(2*duty - 1) + offset_v
  if seen lt 0
    let code = trial
  end
  let bit = floor(bit/2)
end

* residual at the code the search ends on
alterparam code = $&code
reset
tran 2p 3.4n
meas tran rise_tap when v(tap)=vdd_value/2 rise=4
meas tran fall_tap when v(tap)=vdd_value/2 fall=4
meas tran rise_next when v(tap)=vdd_value/2 rise=5
let high_time = fall_tap - rise_tap
if high_time lt 0
  let high_time = high_time + (rise_next - rise_tap)
end
let residual_pct = 100*(high_time/(rise_next - rise_tap) - 0.5)
echo "final_code = $&code"
echo "residual_pct = $&residual_pct"
.endc
.end
