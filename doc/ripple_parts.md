# Parts of the untrimmed envelope ripple

The output fundamental in one carrier cycle is the I half bridge's rail times the gain of the chain that drives it, plus the same for Q a quarter period later. Each chain's gain carries its duty and its delay, so every error of the quadrature sum shows up as a complex gain. The envelope meter fits these gains to the envelope run and then takes them out one at a time, which tells us how much of the untrimmed ripple each error makes.

## Cycle model

For every carrier cycle the meter takes the output phasor p, the cycle mean of each rail (r_I, r_Q) and each branch's sign (s_I, s_Q, +1 or -1). The model is

    p = a(s_I) r_I + b(s_Q) r_Q + c_I s_Q r_I + c_Q s_I r_Q

with one complex gain for each of I+, I-, Q+ and Q-. The last two terms turn with the sign of I times Q. At 45 degrees the two bridge ends see 10 - j10 and 10 + j10 ohm and these swap from one quadrant to the next, so each switch node commutates differently in alternate quadrants, and a fixed gain per polarity cannot hold that. The six gains are found by least squares over the message period. Cycles within a cycle or two of a sign flip are left out, and the phasors for the fit come through a two-cycle Hann window (failure note Polarity fit on one-cycle phasors).

From the gains the meter prints:

| Figure | Meaning |
|---|---|
| `polarity_delay_i_ps`, `polarity_delay_q_ps` | delay of the inverted chain against the positive chain of the branch, positive when late |
| `polarity_gain_i_db`, `polarity_gain_q_db` | gain of the inverted chain over the positive one |
| `iq_skew_ps` | delay of Q against a quarter period after I, each branch taken halfway between its polarities |
| `branch_gain_db` | gain of Q over I, per volt of rail |
| `load_delay_i_ps`, `load_delay_q_ps` | delay of the branch where I times Q is positive against where it is negative |
| `load_gain_i_db`, `load_gain_q_db` | the same for gain |
| `fit_residual_pct` | RMS of the fit's error over the RMS of the output phasor |
| `ripple_model_db` | ripple of the model with every error in |
| `ripple_PART_alone_db` | ripple of the model with only that part, the others ideal |
| `ripple_without_PART_db` | ripple of the model with that part ideal, the others in |
| `ripple_between_flips_db` | measured ripple of the cycles away from the sign flips |
| `flip_dip_db` | deepest cycle near a flip, below the model, in the one-cycle phasor of the ripple figure |

The parts are `rails` (the measured rails, against exact |cos| and |sin| at their mean RSS), `polarity_delay`, `polarity_gain`, `skew`, `branch_gain` and `load`. The four delays of the chains follow from the three delay figures. For example, Q+ sits at `iq_skew_ps` + (`polarity_delay_i_ps` - `polarity_delay_q_ps`) / 2 against a quarter period after I+. The parts do not add, because the ripple is a peak to peak and each part peaks in other cycles.

## Results at mid codes

From the envelope bench (schematic, commit bdb9eec, every code at mid code, exact LO phases):

| Figure | tt_27C_1v80 | ff_85C_1v89 |
|---|---|---|
| `ripple_untrimmed_db` | 0.847 | 0.915 |
| `ripple_between_flips_db` | 0.312 | 0.263 |
| `flip_dip_db` | 0.709 | 0.871 |
| `ripple_model_db` | 0.355 | 0.303 |
| `ripple_rails_alone_db` | 0.320 | 0.249 |
| `ripple_load_alone_db` | 0.126 | 0.112 |
| `ripple_polarity_delay_alone_db` | 0.0004 | 0.006 |
| `ripple_polarity_gain_alone_db` | 0.007 | 0.006 |
| `ripple_skew_alone_db` | 0.007 | 0.0003 |
| `ripple_branch_gain_alone_db` | 0.003 | 0.004 |
| `polarity_delay_i_ps` / `polarity_delay_q_ps` | -0.004 / 0.002 | -0.064 / -0.024 |
| `iq_skew_ps` | 0.054 | -0.002 |
| `polarity_gain_i_db` / `polarity_gain_q_db` | -0.001 / 0.007 | 0.006 / -0.004 |
| `branch_gain_db` | -0.003 | 0.004 |
| `load_delay_i_ps` / `load_delay_q_ps` | -1.22 / 1.17 | -1.65 / 1.69 |
| `load_gain_i_db` / `load_gain_q_db` | -0.080 / 0.071 | -0.012 / 0.007 |
| `fit_residual_pct` | 0.68 | 0.53 |

