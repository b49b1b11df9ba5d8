half bridge under bridge-end loads, taps into the detectors and the phase xor
.include ../spice/half_bridge.spice
.include ../spice/detector.spice
.include ../spice/phase_xor.spice

.param rail=0.7
.param rl=20
.param cs=100p
.param ls=0.0442n
.param itest=0
.param iac=0
.param igh=0
.param igl=0
.param vlo=0
.param vhi={vdd}
.param pdn=0
.param calv=0
.param freq=2.4e9
.param per={1/2.4e9}

vdda vdda 0 {vdd}
vddq vddq 0 {vdd}
vmux vmux 0 {vdd}
vpd pd_src 0 {pdn}
rpd pd_src pd 100
vcal cal_src 0 {calv}
rcal cal_src cal 100

* carriers through the mux output model, Q a quarter period late
vlo lo 0 pulse({vlo} {vhi} 0 25p 25p {per/2-25p} {per})
rlo lo lo_r 100
xmn in lo_r 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp in lo_r vmux vmux sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vloq loq 0 pulse(0 {vdd} {per/4} 25p 25p {per/2-25p} {per})
rloq loq loq_r 100
xmqn inq loq_r 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqp inq loq_r vmux vmux sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* rail as the follower presents it, its source resistance and its four decoupling units
vrail rail_src 0 {rail}
rrail rail_src rail 8
xcd1 rail 0 sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3
xcd2 rail 0 sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3
xcd3 rail 0 sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3
xcd4 rail 0 sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3

* bridge under test and the Q bridge that feeds the other xor inputs, on its own supply
xdut vdda 0 in rail sw tap tap_b pd cal half_bridge
xbridge_q vddq 0 inq railq swq tapq tapq_b pd cal half_bridge
rrailq railq 0 8
xcdq railq 0 sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3
cloadq swq ldq 100p
rloadq ldq 0 20

* taps into the detectors and the phase xor as in the circuit, strobe idle
xxor vddq 0 tap tap_b tapq tapq_b phase phase_b phase_xor
xdetector_i vddq 0 tap tap_b 0 decision_i detector
xdetector_q vddq 0 tapq tapq_b 0 decision_q detector
xdetector_iq vddq 0 phase phase_b 0 decision_iq detector

* load, series capacitor doubles as the dc block
cload sw ld1 {cs}
lload ld1 ld2 {ls}
rload ld2 0 {rl}
itest sw 0 dc {itest} ac {iac}

* small-signal probes on the switch gates
igate_h 0 xdut.gh dc 0 ac {igh}
igate_l 0 xdut.gl dc 0 ac {igl}

* projection onto the carrier
bsin psin 0 v=v(sw)*sin(2*pi*freq*time)
bcos pcos 0 v=v(sw)*cos(2*pi*freq*time)
bisin qsin 0 v=i(lload)*sin(2*pi*freq*time)
bicos qcos 0 v=i(lload)*cos(2*pi*freq*time)

* switch gate drive against each switch's source, and tap levels against half supply
bgsh vgsh 0 v=v(xdut.gh)-v(sw)
btaph taph 0 v=v(tap) > {vdd/2} ? 1 : 0
btapbh tapbh 0 v=v(tap_b) > {vdd/2} ? 1 : 0
brailp prail 0 v=-i(vrail)*v(rail_src)

.control
set num_threads=1
save v(vdda) v(rail) v(sw) v(tap) v(tap_b) v(psin) v(pcos) v(qsin) v(qcos) i(vdda) i(vrail) i(lload) v(xdut.gh) v(xdut.gl) v(vgsh) v(taph) v(tapbh) v(prail)
op
let vsupply = v(vdda)
set vddtext = "$&vsupply"
setplot const
let f0 = 2.4e9
let period = 1/f0
let omega = 2*pi*f0
let t1 = 8e-9
let t2 = t1 + 12*period
let vddv = $vddtext
let railv = 0
let rhigh = 0
let rlow = 0
let tcross = 0
let tsource = 0
let crossing = vector(3)
let source = vector(3)
let vload = j(vector(3))
let iload = j(vector(3))
let zsrc = j(0)
let il = 0
let spread_worst = 0
let source_spread_worst = 0
let ron_high_worst = 0
let ron_low_worst = 0
let idd_full = 0
let pout_mw = 0
let prail_mw = 0
let dead_rise_ps = 0
let dead_fall_ps = 0
let rl_now = 20
let cgate_high_on = 0
let cgate_high_off = 0
let cgate_low_on = 0
let cgate_low_off = 0

