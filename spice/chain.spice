* Carrier chain with a one-edge duty trim
.subckt chain vdda vss in in_b out en t0 t1 t2 t3 t4

* Two matched delay elements fire on the falling edges of the two LO phases. The
* fixed one drives out high and the trimmed one drives it low, so the code moves
* the falling edge alone and the buffers' own duty drops out.

* input gates, en low holds both timed nodes low and so parks out low
xgate_a_n1 start_a in gate_a_mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate_a_n2 gate_a_mid en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate_a_p1 start_a in vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgate_a_p2 start_a en vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgate_b_n1 start_b in_b gate_b_mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate_b_n2 gate_b_mid en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate_b_p1 start_b in_b vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgate_b_p2 start_b en vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* delay elements
* The fixed element carries the same array held at code 16, so that the two match
* at mid code at every corner.
xtrimmed vdda vss start_a reset_e t0 t1 t2 t3 t4 delay_element
xfixed vdda vss start_b set_e vss vss vss vss vdda delay_element

* set side, active low
xset_n1 set_b set_e set_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xset_n2 set_mid en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xset_p1 set_b set_e vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xset_p2 set_b en vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset side, active high
* Two like events cannot give opposite edges through the same number of static
* gates, so the set side's extra nand is matched by a transmission gate here.
xpass_n reset vdda reset_e vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass_p reset vss reset_e vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output node
* Each side drives q only while its element has fired, which leaves q undriven for
* a few tens of picoseconds twice a cycle, so a weak keeper holds it there.
* The sizes from q to out set the balance at mid code, and half a micron on one
* device moved it by 2 %, so trim_span is rerun at every corner after any change.
xpull_up q set_b vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpull_down q reset vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbuffer_n q_b q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbuffer_p q_b q vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeep_n q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_p q q_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output driver, into the mux and the bridge's 2/4 um input stage
xout_n out q_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_p out q_b vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wire load estimate
cwout out vss 10f
.ends chain

* Delay element: out rises a trimmed time after start rises, and falls promptly
.subckt delay_element vdda vss start out t0 t1 t2 t3 t4

* A narrow nfet discharges the timed node in saturation, so the step follows its
* current and the units' gate oxide rather than a resistor and a MIM. At 0.3 um its
* current gains more from the cold at ss than a minimum-length device's does, which
* keeps the element's step at ss within about 5 % of its step at ff.
xdown timed start vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* recharges code 31 within half a period at ss
* At 0.18 um it leaks far less while parked in power-down.
xup timed start vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xarray timed vdda vss t0 t1 t2 t3 t4 chain_array
* wire load estimate
cwtimed timed vss 3f

* sense inverter
xsense_n out timed vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_p out timed vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends delay_element

* Chain array: five binary groups of MOS units, switched at their bottom plates
.subckt chain_array node vdda vss t0 t1 t2 t3 t4

* Each unit is an nfet gate on the node, its source and drain the group's plate.
* A set bit grounds the plate, so the unit loads the node over its full swing at
* every corner. A clear bit turns on the group's long pfets, which hold the plate
* near vdda, so it follows the node without forming a channel and the unit adds
* little more than its overlap.
* The units are MOS rather than MIM because a 1 um MIM, the smallest the rules
* allow, moves 1.75 times between the high and low capacitor corners.

* switches, 0.5 um a unit
xs0 b0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1 b1 t1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2 b2 t2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
xs3 b3 t3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=8 ad=0.58 as=0.58 pd=6.32 ps=6.32
xs4 b4 t4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=16 ad=1.16 as=1.16 pd=12.64 ps=12.64

* plate holds
* One hold a unit, so that a large group's plate is held as firmly as a small one's.
* A single hold per group made the largest step at ss about a tenth larger.
xh0 b0 t0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1 b1 t1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xh2 b2 t2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xh3 b3 t3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xh4 b4 t4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16

* units, one instance a group with its count in m
* Each unit is drawn on its own in the common-centroid grid. The simulator solves a
* multiplied device far faster than 31 separate ones.
xc0 b0 node b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1 b1 node b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xc2 b2 node b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xc3 b3 node b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xc4 b4 node b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16

* plate straps, about 0.3 fF a unit (wire load estimate)
cwb0 b0 vss 0.3f
cwb1 b1 vss 0.6f
cwb2 b2 vss 1.2f
cwb3 b3 vss 2.4f
cwb4 b4 vss 4.8f
* node strap across the grid (wire load estimate)
cwn node vss 2f
.ends chain_array
