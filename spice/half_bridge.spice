* Incora class-D half bridge with pre-driver and timing taps
.subckt half_bridge vdda vss in rail sw tap tap_b pd cal

* input stage, the load the driver mux is sized for
* The pfet is 2.5 times the nfet, because at ss and -40 C a 2/4 stage left a short of the rail
* on the narrow pulses at the top codes and stretched the duty steps. It also carries the tap stage.
xin1n a in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin1p a in vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* power-down complement
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* shared stage, fanout 3 into both paths
xs2n b a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2p b a vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tap stage, beside the shared stage
* The taps take their own copy of b, so that the tap path can have the fast, balanced
* edges it needs at ss without moving the power paths' timing. A balanced 5/16 shared
* stage carried the duty but opened the switch-node crossing to 3.4 ps between loads at ss.
xs3n bt a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3p bt a vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* high-side path, four stages at fanout 2.3 from b
* nand with pd_b, pd holds hn high
xh3n1 hn b h3m vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16
xh3n2 h3m pdb vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16
xh3p1 hn b vdda vdda sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16
xh3p2 hn pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh4n hq hn vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=5.22 as=5.22 pd=37.16 ps=37.16
* pfet at 0.18 um, off in power-down
xh4p hq hn vdda vdda sky130_fd_pr__pfet_01v8 w=39 l=0.18 nf=4 ad=8.48 as=8.48 pd=60.24 ps=60.24
* hp also drives the tg pfet
xh5n hp hq vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=7.83 as=7.83 pd=55.74 ps=55.74
xh5p hp hq vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=11.6 as=11.6 pd=82.32 ps=82.32
* 100/184 into about 0.65 pf of high-side gate
* The pfet is off in power-down, and at 0.15 um it leaks about 36 nA/um at ff and 85 C.
* At 0.18 um it leaks about 0.1 nA/um and drives 13 % less, so it is 15 % wider.
xh6n gh hp vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=17.4 as=17.4 pd=123.5 ps=123.5
xh6p gh hp vdda vdda sky130_fd_pr__pfet_01v8 w=184 l=0.18 nf=16 ad=30.0 as=30.0 pd=212.2 ps=212.2

* low-side path, three stages at fanout 3 from b
* nor with pd, pd pulls lc low through a small nfet
xl3n1 lc b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xl3n2 lc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl3p1 lc b l3m vdda sky130_fd_pr__pfet_01v8 w=19 l=0.15 nf=2 ad=5.51 as=5.51 pd=39.16 ps=39.16
xl3p2 l3m pd vdda vdda sky130_fd_pr__pfet_01v8 w=19 l=0.15 nf=2 ad=5.51 as=5.51 pd=39.16 ps=39.16
xl4n ld lc vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xl4p ld lc vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
* 50/116 into about 0.45 pf of low-side gate, pfet wide for a fast turn-on
* pfet at 0.18 um for its leakage in power-down, as in the high side
xl5n gl ld vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
xl5p gl ld vdda vdda sky130_fd_pr__pfet_01v8 w=116 l=0.18 nf=10 ad=20.2 as=20.2 pd=142.7 ps=142.7

* switches
* lvt for overdrive at a 0.7 v rail, 3.3 ohm
xhs rail gh sw vss sky130_fd_pr__nfet_01v8_lvt w=450 l=0.15 nf=45 ad=66.7 as=66.7 pd=473.3 ps=473.3
* tg pfet at minimum size, barely on below a 0.7 v rail
xhsp sw hp rail vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2.4 ohm at full gate drive
xls sw gl vss vss sky130_fd_pr__nfet_01v8 w=330 l=0.15 nf=33 ad=49.3 as=49.3 pd=349.9 ps=349.9

* wire load estimate
cwsw sw vss 60f
cwgh gh vss 40f
cwgl gl vss 30f
cwrail rail vss 20f

* timing taps
* gated at bt, so that nothing past the gate toggles while cal is low
* Every stage here has a pfet two to five times its nfet and a fanout of about 2. At ss and -40 C the
* pfet is near threshold, and with slower rising edges the nodes fell short of the rail on the
* narrow pulses, which doubled the chain's duty steps at the tap.
xt1n1 tn bt t1m vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1n2 t1m cal vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1p1 tn bt vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* only holds tn high while cal is low
xt1p2 tn cal vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2n tq tn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2p tq tn vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* complement split
* One side is an inverter and the other a transmission gate of about its delay. There is no
* latch between them, because the driving stage would have to overpower it through the gate.
* Both sides are small and buffered once more, so that tq carries no tap driver's gate.
* The gate's pfet is five times its nfet so that its rising edge keeps up at ss, which keeps the
* tap's mid-code duty the same at ss and ff. The inverter's 3/12 then matches the gate's delay.
xt3n tm tq vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xt3p tm tq vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt4n tp vdda tq vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4p tp vss tq vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt7n tm2 tm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt7p tm2 tm vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt8n tp2 tp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt8p tp2 tp vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tap drivers, each into one detector input and the phase xor
* The gate side drives tap and the inverter side tap_b, since each side has one stage more.
* These drivers set the tap's mid-code duty. The pfet moves it most at ss and the nfet most at ff,
* so 7/22 centres it on the mux output's duty at every corner behind the tap stage.
xt5n tap_b tm2 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.338 ps=14.68
xt5p tap_b tm2 vdda vdda sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=2 ad=3.19 as=6.38 pd=22.46 ps=44.91
xt6n tap tp2 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.338 ps=14.68
xt6p tap tp2 vdda vdda sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=2 ad=3.19 as=6.38 pd=22.46 ps=44.91

.ends half_bridge