foreach railmv 200 500 700
  set railtag = r$railmv
  let railv = $railmv/1000
  alterparam rail = $&railv

* on-resistance, 10 mA out of sw for the high side and into sw for the low side
* (the mux model inverts, so a low carrier source turns the high side on)
  alterparam vlo = 0
  alterparam vhi = 0
  alterparam itest = 10m
  reset
  op
  let rhigh = (v(rail) - v(sw))/10m
  alterparam vlo = $&vddv
  alterparam vhi = $&vddv
  alterparam itest = -10m
  reset
  op
  let rlow = v(sw)/10m
  echo "ron_high_$railtag = $&rhigh"
  echo "ron_low_$railtag = $&rlow"
  if rhigh > ron_high_worst
    let ron_high_worst = rhigh
  end
  if rlow > ron_low_worst
    let ron_low_worst = rlow
  end
  alterparam vlo = 0
  alterparam vhi = $&vddv
  alterparam itest = 0

* 10 - j10, 10 + j10 and 20 ohm, the 100 pf block folded into the series element
  let il = 0
  foreach loadtag _cap _ind _res
    strcmp differ $loadtag _cap
    if $differ = 0
      alterparam rl = 10
      alterparam cs = 6.631p
      alterparam ls = 1p
      let rl_now = 10
    end
    strcmp differ $loadtag _ind
    if $differ = 0
      alterparam rl = 10
      alterparam cs = 100p
      alterparam ls = 0.7074n
      let rl_now = 10
    end
    strcmp differ $loadtag _res
    if $differ = 0
      alterparam rl = 20
      alterparam cs = 100p
      alterparam ls = 0.0442n
      let rl_now = 20
    end
    reset
    tran 0.5p $&t2 0 1p
    unlet vs vc is ic idd prail_avg
    meas tran vs integ v(psin) from=$&t1 to=$&t2
    meas tran vc integ v(pcos) from=$&t1 to=$&t2
    meas tran is integ v(qsin) from=$&t1 to=$&t2
    meas tran ic integ v(qcos) from=$&t1 to=$&t2
    meas tran idd avg i(vdda) from=$&t1 to=$&t2
    meas tran prail_avg avg v(prail) from=$&t1 to=$&t2

* dead time of each edge at 0.4 V of gate drive, negative for an overlap
* The high side counts as off only once gh is below 0.4 V against ground, because the low
* side pulls sw to ground and the high side would conduct again as a follower.
    unlet ton_h toff_l ton_l toff_h
    meas tran ton_h when v(vgsh)=0.4 rise=1 td=$&t1
    let tback = ton_h - period/2
    meas tran toff_l when v(xdut.gl)=0.4 fall=1 td=$&tback
    meas tran ton_l when v(xdut.gl)=0.4 rise=1 td=$&t1
    let tback = ton_l - period/2
    meas tran toff_h when v(xdut.gh)=0.4 fall=1 td=$&tback
    let dead_rise_ps = (ton_h - toff_l)*1e12
    let dead_fall_ps = (ton_l - toff_h)*1e12
    let amp = 2*sqrt(is^2 + ic^2)/(t2 - t1)
    let pout_mw = 0.5*amp^2*rl_now*1000
    let prail_mw = prail_avg*1000
    echo "dead_rise_ps_$railtag$loadtag = $&dead_rise_ps"
    echo "dead_fall_ps_$railtag$loadtag = $&dead_fall_ps"
    echo "pout_mw_$railtag$loadtag = $&pout_mw"
    echo "prail_mw_$railtag$loadtag = $&prail_mw"

    let vph = vs + j(vc)
    let iph = is + j(ic)
    let vload[il] = vph
    let iload[il] = iph
    let tcross = -ph(vph)/omega
    if tcross < 0
      let tcross = tcross + period
    end
    let crossing[il] = tcross
    let tps = tcross*1e12
    let idd_full = -idd*1000
    echo "crossing_ps_$railtag$loadtag = $&tps"
    echo "idd_ma_$railtag$loadtag = $&idd_full"
    let il = il + 1
  end

