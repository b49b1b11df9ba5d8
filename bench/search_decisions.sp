search_decisions: the five trim decisions with each code at both ends, rails held at ground
.include ../spice/trim_array.spice
.include ../spice/lo_buffer.spice
.include ../spice/chain.spice
.include ../spice/tg_mux.spice
.include ../spice/driver.spice
.include ../spice/half_bridge.spice
.include ../spice/phase_xor.spice
.include ../spice/detector.spice

.param per={1/2.4e9}
.param code_ip=16 code_qp=16 code_skew=16 code_im=16 code_qm=16
.param neg_i=0 neg_q=0

vdda vdda 0 {vdd}
vpd pd 0 0
vcal cal 0 {vdd}

* LO phases through a divider's output resistance
vlo_ip lo_ip_s 0 pulse(0 {vdd} 0 25p 25p {per/2-25p} {per})
vlo_qp lo_qp_s 0 pulse(0 {vdd} {per/4} 25p 25p {per/2-25p} {per})
vlo_in lo_in_s 0 pulse(0 {vdd} {per/2} 25p 25p {per/2-25p} {per})
vlo_qn lo_qn_s 0 pulse(0 {vdd} {3*per/4} 25p 25p {per/2-25p} {per})
rlo_ip lo_ip_s lo_ip 100
rlo_qp lo_qp_s lo_qp 100
rlo_in lo_in_s lo_in 100
rlo_qn lo_qn_s lo_qn 100

* code lines
vip0 ip0 0 {vdd*(code_ip-2*floor(code_ip/2))}
vip1 ip1 0 {vdd*(floor(code_ip/2)-2*floor(code_ip/4))}
vip2 ip2 0 {vdd*(floor(code_ip/4)-2*floor(code_ip/8))}
vip3 ip3 0 {vdd*(floor(code_ip/8)-2*floor(code_ip/16))}
vip4 ip4 0 {vdd*floor(code_ip/16)}
vqp0 qp0 0 {vdd*(code_qp-2*floor(code_qp/2))}
vqp1 qp1 0 {vdd*(floor(code_qp/2)-2*floor(code_qp/4))}
vqp2 qp2 0 {vdd*(floor(code_qp/4)-2*floor(code_qp/8))}
vqp3 qp3 0 {vdd*(floor(code_qp/8)-2*floor(code_qp/16))}
vqp4 qp4 0 {vdd*floor(code_qp/16)}
vsk0 sk0 0 {vdd*(code_skew-2*floor(code_skew/2))}
vsk1 sk1 0 {vdd*(floor(code_skew/2)-2*floor(code_skew/4))}
vsk2 sk2 0 {vdd*(floor(code_skew/4)-2*floor(code_skew/8))}
vsk3 sk3 0 {vdd*(floor(code_skew/8)-2*floor(code_skew/16))}
vsk4 sk4 0 {vdd*floor(code_skew/16)}
vim0 im0 0 {vdd*(code_im-2*floor(code_im/2))}
vim1 im1 0 {vdd*(floor(code_im/2)-2*floor(code_im/4))}
vim2 im2 0 {vdd*(floor(code_im/4)-2*floor(code_im/8))}
vim3 im3 0 {vdd*(floor(code_im/8)-2*floor(code_im/16))}
vim4 im4 0 {vdd*floor(code_im/16)}
vqm0 qm0 0 {vdd*(code_qm-2*floor(code_qm/2))}
vqm1 qm1 0 {vdd*(floor(code_qm/2)-2*floor(code_qm/4))}
vqm2 qm2 0 {vdd*(floor(code_qm/4)-2*floor(code_qm/8))}
vqm3 qm3 0 {vdd*(floor(code_qm/8)-2*floor(code_qm/16))}
vqm4 qm4 0 {vdd*floor(code_qm/16)}

* sign lines from the logic
vneg_i neg_i_s 0 {vdd*neg_i}
vneg_q neg_q_s 0 {vdd*neg_q}
rneg_i neg_i_s sel_i 1k
rneg_q neg_q_s sel_q 1k

* LO buffers, skew code on Q
xbuf_ip vdda 0 pd lo_ip buf_ip 0 0 0 0 vdda lo_buffer
xbuf_in vdda 0 pd lo_in buf_in 0 0 0 0 vdda lo_buffer
xbuf_qp vdda 0 pd lo_qp buf_qp sk0 sk1 sk2 sk3 sk4 lo_buffer
xbuf_qn vdda 0 pd lo_qn buf_qn sk0 sk1 sk2 sk3 sk4 lo_buffer

