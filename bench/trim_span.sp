trim_span: chain duty at the tap against its code
.include ../spice/trim_array.spice
.include ../spice/lo_buffer.spice
.include ../spice/chain.spice
.include ../spice/tg_mux.spice
.include ../spice/driver.spice
.include ../spice/half_bridge.spice
.include ../spice/detector.spice
.include ../spice/phase_xor.spice

.param code=16
.param per=416.7p
.param inverted=0

* supplies split by block
vbuffer vbuffer 0 {vdd}
vbuffer_n vbuffer_n 0 {vdd}
vdriver vdriver 0 {vdd}
vbridge vbridge 0 {vdd}

* LO pair through source resistors
vlop srcp 0 pulse(0 {vdd} 100p 25p 25p {per/2-25p} {per})
vlon srcn 0 pulse({vdd} 0 100p 25p 25p {per/2-25p} {per})
rlop srcp lop 100
rlon srcn lon 100

* code bits, one code on the chain and on both buffers
vc0 c0 0 {vdd*(code-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 c4 0 {vdd*floor(code/16)}

* sign select, high for the inverted chain's case
vneg neg 0 {vdd*inverted}

* Q branch as in the circuit
* Both buffers sit at mid skew code, as on the I branch.
xbuffer_p vbuffer 0 0 lop buf_p 0 0 0 0 vbuffer lo_buffer
xbuffer_n vbuffer_n 0 0 lon buf_n 0 0 0 0 vbuffer_n lo_buffer
xdriver vdriver 0 buf_p buf_n neg drive c0 c1 c2 c3 c4 0 0 0 0 vdriver driver
xbridge vbridge 0 drive 0 sw tap tap_b 0 vbridge half_bridge

* bridge end, rail held at ground as in calibration
cload sw load 100p
rload load 0 20

* tap loads, the detector and one side of the xor
xdetector vbridge 0 tap tap_b 0 decision detector
xxor vbridge 0 tap tap_b 0 vbridge phase phase_b phase_xor


.control
set num_threads=1
save v(tap) v(drive) v(vbuffer) i(vdriver)
let period = 416.7e-12
let high = vector(32)
let high_mux = vector(32)
let failed = 0
let toggles = vector(32)
let idd_chain = 0
let ncode = 0
while ncode < 32
  alterparam code = $&ncode
  reset
  tran 1p 3.2n

  * The tap swings about 1.3 V into the detector's first section, so the duty is
  * taken from its mean within its own swing, which is what the filter averages.
  meas tran vlow min v(tap) from=1.5n to=3.1668n
  meas tran vhigh max v(tap) from=1.5n to=3.1668n
  meas tran mean_tap avg v(tap) from=1.5n to=3.1668n
  let swing = v(vbuffer)[0]
  let toggles[ncode] = 0
  if vhigh - vlow > 0.5*swing
    let toggles[ncode] = 1
  end
  let high[ncode] = period*(mean_tap - vlow)/(vhigh - vlow + 1e-3)

  * The mux output swings rail to rail, so its duty comes from crossings at half
  * the supply. A crossing that is not found leaves its sentinel and fails the run.
  let half = swing/2
  let mux_rise = 0
  let mux_fall = 0
  meas tran mux_rise when v(drive)=$&half rise=1 td=2n
  meas tran mux_fall when v(drive)=$&half fall=1 td=$&mux_rise
  if mux_rise = 0
    let failed = failed + 1
  end
  if mux_fall <= mux_rise
    let failed = failed + 1
  end
  let high_mux[ncode] = mux_fall - mux_rise


  if ncode = 16
    meas tran ichain avg i(vdriver) from=1.5n to=3.1668n
    let idd_chain = -ichain*1e3
  end
  let ncode = ncode + 1
end

* inverted chain at mid code, on the other LO phase and the mux's other side
* Its duty is taken at the mux alone. The detector's first section (about 12 ns)
* starts from the other level in this case and has not settled within the window,
* and the tap's mean follows the load that it puts on the tap driver.
alterparam inverted = 1
alterparam code = 16
reset
tran 1p 3.2n
let half = v(vbuffer)[0]/2
let mux_rise = 0
let mux_fall = 0
meas tran mux_rise when v(drive)=$&half rise=1 td=2n
meas tran mux_fall when v(drive)=$&half fall=1 td=$&mux_rise
if mux_rise = 0
  let failed = failed + 1
end
if mux_fall <= mux_rise
  let failed = failed + 1
end
let high_mux_inverted = mux_fall - mux_rise

let dhigh = high[1,31] - high[0,30]
let dhigh_mux = high_mux[1,31] - high_mux[0,30]
let chain_duty_mid_pct = high[16]/period*100
let duty_mux_mid_pct = high_mux[16]/period*100
let chain_duty_min_pct = high[0]/period*100
let chain_duty_max_pct = high[31]/period*100
let chain_span_pct = (high[31] - high[0])/period*100
let chain_step_max_ps = vecmax(abs(dhigh))*1e12
let chain_step_max_pct = chain_step_max_ps/416.7*100
let chain_monotonic = 0
if vecmin(dhigh) > 0
  let chain_monotonic = 1
end
let chain_toggles_all = vecmin(toggles)
let duty_mux_min_pct = high_mux[0]/period*100
let duty_mux_max_pct = high_mux[31]/period*100
let mux_span_pct = (high_mux[31] - high_mux[0])/period*100
let mux_step_max_ps = vecmax(abs(dhigh_mux))*1e12
let mux_monotonic = 0
if vecmin(dhigh_mux) > 0
  let mux_monotonic = 1
end
let duty_mux_mid_inverted_pct = high_mux_inverted/period*100
let idd_chain_ma = idd_chain
if toggles[16] = 0
  let failed = failed + 1
end

* Figures are printed only when every crossing was found, so a missing one fails.
if failed > 0
  echo trim_span: $&failed measures failed, no figures printed
  quit 1
end
echo duty_mux_mid_pct = $&duty_mux_mid_pct
echo duty_mux_min_pct = $&duty_mux_min_pct
echo duty_mux_max_pct = $&duty_mux_max_pct
echo mux_span_pct = $&mux_span_pct
echo mux_step_max_ps = $&mux_step_max_ps
echo mux_monotonic = $&mux_monotonic
echo duty_mux_mid_inverted_pct = $&duty_mux_mid_inverted_pct
echo chain_duty_mid_pct = $&chain_duty_mid_pct
echo chain_toggles_all = $&chain_toggles_all

* A code whose tap does not toggle has no duty, so the span and steps are left out.
if chain_toggles_all = 1
  echo chain_duty_min_pct = $&chain_duty_min_pct
  echo chain_duty_max_pct = $&chain_duty_max_pct
  echo chain_span_pct = $&chain_span_pct
  echo chain_step_max_pct = $&chain_step_max_pct
  echo chain_step_max_ps = $&chain_step_max_ps
  echo chain_monotonic = $&chain_monotonic
end
echo idd_chain_ma = $&idd_chain_ma
.endc
.end