* Thevenin source from the two reactive loads, then its crossing under each load
  let zsrc = (vload[1] - vload[0])/(iload[0] - iload[1])
  let rsrc = real(zsrc)
  echo "source_resistance_ohm_$railtag = $&rsrc"
  let il = 0
  while il < 3
    let tsource = -ph(vload[il] + zsrc*iload[il])/omega
    if tsource < 0
      let tsource = tsource + period
    end
    let source[il] = tsource
    let il = il + 1
  end

* largest difference between loads at this rail
  let rail_spread = 0
  let rail_source_spread = 0
  let ia = 0
  while ia < 3
    let ib = 0
    while ib < 3
      let dc = abs(crossing[ia] - crossing[ib])
      if dc > period/2
        let dc = period - dc
      end
      if dc > rail_spread
        let rail_spread = dc
      end
      if dc > spread_worst
        let spread_worst = dc
      end
      let ds = abs(source[ia] - source[ib])
      if ds > period/2
        let ds = period - ds
      end
      if ds > rail_source_spread
        let rail_source_spread = ds
      end
      if ds > source_spread_worst
        let source_spread_worst = ds
      end
      let ib = ib + 1
    end
    let ia = ia + 1
  end
  let rail_spread_ps = rail_spread*1e12
  let rail_source_spread_ps = rail_source_spread*1e12
  echo "phase_spread_ps_$railtag = $&rail_spread_ps"
  echo "source_phase_spread_ps_$railtag = $&rail_source_spread_ps"
end

* calibration running, full rail and 20 ohm, taps into the detectors and the xor
alterparam calv = $&vddv
reset
tran 0.5p $&t2 0 1p
unlet idd_cal tap_max tap_min tapb_max tapb_min tap_rise tapb_fall tap_fall tapb_rise duty_tap duty_tapb
meas tran idd_cal avg i(vdda) from=$&t1 to=$&t2
meas tran tap_max max v(tap) from=$&t1 to=$&t2
meas tran tap_min min v(tap) from=$&t1 to=$&t2
meas tran tapb_max max v(tap_b) from=$&t1 to=$&t2
meas tran tapb_min min v(tap_b) from=$&t1 to=$&t2
let taps_toggle = 0
if tap_max - tap_min > vddv/2
  if tapb_max - tapb_min > vddv/2
    let taps_toggle = 1
  end
end
set toggle_text = "$&taps_toggle"

* these measures fail, and the run with them, when the taps do not cross half supply
meas tran tap_rise when v(tap)=$vddtext/2 rise=2 td=$&t1
let tback = tap_rise - period/2
meas tran tapb_fall when v(tap_b)=$vddtext/2 fall=1 td=$&tback
meas tran tap_fall when v(tap)=$vddtext/2 fall=1 td=$&tap_rise
let tback = tap_fall - period/2
meas tran tapb_rise when v(tap_b)=$vddtext/2 rise=1 td=$&tback
meas tran duty_tap avg v(taph) from=$&t1 to=$&t2
meas tran duty_tapb avg v(tapbh) from=$&t1 to=$&t2
let idd_cal_ma = -idd_cal*1000
let skew_a = (tapb_fall - tap_rise)*1e12
let skew_b = (tapb_rise - tap_fall)*1e12
let skew_worst = abs(skew_a)
if abs(skew_b) > skew_worst
  let skew_worst = abs(skew_b)
