Follower transfer, quiescent, power-down and step response
.include ../spice/bias.spice
.include ../spice/follower.spice

vdda vdda 0 {vdd}
vsupf vdda vdda_f 0
vsupb vdda vdda_b 0
iref vdda nref 10u
vhold hold 0 0

* power-down control with real edges
vpdsrc npd 0 dc 0 pulse(0 {vdd} 1 25p 25p 1 2)
rpd npd pd 1k
epdb npdb 0 vdda npd 1
rpdb npdb pd_b 1k

* bias and both followers, Q idles at zero
xbias vdda_b 0 nref pd pd_b ibias_i ibias_q bias
xfol vdda_f 0 mag rail rail mag_ref ibias_i pd pd_b hold follower
xfolq vdda 0 mag_q rail_q rail_q mag_ref_q ibias_q pd pd_b hold follower

* the magnitude DAC's reference inputs
rdac mag_ref dac_ref 10k
cdac dac_ref 0 1p
rdacq mag_ref_q dac_ref_q 10k
cdacq dac_ref_q 0 1p

* Q magnitude, a level above its own reference
vmagqsrc nmagq 0 dc 0
rmagq nmagq mag_q 1k

* magnitude input, a level or step plus an optional full-scale envelope
vmagsrc nmaglevel 0 dc 0 pulse(0 0 1 25p 25p 1 2)
venv envelope 0 dc 0
benv nmagin nmaglevel v = v(envelope)*0.7*abs(sin(2*3.14159265*10e6*time))
rmag nmagin mag 1k

* half-bridge load, mean part and 2.4 GHz part, and a push for the sink test
rload rail 0 120
ipush 0 rail dc 0
iload rail 0 dc 0 pulse(0 0 0 25p 25p 183p 416.7p)
rloadq rail_q 0 120

.control
set num_threads=1
op
let vref = v(mag_ref)
let supply = v(vdda)
set mref = "$&vref"
set vddv = "$&supply"
echo "mag_ref_v = $mref"

* DC transfer
foreach value 0 0.1 0.35 0.7
  let level = $mref + $value
  alter vmagsrc dc = $&level
  op
  let error = 1000*(v(rail) - $value)
  if $value = 0
    let iq = 1000*i(vsupf)
    echo "rail_error_mv_0p0 = $&error"
    echo "quiescent_ma = $&iq"
  end
  if $value = 0.1
    let railvalue = v(rail)
    set rail1 = "$&railvalue"
    echo "rail_error_mv_0p1 = $&error"
  end
  if $value = 0.35
    echo "rail_error_mv_0p35 = $&error"
  end
  if $value = 0.7
    let railvalue = v(rail)
    set rail7 = "$&railvalue"
    let overhead = 1000*(i(vsupf) - v(rail)/120)
    echo "rail_error_mv_0p7 = $&error"
    echo "overhead_ma_full = $&overhead"
  end
end
* full-scale magnitude, the input that gives a 0.7 V rail, found in three steps
let fullscale = $mref + 0.7 + 0.7 - $rail7
set fulllevel = "$&fullscale"
repeat 3
  alter vmagsrc dc = $fulllevel
  op
  let fullscale = $fulllevel + 0.7 - v(rail)
  set fulllevel = "$&fullscale"
end
let headroom = $vddv - $fulllevel
echo "mag_full_scale_v = $fulllevel"
echo "mag_headroom_v = $&headroom"

* zero reference, the magnitude at a zero rail extrapolated from 20 and 50 mV
let refq = v(mag_ref_q)
set mrefq = "$&refq"
let worst_ref = 0
foreach value 0.02 0.05
  let level = $mref + $value
  let levelq = $mrefq + $value
  alter vmagsrc dc = $&level
  alter vmagqsrc dc = $&levelq
  op
  let rail_i = v(rail)
  let rail_q = v(rail_q)
  if $value = 0.02
    set low_i = "$&rail_i"
    set low_q = "$&rail_q"
  else
    set high_i = "$&rail_i"
    set high_q = "$&rail_q"
  end
end
let zero_i = 1000*(0.02 - $low_i*0.03/($high_i - $low_i))
let zero_q = 1000*(0.02 - $low_q*0.03/($high_q - $low_q))
echo "mag_ref_error_mv_i = $&zero_i"
echo "mag_ref_error_mv_q = $&zero_q"
let worst_ref = zero_i
if abs(zero_q) > abs(zero_i)
  let worst_ref = zero_q
