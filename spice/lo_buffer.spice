* lo_buffer: gated LO input buffer with a trimmed falling edge
.subckt lo_buffer vdda vss pd in out t0 t1 t2 t3 t4

* input gate, pd high holds n1 low so nothing after it toggles
* The rising edge of n1 times the trimmed edge, so its series pfets are wide enough
* to switch the timed stage on well inside the node's fall at ss.
xg1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg2 n1 pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg3 n1 in mid vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xg4 mid pd vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* timed stage
* A 5 um nfet discharges the node in saturation, so the step follows its current
* and the units' oxide, which move little between corners.
xd1 slow n1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* recharges code 31 within half a period at ss
xd2 slow n1 vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtrim slow n1 vss vdda t0 t1 t2 t3 t4 trim_array

* sense and drive into both chains' input gates
xr1 n3 slow vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 n3 slow vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo1 out n3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2 out n3 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends lo_buffer
