Follower loop stability, Tian injection at the sense point
.include ../spice/bias.spice
.include ../spice/follower.spice
.include ../spice/half_bridge.spice

vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pd_b 0 {vdd}
vhold hold 0 0
iref vdda nref 10u

.param magnitude=0.35
.param push=0
.param load=120

* bias and both followers, Q idles at zero
xbias vdda 0 nref pd pd_b ibias_i ibias_q bias
xfol vdda 0 mag rail sense mag_ref ibias_i pd pd_b hold follower
xfolq vdda 0 mag_q rail_q rail_q mag_ref_q ibias_q pd pd_b hold follower

* magnitude input through its source impedance
emag nmag 0 mag_ref 0 1
vmag nmagin nmag dc {magnitude}
rmag nmagin mag 1k
emagq nmagq 0 mag_ref_q 0 1
rmagq nmagq mag_q 1k

* half-bridge load, its mean current, and what a sinking case pushes back
* Near a zero rail the bridge returns about 0.46 mA of mean current into the rail.
* The idle cases open the load to 1 Tohm. They stand for a chip that is powered up
* with a magnitude applied and the LO stopped, where the rail carries no DC load.
rload rail 0 {load}
ipush 0 rail dc {push}

* the rail's own half bridge, idle with its input low
vbridge bridge_source 0 0
rbridge bridge_source bridge_in 100
xbridge vdda 0 bridge_in rail sw tap tap_b pd 0 half_bridge
rloadq rail_q 0 120
ipushq 0 rail_q dc 0.46m

* loop break between rail and its sense
vbreak rail sense dc 0 ac 1
iinject 0 rail dc 0 ac 0

.control
set num_threads=1
set worst = 1000
set tags = ( source_0p05 source_0p35 source_0p7 sink_5ma_0p35 sink_10ma_0p7 reverse_0p01 idle_0p2 idle_0p35 idle_0p5 return_0p2 return_0p35 return_0p5 )
set levels = ( 0.05 0.35 0.7 0.35 0.7 0.01 0.2 0.35 0.5 0.2 0.35 0.5 )
set pushes = ( 0 0 0 7.917m 15.833m 0.46m 0 0 0 0.4m 0.4m 0.4m )
set loads = ( 120 120 120 120 120 120 1e12 1e12 1e12 1e12 1e12 1e12 )
let index = 1
foreach tag $tags
  set level = $levels[$&index]
  set current = $pushes[$&index]
  set resistance = $loads[$&index]
  let index = index + 1
  alterparam magnitude = $level
  alterparam push = $current
  alterparam load = $resistance
  reset
  op
  let railnow = v(rail)
  let m2current = 1000*@m.xfol.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
  let m3current = 1000*@m.xfol.xm3.msky130_fd_pr__nfet_01v8[id]
  echo "rail_v_$tag = $&railnow"
  echo "m2_ma_$tag = $&m2current"
  echo "m3_ma_$tag = $&m3current"

  * voltage injection
  alter vbreak acmag = 1
  alter iinject acmag = 0
  alter vmag acmag = 0
  ac dec 40 100k 10g
  set first = $curplot
  let vv = v(rail)
  let iv = i(vbreak)

  * current injection
  alter vbreak acmag = 0
  alter iinject acmag = 1
  ac dec 40 100k 10g
  set second = $curplot
  let vi = v(rail)
  let ii = i(vbreak)
  let d = 2*({$first}.iv*vi - {$first}.vv*ii) + {$first}.vv + ii
  let loop = -1/(1 - 1/d)
  let loopmag = mag(loop)
  let loopph = 180/pi*cph(loop)
  meas ac funity when loopmag=1 fall=last
  meas ac phunity find loopph when loopmag=1 fall=last
  let pm = 180 + phunity
  let fu = funity/1e6
  echo "pm_$tag = $&pm"
  echo "funity_mhz_$tag = $&fu"
  if pm < $worst
    set worst = "$&pm"
  end
  alter iinject acmag = 0
  destroy {$first} {$second}
end
echo "phase_margin_deg = $worst"
.endc
.end
