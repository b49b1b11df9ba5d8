* Incora class-D half bridge with pre-driver and timing taps
.subckt half_bridge vdda vss in rail sw tap tap_b pd cal

* input stage, the load the driver mux is sized for
xin1n a in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin1p a in vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down complement
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* shared stage, about 2.5 into both paths and the tap gate
xs2n b a vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xs2p b a vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* high-side path, fanout about 3.5
* nand with pdb, pd holds hn high
xh3n1 hn b h3m vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xh3n2 h3m pdb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xh3p1 hn b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh3p2 hn pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh4n hq hn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xh4p hq hn vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* The gate driver's pfet and nfet have their own pre-drivers. hpa falls through a weak
* nfet, so the high side turns on late and off at full speed, which sets the non-overlap.
xh5an hpa hq vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xh5ap hpa hq vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xh5bn hpb hq vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xh5bp hpb hq vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
* 60/90 into about 0.5 pf of high-side gate, pfet at 0.18 um for its leakage in power-down
xh6n gh hpb vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xh6p gh hpa vdda vdda sky130_fd_pr__pfet_01v8 w=90 l=0.18 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32

* low-side path, fanout about 4.5
* nor with pd, pd pulls lc low through a small nfet
xl3n1 lc b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xl3n2 lc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl3p1 lc b l3m vdda sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xl3p2 l3m pd vdda vdda sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
* split as in the high side, lda falls through a weaker nfet to delay the turn-on
xl4an lda lc vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xl4ap lda lc vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xl4bn ldb lc vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xl4bp ldb lc vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 44/72 into about 0.45 pf of low-side gate, the nfet holds gl down while sw rises
xl5n gl ldb vss vss sky130_fd_pr__nfet_01v8 w=44 l=0.15 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
xl5p gl lda vdda vdda sky130_fd_pr__pfet_01v8 w=72 l=0.18 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32

* switches
* lvt for overdrive at a 0.7 v rail, about 2.8 ohm, source fingers inside to keep sw small
xhs rail gh sw vss sky130_fd_pr__nfet_01v8_lvt w=480 l=0.15 nf=48 ad=72.5 as=69.6 pd=514.5 ps=493.92
* tg pfet at minimum size, barely on below a 0.7 v rail
xhsp sw hpa rail vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 2.2 ohm at full gate drive, drain fingers inside
xls sw gl vss vss sky130_fd_pr__nfet_01v8 w=340 l=0.15 nf=34 ad=49.3 as=52.2 pd=349.86 ps=370.44

* wire load estimate
cwsw sw vss 60f
cwgh gh vss 40f
cwgl gl vss 30f
cwrail rail vss 20f

* timing taps
* gated at b, so that nothing past the gate toggles while cal is low
xt1n1 tn b t1m vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1n2 t1m cal vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1p1 tn b vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xt1p2 tn cal vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xt2n tq tn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2p tq tn vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* complement split
* One side is an inverter and the other a transmission gate of about its delay. There is no
* latch between them, because the driving stage would have to overpower it through the gate.
xt3n tm tq vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt3p tm tq vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xt4n tp vdda tq vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt4p tp vss tq vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* tap drivers, each into one detector input and the phase xor
xt5n tap tm vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xt5p tap tm vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xt6n tap_b tp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xt6p tap_b tp vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

.ends half_bridge
