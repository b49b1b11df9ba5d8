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
* The message starts at 10 ns. Before it, I sits at full scale and Q at zero, so the Q
* rail leaves zero only after a dwell there, as in the whole circuit.
.param start=10n
bmag_i mag_i_source 0 v = v(dac_ref_i) + 0.7*abs(cos(2*pi*10e6*max(0, time - start)))
bmag_q mag_q_source 0 v = v(dac_ref_q) + 0.7*abs(sin(2*pi*10e6*max(0, time - start)))
rmag_i mag_i_source mag_i 500
rmag_q mag_q_source mag_q 500

* Rail current of each half bridge, a square at the carrier with real edges, Q a quarter
* period behind I. Its mean, v (18.5 mS - 10.6 mS/V v), is fitted to two real half bridges on
* ideal rails over this message at tt. Near zero a rail also takes back the 0.46 mA that a
* bridge returns while the other rail is at full scale and the signs are held.
vphase_i phase_i 0 pulse(0 1 0 25p 25p 183.33p 416.67p)
vphase_q phase_q 0 pulse(0 1 104.17p 25p 25p 183.33p 416.67p)
bload_i rail_i 0 i = 2*v(phase_i)*(v(rail_i)*(18.5m - 10.6m*v(rail_i)) - 0.46m*max(0, 1 - v(rail_i)/0.1))
bload_q rail_q 0 i = 2*v(phase_q)*(v(rail_q)*(18.5m - 10.6m*v(rail_q)) - 0.46m*max(0, 1 - v(rail_q)/0.1))

.control
set num_threads=1
save v(rail_i) v(rail_q) v(mag_i_source) v(dac_ref_i) v(mag_q_source) v(dac_ref_q) i(vsupf) @bload_i[i] @bload_q[i]
tran 5p 113n 0 5p
let period = 1/2.4e9

* rail of the flipping branch over the carrier cycle that holds its flip
let worst_flip = 0
foreach flip 35n 60n 85n 110n
  let start = floor($flip/period)*period
  let stop = start + period
  set node = rail_i
  if $flip = 60n
    set node = rail_q
  end
  if $flip = 110n
    set node = rail_q
  end
  meas tran flip_rail avg v($node) from=$&start to=$&stop
  if flip_rail > worst_flip
    let worst_flip = flip_rail
  end
end
echo "rail_at_flip_v = $&worst_flip"

* per-cycle root sum of squares of the two rails, and the lag of each rail behind its
* magnitude, both from carrier-cycle means so that the ripple drops out
let target_i = v(mag_i_source) - v(dac_ref_i)
let target_q = v(mag_q_source) - v(dac_ref_q)
let cycle = ceil(10n/period)
let last = floor(110n/period)
let rss_max = 0
let rss_min = 10
let previous = vector(4)
let level = vector(2)
let level[0] = 0.1
let level[1] = 0.35
let pending = vector(4)
let zero_exit = -1
let rise_lag = 0
let follow_lag = 0
while cycle < last
  let start = cycle*period
  let stop = start + period
  meas tran cycle_i avg v(rail_i) from=$&start to=$&stop
  meas tran cycle_q avg v(rail_q) from=$&start to=$&stop
  meas tran cycle_ti avg target_i from=$&start to=$&stop
  meas tran cycle_tq avg target_q from=$&start to=$&stop
  let rss = sqrt(cycle_i^2 + cycle_q^2)
  if rss > rss_max
    let rss_max = rss
  end
  if rss < rss_min
    let rss_min = rss
  end

  * crossings between cycle means, each rail's paired with the last one of its target
  let now = vector(4)
  let now[0] = cycle_ti
  let now[1] = cycle_i
  let now[2] = cycle_tq
  let now[3] = cycle_q
  let middle = start + period/2
  if cycle > ceil(10n/period)
    let branch = 0
    while branch < 2
      let step = 0
      while step < 2
        let threshold = level[step]
        let slot = 2*branch + step
        let t_old = previous[2*branch]
        let t_new = now[2*branch]
        let r_old = previous[2*branch + 1]
        let r_new = now[2*branch + 1]
        if (t_old - threshold)*(t_new - threshold) < 0
          let pending[slot] = middle - period*(t_new - threshold)/(t_new - t_old)
        end
        if (r_old - threshold)*(r_new - threshold) < 0
          let crossing = middle - period*(r_new - threshold)/(r_new - r_old)
          let lag = 1e9*(crossing - pending[slot])
          if step = 1
            if lag > follow_lag
              let follow_lag = lag
            end
          end
          if step = 0
            if r_new > r_old
              if branch = 1
                if zero_exit < 0
                  let zero_exit = lag
                  let lag = 0
                end
              end
              if lag > rise_lag
                let rise_lag = lag
              end
            end
          end
        end
        let step = step + 1
      end
      let branch = branch + 1
    end
  end
  let previous = now
  let cycle = cycle + 1
end
let rss_pp = 20*log10(rss_max/rss_min)
echo "rail_rss_max_v = $&rss_max"
echo "rail_rss_min_v = $&rss_min"
echo "rail_rss_pp_db = $&rss_pp"
echo "zero_exit_ns = $&zero_exit"
echo "rise_0p1_lag_ns = $&rise_lag"
echo "follow_lag_ns = $&follow_lag"

* Q rail during the dwell at zero, with the bridge's current returned into it
meas tran dwell_rail avg v(rail_q) from=5n to=10n
let dwell_rail_mv = 1000*dwell_rail
echo "dwell_rail_mv = $&dwell_rail_mv"

meas tran supply avg i(vsupf) from=10n to=110n
meas tran load_i avg @bload_i[i] from=10n to=110n
meas tran load_q avg @bload_q[i] from=10n to=110n
let supply_ma = 1000*supply
let bridge_ma = 1000*(load_i + load_q)
let overhead_ma = supply_ma - bridge_ma
echo "follower_supply_ma = $&supply_ma"
echo "bridge_rail_ma = $&bridge_ma"
echo "follower_overhead_ma = $&overhead_ma"

* carrier ripple on the I rail at its peak, from its fundamental over ten cycles
let start = 24*period*ceil(55n/(24*period))
let stop = start + 10*period
let ripple_sin = v(rail_i)*sin(2*pi*2.4e9*time)
let ripple_cos = v(rail_i)*cos(2*pi*2.4e9*time)
meas tran ripple_s avg ripple_sin from=$&start to=$&stop
meas tran ripple_c avg ripple_cos from=$&start to=$&stop
meas tran ripple_total pp v(rail_i) from=$&start to=$&stop
let ripple_mv = 4000*sqrt(ripple_s^2 + ripple_c^2)
let ripple_total_mv = 1000*ripple_total
echo "ripple_2g4_mv_pp = $&ripple_mv"
echo "ripple_total_mv_pp = $&ripple_total_mv"
.endc
.end
