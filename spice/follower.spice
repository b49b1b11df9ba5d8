* Super-source follower rail modulator with a push-pull output
.subckt follower vdda vss mag rail rail_sense mag_ref ibias pd pd_b hold

* bias input, 20 uA sunk by the bias block
* 8 um per 20 uA unit at l = 2 for every PMOS source below, long to hold
* the M1 current against the high drain of M1 at ff
xpref ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xpoff ibias pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current sources
* 40 uA into M1
xpm1 x ibias vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
* 25 uA into the replica drain, 20 uA for the replica and 5 uA for its cascode
xprep reptop ibias vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* 100 uA, the set point of the sink control
xpset fold ibias vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=2 nf=8 ad=5.8 as=5.8 pd=44.32 ps=44.32
* 0.4 uA standing in the sink diode
xpstand sgate ibias vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 20 uA into the NMOS bias diode
xpn nbias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnoff nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias
* The top diode copies the PMOS stage at its current density, so xcopy sits at the
* voltage of X. The lower diode sets vcasp one cascode VSG below it.
* The lower diode and both cascodes are lvt. With regular devices the stack ran out of
* headroom at ss, vcasp fell to ground and the replica's drain came off X by 0.4 V.
xcopy1 xcopy xcopy vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.7 l=0.35 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xcopy2 vcasp vcasp xcopy vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 uA
xncopy vcasp nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* zero reference
* one finger of M1 at half its current, its drain held at the voltage of X
* The finger is 3.95 um rather than 4 um. That lowers the zero by about 2 mV, which centres
* its error over the corners and keeps M2 conducting at ff when the magnitude is 10 mV up
* and the bridge returns current into the rail.
xm1rep reptop mag_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=3.95 l=2 nf=1 ad=1.1455 as=1.1455 pd=8.48 ps=8.48
xrepcas mag_ref vcasp reptop vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.3 pf in place of the gate area that the narrow replica gave up. Without it mag_ref
* rang by 20 to 55 mV under the bridge load.
xcref mag_ref vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* 5 uA
xnref mag_ref nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* M1
* M1 sits in a deep n-well with its body on its source, as does the replica of M2.
* Narrow on purpose. At a given crossover X slews at 2 pi f_u I/gm, so M1 runs well into
* strong inversion to let the rail fall at the 44 mV/ns of a full-scale zero crossing.
xm1 x mag rail_sense rail_sense sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* cut of the PMOS stage, in power-down and on hold
xrunp1 runm pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrunp2 run hold runm vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrunn1 run pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunn2 run hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcutp cut run vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcutn cut run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS stage
* wide, so the switch costs the PMOS stage no headroom, l = 0.18 for its leakage at ff
xpsw vsw cut vdda vdda sky130_fd_pr__pfet_01v8 w=90 l=0.18 nf=18 ad=14.5 as=14.5 pd=105.8 ps=105.8
* lvt and wide keep it saturated with g2 at 1.45 V at ss, so X stays above M1's
* saturation voltage at a 0.7 V rail on the bridge load
xmp3 g2 x vsw vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=12 ad=8.12 as=8.12 pd=60.06 ps=60.06
* 280 uA. More costs the PMOS stage its saturation near a full-scale rail at ss, less costs
* phase margin in the sinking cases at ff.
xn4 g2 nbias vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
xg2off g2 cut vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Miller compensation
* 0.29 pf, scaled with the gm of M1
xcc x ncc sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* 1.6 kohm, moves the PMOS stage's right half-plane zero to the left half-plane.
* More lifts the loop near 350 MHz, where it comes back to unity while the sink conducts.
xrz ncc g2 vss sky130_fd_pr__res_high_po w=0.69 l=2.2

* output device
* M2 sits in a deep n-well with its body on the rail, for gate headroom at ss
xm2 vdda g2 rail rail sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=30 ad=46.4 as=46.4 pd=329.28 ps=329.28

* sink control
* A fifteenth of M2 on the same gate and rail reads the VGS of M2. Up to the set point, its
* current is taken from the fold, and the rest of the set point goes through the cascode
* into the sink diode. Above the set point the cascode cuts off and the fold falls toward
* the rail, so the replica never conducts backwards and the sink idles on its standing current.
* The replica drain sits near X, not at vdda, so the ratio spreads with its DIBL.
xm2rep fold g2 rail rail sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xscas sgate vcasp fold vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* 0.2 pf across the cascode, bottom plate on the sink gate
* While the sink conducts, its path through the fold lags like an inductance on the rail
* and peaks the rail's response to g2 near 250 MHz, which an unloaded rail does not damp.
* The capacitor takes the replica's fast current around the fold's pole.
xcfs fold sgate sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7
xsdiode sgate sgate sdeg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 3 kohm lets the sink grow faster than the control current
xrsdeg sdeg vss vss sky130_fd_pr__res_high_po w=0.35 l=2.2
* The replica, the sink and the decoupling capacitor form a local loop that peaked near
* 300 MHz at tt and ss. 1 pF across the degeneration takes it out above about 50 MHz,
* which damps that loop.
* There is no capacitor from the sink gate to the rail. One damped the same loop before,
* but it also carried the rail's slope into the sink gate, so the sink stayed on through
* each rise of the rail and came on late as the rail fell toward zero.
xcdeg sdeg vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xsoff sgate pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Once the replica takes the whole set point the fold falls toward the rail, and this
* device pulls the sink gate down with it. Without it the sink gate decays through its
* own diode and the sink draws mA from M2 while the rail leaves zero.
xsrel vss fold sgate sgate sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* 40x of the sink diode, wide for the triode drop near a zero rail
xm3 rail sgate vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=24.65 as=24.65 pd=173.3 ps=173.3

* floor on g2
* With the magnitude at zero the rail cannot reach its target against the current that
* the bridge returns, so the loop runs to its limits and g2 falls until the floor holds it.
* A replica of M2 on the same gate and rail compares its current with the reference
* below. Short of it, fd rises and the clamp takes current from X into g2, so X stays
* where the PMOS stage balances. Past it, fd falls to the rail and the clamp is off, below
* X, so it cannot turn on backwards from g2 into X.
* The floor holds M2 near 70 uA at tt, 50 uA at ss and 200 uA at ff. It has to stay
* below what M2 carries with the magnitude 10 mV above zero and the returned current in
* the rail, 0.38 mA at ff, or the clamp takes over the loop there. A clamp that follows
* from a fixed gate voltage has an exponential tail, and with its floor at 0.1 mA it
* already took over that case.
* 1.5 uA
xpfl fd ibias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfrep fd g2 rail rail sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xfclamp nclamp fd g2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Open on hold, where g2 is held at ground on purpose. With fd high the floor is there
* as soon as the hold ends.
xfrun x run nclamp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfoff fd pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rail decoupling
* 36 pf holds the carrier ripple under 40 mV pp on the bridges' rail current at ff,
* bottom plates on vss
xcdec1 rail vss sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3
xcdec2 rail vss sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3
xcdec3 rail vss sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3

* wire load estimate, g2 and the sink gate include the bottom plates of their capacitors
cwx x vss 10f
cwg2 g2 vss 40f
cwrep reptop vss 5f
cwfold fold vss 10f
cwsgate sgate vss 30f
cwfd fd vss 5f
.ends follower
