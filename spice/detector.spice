* Incora duty and phase detector
.subckt detector vdda vss in_p in_n strobe dec

* first sections, 2.2 k and 4 pf, about 12 ns with the driving inverter
xr1p in_p mid_p vss sky130_fd_pr__res_high_po w=1.41 l=9.5
xc1p mid_p vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
xr1n in_n mid_n vss sky130_fd_pr__res_high_po w=1.41 l=9.5
xc1n mid_n vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* second sections at ten times the impedance, 22 k and 0.4 pf
* 0.4 pf rather than less, because it takes the comparator kickback
xr2p mid_p flt_p vss sky130_fd_pr__res_high_po w=0.69 l=47
xc2p flt_p vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xr2n mid_n flt_n vss sky130_fd_pr__res_high_po w=0.69 l=47
xc2n flt_n vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* wire load estimate
cwmidp mid_p vss 20f
cwmidn mid_n vss 20f
cwfltp flt_p vss 5f
cwfltn flt_n vss 5f

* strongarm comparator, evaluates while strobe is high
xtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* 8/1 pair and 2/0.5 latch devices, so that the pair's mismatch sets the offset
xinp dp flt_p tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xinn dn flt_n tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlnp op on dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnn on op dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpp op on vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpn on op vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
xrop op strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xron on strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdp dp strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdn dn strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers
* The SR latch loads op and on differently in each of its states, which gave the
* comparator about 9 mV of hysteresis, so each output sees the same inverter instead.
xbpn op_b op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbpp op_b op vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbnn on_b on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnp on_b on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sr latch holds the decision through precharge
xs1n1 dec on_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n2 dec dec_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p1 s1m on_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1p2 dec dec_b s1m vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2n1 dec_b op_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n2 dec_b dec vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p1 s2m op_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2p2 dec_b dec s2m vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends detector