end
echo "mag_ref_error_mv = $&worst_ref"
alter vmagqsrc dc = $mrefq

* sink at a 0.35 V rail, the largest net push that moves the rail by 20 mV
let level = $mref + 0.35
alter vmagsrc dc = $&level
op
let railquiet = v(rail)
set quiet = "$&railquiet"
dc ipush 0 40m 0.1m
let rise = v(rail) - $quiet - 0.02
meas dc pushlimit find i-sweep when rise=0 cross=1
meas dc raillimit find v(rail) when rise=0 cross=1
let sink = 1000*(pushlimit - raillimit/120)
echo "sink_ma = $&sink"
destroy $curplot
alter ipush dc = 0

let gain = ($rail7 - $rail1)/0.6
let offset = 1000*($rail1 - 0.1*gain)
echo "dc_gain = $&gain"
echo "dc_offset_mv = $&offset"

* power-down at full scale from a 0.7 V rail, then wake
let fullvalue = $mref + 0.7
set full = "$&fullvalue"
alter vmagsrc dc = $full
alter @vmagsrc[pulse] = [ $full $full 1 25p 25p 1 2 ]
alter @vpdsrc[pulse] = [ 0 $vddv 20n 25p 25p 280n 1 ]
tran 50p 500n
meas tran pdfull avg i(vsupf) from=200n to=295n
meas tran pdbias avg i(vsupb) from=200n to=295n
meas tran railfinal avg v(rail) from=480n to=500n
let band = railfinal*(1 - 10^(-0.5/20))
let outside = abs(v(rail) - railfinal) - band
meas tran inband when outside=0 cross=last from=300n
let pd_full = 1e6*pdfull
let pd_bias = 1e6*pdbias
let wake = (inband - 300n)*1e9
echo "pd_ua_full = $&pd_full"
echo "pd_bias_ua = $&pd_bias"
echo "wake_ns = $&wake"
destroy all

* power-down with mag at 0 V
alter @vmagsrc[pulse] = [ 0 0 1 25p 25p 1 2 ]
alter vmagsrc dc = 0
tran 50p 300n
meas tran pdzero avg i(vsupf) from=200n to=295n
let pd_zero = 1e6*pdzero
echo "pd_ua_zero = $&pd_zero"
destroy all

* step 0.05 to 0.7 V and back
alter @vpdsrc[pulse] = [ 0 0 1 25p 25p 1 2 ]
let lowvalue = $mref + 0.05
set low = "$&lowvalue"
alter vmagsrc dc = $low
alter @vmagsrc[pulse] = [ $low $full 20n 25p 25p 200n 1 ]
tran 20p 420n
meas tran railhigh avg v(rail) from=200n to=219n
meas tran raillow avg v(rail) from=400n to=420n
let stepband = 0.01*(railhigh - raillow)
let risedev = abs(v(rail) - railhigh) - stepband
let falldev = abs(v(rail) - raillow) - stepband
meas tran riseend when risedev=0 cross=last from=20n to=219n
meas tran fallend when falldev=0 cross=last from=220n to=419n
let rise = (riseend - 20n)*1e9
let fall = (fallend - 220n)*1e9
echo "settle_rise_ns = $&rise"
echo "settle_fall_ns = $&fall"
destroy all

* RF ripple at full scale
alter vmagsrc dc = $full
alter @vmagsrc[pulse] = [ $full $full 1 25p 25p 1 2 ]
alter @iload[pulse] = [ -5m 5m 0 25p 25p 183p 416.7p ]
tran 10p 40n
meas tran ripple pp v(rail) from=30n to=40n
let ripple_mv = 1000*ripple
echo "ripple_mv_pp = $&ripple_mv"
destroy all

* full-scale envelope through a zero crossing
alter vmagsrc dc = $mref
alter @vmagsrc[pulse] = [ $mref $mref 1 25p 25p 1 2 ]
alter venv dc = 1
tran 10p 150n
meas tran railmin min v(rail) from=90n to=110n
meas tran mean_ifol avg i(vsupf) from=50n to=150n
let rail_min = 1000*railmin
let ifol = 1000*mean_ifol
echo "envelope_rail_min_mv = $&rail_min"
echo "envelope_supply_ma = $&ifol"
.endc
.end
