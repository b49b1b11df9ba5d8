* Trim array, five binary groups of MOS units switched at their bottom plates
.subckt trim_array node sense vss vdda t0 t1 t2 t3 t4 length=0.8

* Each unit is an nfet gate on the node, its source and drain the group's plate.
* A set bit grounds the plate, so the unit loads the node with its oxide over the
* whole swing. A clear bit leaves the plate at vdda, so no channel forms and the
* unit adds only overlap and depletion charge. MOS units are used rather than MIM
* because a 1 um MIM, the smallest the rules allow, moves 1.75 times between the
* high and low capacitor corners, and the step then more than doubles from ff to ss.

* switches, single fingers
xs0 b0 t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1 b1 t1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 b2 t2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3 b3 t3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs4 b4 t4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* plate restore
* An unselected plate is pulled back to vdda only while sense is low, that is while
* the node is being driven high. A keeper that stayed on through the timed edge
* made the unselected groups load it. Both devices scale with the group, so every
* group carries the same share of their drains and the steps stay even.
xk0 k0 sense vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr0 b0 t0 k0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1 k1 sense vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1 b1 t1 k1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2 k2 sense vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2 b2 t2 k2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk3 k3 sense vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3 b3 t3 k3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk4 k4 sense vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr4 b4 t4 k4 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* units, common-centroid when drawn
xc0 b0 node b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1 b1 node b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l={length} m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2 b2 node b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l={length} m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3 b3 node b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l={length} m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4 b4 node b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l={length} m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* plate straps, about 0.3 fF a unit (wire load estimate)
cwb0 b0 vss 0.3f
cwb1 b1 vss 0.6f
cwb2 b2 vss 1.2f
cwb3 b3 vss 2.4f
cwb4 b4 vss 4.8f
* node strap across the grid (wire load estimate)
cwn node vss 2f
.ends trim_array
