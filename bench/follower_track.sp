Follower rails tracking a full-scale message on the half-bridge rail load
.include ../spice/bias.spice
.include ../spice/follower.spice

vdda vdda 0 {vdd}
vsupf vdda vdda_fol 0
vpd pd 0 0
vpdb pd_b 0 {vdd}
vhold hold 0 0
iref vdda ibias 10u

* bias and followers
xbias vdda 0 ibias pd pd_b ifol_i ifol_q bias
xfollower_i vdda_fol 0 mag_i rail_i rail_i mag_ref_i ifol_i pd pd_b hold follower
xfollower_q vdda_fol 0 mag_q rail_q rail_q mag_ref_q ifol_q pd pd_b hold follower

* magnitude DAC, its reference read through 10 ns of RC
rdac_i mag_ref_i dac_ref_i 10k
cdac_i dac_ref_i 0 1p
rdac_q mag_ref_q dac_ref_q 10k
cdac_q dac_ref_q 0 1p
bmag_i mag_i_source 0 v = v(dac_ref_i) + 0.7*abs(cos(2*pi*10e6*time))
bmag_q mag_q_source 0 v = v(dac_ref_q) + 0.7*abs(sin(2*pi*10e6*time))
rmag_i mag_i_source mag_i 500
rmag_q mag_q_source mag_q 500

* Rail load of each half bridge, its mean current at 120 ohm, and the 0.46 mA that a
* bridge returns into a rail held near zero while the other rail is at full scale.
bload_i rail_i 0 i = v(rail_i)/120 - 0.46m*max(0, 1 - v(rail_i)/0.1)
bload_q rail_q 0 i = v(rail_q)/120 - 0.46m*max(0, 1 - v(rail_q)/0.1)

.control
set num_threads=1
save v(rail_i) v(rail_q) i(vsupf)
tran 20p 112n 0 20p
let period = 1/2.4e9

* rail of the flipping branch over the carrier cycle that holds its flip
let worst_flip = 0
foreach flip 25n 50n 75n 100n
  let start = floor($flip/period)*period
  let stop = start + period
  set node = rail_i
  if $flip = 50n
    set node = rail_q
  end
  if $flip = 100n
    set node = rail_q
  end
  meas tran flip_rail avg v($node) from=$&start to=$&stop
  if flip_rail > worst_flip
    let worst_flip = flip_rail
  end
end
echo "rail_at_flip_v = $&worst_flip"

* per-cycle root sum of squares of the two rails
let cycle = ceil(10n/period)
let last = floor(110n/period)
let rss_max = 0
let rss_min = 10
while cycle < last
  let start = cycle*period
  let stop = start + period
  meas tran cycle_i avg v(rail_i) from=$&start to=$&stop
  meas tran cycle_q avg v(rail_q) from=$&start to=$&stop
  let rss = sqrt(cycle_i^2 + cycle_q^2)
  if rss > rss_max
    let rss_max = rss
  end
  if rss < rss_min
    let rss_min = rss
  end
  let cycle = cycle + 1
end
let rss_pp = 20*log10(rss_max/rss_min)
echo "rail_rss_max_v = $&rss_max"
echo "rail_rss_min_v = $&rss_min"
echo "rail_rss_pp_db = $&rss_pp"

meas tran supply avg i(vsupf) from=10n to=110n
let supply_ma = 1000*supply
echo "follower_supply_ma = $&supply_ma"
.endc
.end