* drivers and half bridges, rails held at ground by the followers
xdriver_i vdda 0 buf_ip buf_in sel_i drive_i ip0 ip1 ip2 ip3 ip4 im0 im1 im2 im3 im4 driver
xdriver_q vdda 0 buf_qp buf_qn sel_q drive_q qp0 qp1 qp2 qp3 qp4 qm0 qm1 qm2 qm3 qm4 driver
xbridge_i vdda 0 drive_i rail_i sw_i tap_i tap_i_b pd cal half_bridge
xbridge_q vdda 0 drive_q rail_q sw_q tap_q tap_q_b pd cal half_bridge
rhold_i rail_i 0 2
rhold_q rail_q 0 2
* switch nodes into the match's DC blocks and the load
csw_i sw_i 0 20p
csw_q sw_q 0 20p

* detectors, 40 MHz strobe
vstrobe strobe_s 0 pulse(0 {vdd} 20n 100p 100p 12.4n 25n)
rstrobe strobe_s strobe 100
xxor vdda 0 tap_i tap_i_b tap_q tap_q_b phase phase_b phase_xor
xdet_i vdda 0 tap_i tap_i_b strobe dec_i detector
xdet_q vdda 0 tap_q tap_q_b strobe dec_q detector
xdet_iq vdda 0 phase phase_b strobe dec_iq detector

* logic input loads
xli_n dec_i_b dec_i 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xli_p dec_i_b dec_i vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlq_n dec_q_b dec_q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlq_p dec_q_b dec_q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xliq_n dec_iq_b dec_iq 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xliq_p dec_iq_b dec_iq vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* filters start at mid supply, near where a 50 % duty leaves them
.ic v(xdet_i.mid_p)={vdd/2} v(xdet_i.mid_n)={vdd/2} v(xdet_i.flt_p)={vdd/2} v(xdet_i.flt_n)={vdd/2}
.ic v(xdet_q.mid_p)={vdd/2} v(xdet_q.mid_n)={vdd/2} v(xdet_q.flt_p)={vdd/2} v(xdet_q.flt_n)={vdd/2}
.ic v(xdet_iq.mid_p)={vdd/2} v(xdet_iq.mid_n)={vdd/2} v(xdet_iq.flt_p)={vdd/2} v(xdet_iq.flt_n)={vdd/2}

.control
set num_threads=1
option klu
save v(dec_i) v(dec_q) v(dec_iq) v(phase) v(vdda)
let half = 0
let decisions = vector(10)
let run = 0

* runs: signs and the code that each decision trims, at 0 then at 31
* run 0 and 1: I+, Q+ and skew; run 2 and 3: I- against Q+; run 4 and 5: I+ against Q-
while run < 6
  let code = 31*(run - 2*floor(run/2))
  let pair = floor(run/2)
  alterparam neg_i = 0
  alterparam neg_q = 0
  alterparam code_ip = 16
  alterparam code_qp = 16
  alterparam code_skew = 16
  alterparam code_im = 16
  alterparam code_qm = 16
  if pair = 0
    alterparam code_ip = $&code
    alterparam code_qp = $&code
    alterparam code_skew = $&code
  end
  if pair = 1
    alterparam neg_i = 1
    alterparam code_im = $&code
  end
  if pair = 2
    alterparam neg_q = 1
    alterparam code_qm = $&code
  end
  reset
  tran 2p 35n 0 5p
  let half = v(vdda)[0]/2
  meas tran d_i find v(dec_i) at=34n
  meas tran d_q find v(dec_q) at=34n
  meas tran d_iq find v(dec_iq) at=34n
  meas tran phase_max max v(phase) from=25n to=35n
  meas tran phase_min min v(phase) from=25n to=35n
  if pair = 0
    let decisions[run - 0] = d_i gt half
    let decisions[run + 2 - 0] = d_q gt half
    let decisions[run + 4 - 0] = d_iq gt half
    let swing = (phase_max - phase_min)/v(vdda)[0]
    echo "xor_swing_code$&code = $&swing"
  end
  if pair = 1
    let decisions[run + 4] = d_iq gt half
  end
  if pair = 2
    let decisions[run + 4] = d_iq gt half
  end
  let run = run + 1
end

* decisions in pairs (code 0, code 31)
let sense_ip = decisions[1] - decisions[0]
let sense_qp = decisions[3] - decisions[2]
let sense_skew = decisions[5] - decisions[4]
let sense_im = decisions[7] - decisions[6]
let sense_qm = decisions[9] - decisions[8]
let decisions_flipped = abs(sense_ip) + abs(sense_qp) + abs(sense_skew) + abs(sense_im) + abs(sense_qm)
let mixed_sense_opposite = (sense_im*sense_qm) lt 0
echo "sense_ip = $&sense_ip"
echo "sense_qp = $&sense_qp"
echo "sense_skew = $&sense_skew"
echo "sense_im = $&sense_im"
echo "sense_qm = $&sense_qm"
echo "decisions_flipped = $&decisions_flipped"
echo "mixed_sense_opposite = $&mixed_sense_opposite"
.endc
.end
