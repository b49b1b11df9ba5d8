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
* 2.5 uA standing in the sink diode
xpstand sgate ibias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 20 uA into the NMOS bias diode
xpn nbias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnoff nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias
* The top diode copies the PMOS stage at its current density, so xcopy sits at the
* voltage of X. The lower diode sets vcasp one cascode VSG below it.
* The lower diode and both cascodes are lvt. With regular devices the stack ran out of
* headroom at ss, vcasp fell to ground and the replica's drain came off X by 0.4 V.
xcopy1 xcopy xcopy vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcopy2 vcasp vcasp xcopy vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 uA
xncopy vcasp nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* zero reference
* one finger of M1 at half its current, same density and finger width, its drain held
* at the voltage of X
xm1rep reptop mag_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
* 320 uA, lets g2 fall at about 0.2 V/ns
xn4 g2 nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=5.22 as=5.22 pd=41.22 ps=41.22
xg2off g2 cut vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Miller compensation
* 0.35 pf, scaled with the gm of M1
xcc x ncc sky130_fd_pr__cap_mim_m3_1 w=13 l=13
* 1.5 kohm, near 1/gm of the PMOS stage, cancels its right half-plane zero
xrz ncc g2 vss sky130_fd_pr__res_high_po w=0.69 l=3.2

* output device
* M2 sits in a deep n-well with its body on the rail, for gate headroom at ss
xm2 vdda g2 rail rail sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=30 ad=46.4 as=46.4 pd=329.28 ps=329.28

* sink control
* A thirtieth of M2 on the same gate and rail reads the VGS of M2. Up to the set point, its
* current is taken from the fold, and the rest of the set point goes through the cascode
* into the sink diode. Above the set point the cascode cuts off and the fold falls toward
* the rail, so the replica never conducts backwards and the sink idles on its standing current.
* The replica drain sits near X, not at vdda, so the ratio spreads with its DIBL.
xm2rep fold g2 rail rail sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xscas sgate vcasp fold vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xsdiode sgate sgate sdeg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 kohm lets the sink grow faster than the control current
xrsdeg sdeg vss vss sky130_fd_pr__res_high_po w=0.35 l=1.08
xsoff sgate pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The replica, the sink and the decoupling capacitor form a local loop that peaked
* near 300 MHz at ss. 0.2 pF from the sink gate to the rail damps it.
xcsink sgate rail sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 40x of the sink diode, wide for the triode drop near a zero rail
xm3 rail sgate vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=24.65 as=24.65 pd=173.3 ps=173.3

* floor on g2
* With the magnitude at zero the rail cannot reach its target against the current that
* the bridge returns, so the loop ran to its limits, g2 to ground and X to the top, and
* the rail then sat near zero for 4 to 5 ns once the magnitude rose. The clamp holds g2
* where M2 carries 2 to 20 uA and takes the current for it from X, so X stays where the
* PMOS stage balances.
* The floor is this low on purpose. At 0.1 mA or more in M2 the clamp already conducts
* at ff with the magnitude 10 mV above zero and the returned current in the rail, and
* there it takes over the whole loop.
* 0.3 uA
xpfloor gfl ibias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Replica of M2, its drain held up by the shift device rather than at its gate, which
* cut the spread of the ratio with DIBL. Its source is on vss and not on the rail, so
* once the rail is up the clamp cannot turn on backwards from g2 into X.
xfrep gfl nfloor vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=16 ad=24.65 as=24.65 pd=173.3 ps=173.3
xfshift vdda gfl nfloor vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5 uA
xfsink nfloor nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* matched to the shift device, so its source sits near nfloor
xfclamp nclamp gfl g2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Open on hold, where g2 is held at ground on purpose. The switch is in the clamp's path
* and not on gfl, because gfl takes a few hundred ns to come back up at 0.3 uA and the
* floor must be there as soon as the hold ends.
xfrun x run nclamp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfoff gfl pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rail decoupling
* 36 pf holds the carrier ripple under 40 mV pp on the bridges' rail current at ff,
* bottom plates on vss
xcdec1 rail vss sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3
xcdec2 rail vss sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3
xcdec3 rail vss sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3

* wire load estimate, g2 includes the bottom plate of the Miller capacitor
cwx x vss 10f
cwg2 g2 vss 40f
cwrep reptop vss 5f
cwfold fold vss 10f
cwsgate sgate vss 10f
cwfloor gfl vss 5f
cwnfloor nfloor vss 5f
.ends follower