## What the ripple is made of

At mid codes on the schematic the chains and the LO path add almost nothing. The two polarities of each branch sit within 0.07 ps of each other, the branches within 0.06 ps of a quarter period, and their gains within 0.01 dB, so together they move the ripple by less than 0.01 dB. The chains are identical circuits fed by exact LO phases here, so this is expected.

Three parts remain:

- The rails set the ripple away from the flips. With only the measured rails in the model it reads 0.32 dB at tt and 0.25 dB at ff, which is the rail RSS figure of the same runs.
- The load timing gives about 0.12 dB. I runs 1.2 ps early and Q 1.2 ps late where I times Q is positive (1.7 ps at ff), and the reverse in the other quadrants, so the skew between the branches alternates by about 2.4 ps (3.3 ps at ff) from one quadrant to the next. Incora architecture (Decisions, Ripple budget) allows 1.5 ps of switch-node timing that moves with the load, and a branch moves by 1.2 ps between its two loads at tt and by 1.7 ps at ff.
- The cycle in which a branch changes polarity sets the untrimmed figure. It falls 0.71 dB below the model at tt and 0.87 dB at ff, and is the lowest cycle of the message at both corners.

The flip cycle is first order in the rail that is left at the flip, not second order as a plain turn of the phasor would be. A polarity change inside a cycle leaves that cycle with a pulse that is cut short or run long, or with a pulse missing. Where the flip falls in the cycle decides where the fundamental of that odd pulse points. For some places it points along the other branch and adds to or takes from the large phasor directly. With a rail r at the flip against R on the other branch, one cycle can lose up to about r / R of its amplitude. In the same runs, the deepest dips per flip were:

| Flip | tt dip (dB) | tt flipping rail (V) | ff dip (dB) | ff flipping rail (V) |
|---|---|---|---|---|
| I, 35 ns | 0.38 | 0.081 | 0.31 | 0.082 |
| Q, 60 ns | 0.71 | 0.081 | 0.71 | 0.101 |
| I, 85 ns | 0.23 | 0.075 | 0.87 | 0.098 |

The rail is the cycle mean where the output dips, one cycle after the sign line, because the sign goes through the mux and the half bridge first. The other rail was 0.69 V each time.

How much of r / R a flip loses therefore depends on where in the carrier cycle it falls. We checked this on the synthetic square bridge of the meter's tests with the rails held at 0.075 V or more and the message moved against the carrier in eighths of a cycle (meter at 335c5cc, not a circuit). The message's ripple went from 0.08 dB at the best place to 0.93 dB at the worst, a quarter cycle away, and with 0.0375 V it went from 0.06 to 0.46 dB. The bench changes its sign lines at whole carrier periods after the start, so every run sees the same places, while in the transceiver the place is arbitrary.

The rail-at-flip row allows 0.1 V, and in the synthetic bridge 0.075 V already cost 0.93 dB at the worst place, so that row alone does not keep the ripple within 0.8 dB. In these runs the rail is still falling at the flip and reaches its lowest instantaneous value (16 mV at tt, 10 to 13 mV at ff) about 2 ns after the sign line. A sign path delayed by about 2 ns, which Incora architecture (Decisions, Rail tracking) allows, would flip closer to that point.

## What the calibration can trim

The five codes move the pulse centres of the chains. The I+ and Q+ codes set duty, the skew code moves Q+ against I+, and the I- and Q- codes move their chains' centres against the other branch. So the calibration trims the polarity delays and the I/Q skew. At mid codes on the schematic both are already below 0.07 ps, and the trim is there for the LO's errors and for mismatch, which these runs do not have.

