skew_span: Q-phase LO buffer delay against the skew code, on its chain inputs
.include ../spice/trim_array.spice
.include ../spice/lo_buffer.spice
.include ../spice/chain.spice

.param code=16
.param per=416.7p

vbuffer vbuffer 0 {vdd}
vchain vchain 0 {vdd}

* LO pair through source resistors
vlop srcp 0 pulse(0 {vdd} 100p 25p 25p {per/2-25p} {per})
vlon srcn 0 pulse({vdd} 0 100p 25p 25p {per/2-25p} {per})
rlop srcp lop 100
rlon srcn lon 100

* skew code on both buffers, as on the Q branch
vc0 c0 0 {vdd*(code-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 c4 0 {vdd*floor(code/16)}
xbuffer_p vbuffer 0 0 lop buf_p c0 c1 c2 c3 c4 lo_buffer
xbuffer_n vbuffer 0 0 lon buf_n c0 c1 c2 c3 c4 lo_buffer

* Each buffer drives one input of each chain of its branch. The chains are parked,
* which leaves the load on the buffers as in the circuit at far less cost.
xpositive vchain 0 buf_p buf_n positive 0 0 0 0 0 vchain chain
xnegative vchain 0 buf_n buf_p negative 0 0 0 0 0 vchain chain

.control
set num_threads=1
option klu
save v(lon) v(buf_n) v(vbuffer) i(vbuffer)
let lag = vector(32)
let failed = 0
let idd_buffer = 0
let half = 0
let ncode = 0
op
let half = v(vbuffer)/2
while ncode < 32
  alterparam code = $&ncode
  reset
  tran 1p 2.2n

  * delay on the falling edge that the chains use
  let tlo = 0
  let tbuf = 0
  meas tran tlo when v(lon)=$&half fall=1 td=1.2n
  meas tran tbuf when v(buf_n)=$&half fall=1 td=$&tlo
  if tbuf <= tlo
    let failed = failed + 1
  end
  let lag[ncode] = tbuf - tlo
  if ncode = 16
    meas tran ibuf avg i(vbuffer) from=1.35n to=2.1834n
    let idd_buffer = -ibuf*1e3/2
  end
  let ncode = ncode + 1
end

let dlag = lag[1,31] - lag[0,30]
let skew_span_ps = (lag[31] - lag[0])*1e12
let skew_step_max_ps = vecmax(abs(dlag))*1e12
let skew_monotonic = 0
if vecmin(dlag) > 0
  let skew_monotonic = 1
end
let idd_buffer_ma = idd_buffer

if failed > 0
  echo skew_span: $&failed measures failed, no figures printed
  quit 1
end
echo skew_step_max_ps = $&skew_step_max_ps
echo skew_span_ps = $&skew_span_ps
echo skew_monotonic = $&skew_monotonic
echo idd_buffer_ma = $&idd_buffer_ma
.endc
.end
