* iq_wake: settling of the bias lines and both IF common modes after pd falls, LO2 and RF at rest
.include $ROOT/cells/fm_iq.spice

* supply, reference, pd high until 0.2 us, then low through 500 ohm
vdd vdd 0 {vdd}
iref 0 iref 20u
vpd pd_drive 0 pwl(0 {vdd} 0.2u {vdd} 0.2005u 0)
rpd pd_drive pd 500

* RF and LO2 sources at 0 V, 50 ohm a side
rrfp 0 rfp 50
rrfn 0 rfn 50
rlo2p 0 lo2p 50
rlo2n 0 lo2n 50

* IF loads
cifip ifip 0 2p
cifin ifin 0 2p
cifqp ifqp 0 2p
cifqn ifqn 0 2p

xdut ifip ifin ifqp ifqn rfp rfn lo2p lo2n pd iref vdd 0 fm_iq

.control
set num_threads=1
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(xdut.ip) v(xdut.in) v(xdut.ifp_i) v(xdut.ifn_i) v(xdut.ifp_q)
+ v(xdut.ifn_q) v(xdut.lgip) v(xdut.lgin) v(xdut.lgqp) v(xdut.lgqn) v(xdut.gp) v(xdut.gn)
+ v(xdut.vbn_gm) v(xdut.vcm_lo) v(xdut.vbp_tail0) v(xdut.vbp_tail_i) v(xdut.vbp_tail_q)
+ v(xdut.vbp_casc) v(xdut.vbn_buf) v(xdut.vbn_cm) v(xdut.vbn_div) v(xdut.vcm_clk)
+ v(xdut.xcmfbi.ctrl) v(xdut.xcmfbq.ctrl) v(xdut.xcorei.xloa.vbl) v(xdut.xcorei.xlob.vbl)
+ v(xdut.xcoreq.xloa.vbl) v(xdut.xcoreq.xlob.vbl)
tran 10p 2.7u 0 20p
let div_out = v(xdut.ip) - v(xdut.in)
let if_cm_i = (v(xdut.ifp_i) + v(xdut.ifn_i)) / 2
let if_cm_q = (v(xdut.ifp_q) + v(xdut.ifn_q)) / 2
let if_out_cm_i = (v(ifip) + v(ifin)) / 2
let if_out_cm_q = (v(ifqp) + v(ifqn)) / 2
let lg_cm_i = (v(xdut.lgip) + v(xdut.lgin)) / 2
let lg_cm_q = (v(xdut.lgqp) + v(xdut.lgqn)) / 2
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata iq_wake.txt div_out if_cm_i if_cm_q if_out_cm_i if_out_cm_q lg_cm_i lg_cm_q v(xdut.gp) v(xdut.gn)
+ v(xdut.vbn_gm) v(xdut.vcm_lo) v(xdut.vbp_tail0) v(xdut.vbp_tail_i) v(xdut.vbp_tail_q)
+ v(xdut.vbp_casc) v(xdut.vbn_buf) v(xdut.vbn_cm) v(xdut.vbn_div) v(xdut.vcm_clk)
+ v(xdut.xcmfbi.ctrl) v(xdut.xcmfbq.ctrl) v(xdut.xcorei.xloa.vbl) v(xdut.xcorei.xlob.vbl)
+ v(xdut.xcoreq.xloa.vbl) v(xdut.xcoreq.xlob.vbl)
.endc
.end