It cannot trim the rest:

| Part | Why no code reaches it |
|---|---|
| Rails | set by the followers, and the calibration runs with the rails at ground |
| Load timing | its sign alternates with I times Q, and it appears only under load current, which the calibration never sees |
| Flip cycle | set by the rail left at the flip and the flip's place in the carrier cycle |
| Gain between the polarities | a duty code changes the fundamental only in the second order about 50 %, and these gains are within 0.01 dB anyway |

So on the schematic the untrimmed ripple at mid codes is made entirely of parts that the calibration does not reach. Meeting 0.8 dB needs a smaller rail at the flips (or a later flip), while the 1 dB after trim has the LO's errors and mismatch to cover on top of these.

## Sign delay

We tried delaying each driver's sign through a res_high_po and MIM RC and four inverters before the mux and the chain enables. For those runs the envelope bench took the flips, for `rail_at_flip_v` and for the parts, at the delayed sign on each branch's mux, because that is where the carrier changes polarity. The figures below are from the envelope bench on the schematic at mid codes, with no delay at 0dc23e5, a 32 um resistor at 21b7740 and a 38 um resistor at 158896a. The delay was not kept.

| Figure | no delay, tt | no delay, ss | 32 um, tt | 32 um, ss | 32 um, ff | 38 um, tt | 38 um, ss | 38 um, ff |
|---|---|---|---|---|---|---|---|---|
| delay, pin to mux (ns) | 0 | 0 | 1.69 to 1.71 | 2.29 to 2.49 | 1.31 to 1.32 | 1.90 to 1.94 | 2.60 to 2.81 | 1.48 to 1.50 |
| `ripple_untrimmed_db` | 0.847 | 0.410 | 0.940 | 0.907 | 0.629 | 0.455 | 1.109 | 0.871 |
| `rail_at_flip_v` | 0.068 | 0.063 | 0.053 | 0.075 | 0.049 | 0.038 | 0.075 | 0.046 |
| `flip_dip_db` | 0.709 | -0.023 | 0.805 | 0.386 | 0.532 | 0.320 | 0.887 | 0.726 |
| `ripple_between_flips_db` | 0.312 | 0.410 | 0.312 | 0.402 | 0.262 | 0.312 | 0.463 | 0.262 |
| `ripple_model_db` | 0.355 | 0.466 | 0.355 | 0.502 | 0.314 | 0.357 | 0.558 | 0.315 |
| `pout_dbm` | 4.04 | 4.00 | 4.04 | 4.00 | 3.70 | 4.05 | 4.00 | 3.70 |
| `efficiency_pct` | 3.66 | 4.24 | 3.66 | 4.25 | 2.87 | 3.67 | 4.24 | 2.88 |
| `supply_ripple_mv` | 14.0 | 13.4 | 33.2 | 23.6 | 18.1 | 33.2 | 18.5 | 23.7 |

The RC moves the delay the wrong way for the rail. Where the flip leaves the rail undisturbed, the rail reaches its lowest, about 38 mV, some 1.25 ns after the sign pin at ss and 1.5 to 1.75 ns after it at tt, while the RC's delay is 1.35 to 1.45 times longer at ss than at tt. The 38 um resistor puts the tt flip at the rail's lowest and meets 0.8 dB there, and the same resistor flips 2.6 to 2.8 ns late at ss, where the rail is rising again and the row, met without a delay, is missed. The place in the carrier cycle weighs as much as the rail. With 32 um at tt the rail at the flip fell from 68 to 53 mV and the ripple still rose, and 0.2 ns more delay, about half a carrier cycle, halved it. At ff the 38 um resistor left less rail at the flip than 32 um did (46 against 49 mV) and missed the row, where 32 um met it. The failure note on the sign delay from an RC has the details. A delay that follows the follower's lag, or a flip held to a fixed place in the carrier cycle, is still needed to meet the row at every corner, and neither is built.
