* I branch core, the drawn part of the design
.subckt core_i vdda vdda_drv vss lo_p lo_n neg rail sw tap tap_b pd cal tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4
xdriver vdda_drv vss lo_p lo_n neg drive tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4 driver
xbridge vdda vss drive rail sw tap tap_b pd cal half_bridge
.ends