end
let duty_error = (duty_tap + duty_tapb - 1)*100
let duty_tap_pct = duty_tap*100
let duty_tapb_pct = duty_tapb*100
set idd_cal_text = "$&idd_cal_ma"
set skew_a_text = "$&skew_a"
set skew_b_text = "$&skew_b"
set skew_text = "$&skew_worst"
set duty_error_text = "$&duty_error"
set duty_tap_text = "$&duty_tap_pct"
set duty_tapb_text = "$&duty_tapb_pct"
alterparam calv = 0

* switch gate capacitance from the admittance of each gate node, switch on and switch off
alterparam rail = 0.7
alterparam vlo = 0
alterparam vhi = 0
alterparam itest = 10m
alterparam igh = 1
reset
ac lin 1 2.4e9 2.4e9
let cg = imag(1/v(xdut.gh))/omega*1e12
set cgh_on_text = "$&cg"
alterparam igh = 0
alterparam igl = 1
reset
ac lin 1 2.4e9 2.4e9
let cg = imag(1/v(xdut.gl))/omega*1e12
set cgl_off_text = "$&cg"
alterparam vlo = $&vddv
alterparam vhi = $&vddv
alterparam itest = -10m
reset
ac lin 1 2.4e9 2.4e9
let cg = imag(1/v(xdut.gl))/omega*1e12
set cgl_on_text = "$&cg"
alterparam igl = 0
alterparam igh = 1
reset
ac lin 1 2.4e9 2.4e9
let cg = imag(1/v(xdut.gh))/omega*1e12
set cgh_off_text = "$&cg"
alterparam igh = 0
alterparam itest = 0

* switch node capacitance, both switches off, from a small-signal run
alterparam rail = 0.35
alterparam pdn = $&vddv
alterparam vlo = 0
alterparam vhi = 0
alterparam cs = 1f
alterparam iac = 1
reset
ac lin 1 2.4e9 2.4e9
let csw_pf = 1e12/(omega*abs(v(sw))) - 1e-3
set csw_text = "$&csw_pf"

* power-down supply current with the carrier held still
op
let idd_pd_ua = -i(vdda)*1e6
set idd_pd_text = "$&idd_pd_ua"
setplot const
let csw_pf = $csw_text
let cgate_on_pf = $cgh_on_text + $cgl_on_text
let cgate_off_pf = $cgh_off_text + $cgl_off_text
let cgate_pf = cgate_on_pf
if cgate_off_pf > cgate_pf
  let cgate_pf = cgate_off_pf
end
let spread_ps = spread_worst*1e12
let source_spread_ps = source_spread_worst*1e12
echo "phase_spread_ps = $&spread_ps"
echo "source_phase_spread_ps = $&source_spread_ps"
echo "ron_high_ohm = $&ron_high_worst"
echo "ron_low_ohm = $&ron_low_worst"
echo "csw_pf = $&csw_pf"
echo "cgate_high_on_pf = $cgh_on_text"
echo "cgate_high_off_pf = $cgh_off_text"
echo "cgate_low_on_pf = $cgl_on_text"
echo "cgate_low_off_pf = $cgl_off_text"
echo "cgate_on_pf = $&cgate_on_pf"
echo "cgate_off_pf = $&cgate_off_pf"
echo "cgate_pf = $&cgate_pf"
echo "idd_ma = $&idd_full"
echo "pout_mw = $&pout_mw"
echo "prail_mw = $&prail_mw"
echo "dead_rise_ps = $&dead_rise_ps"
echo "dead_fall_ps = $&dead_fall_ps"
echo "idd_cal_ma = $idd_cal_text"
echo "taps_toggle = $toggle_text"
echo "tap_skew_rise_ps = $skew_a_text"
echo "tap_skew_fall_ps = $skew_b_text"
echo "tap_skew_ps = $skew_text"
echo "tap_duty_pct = $duty_tap_text"
echo "tap_b_duty_pct = $duty_tapb_text"
echo "tap_duty_error_pct = $duty_error_text"
echo "idd_pd_ua = $idd_pd_text"
.endc

.end
