* op: DC operating point of every branch with the LO at rest
.include $ROOT/cells/fm_top.spice

* supply, reference, power-down
vdd vdd 0 {vdd}
iref 0 iref 20u
vpd pd_drive 0 0
rpd pd_drive pd 500

* RF and LO sources at 0 V behind 50 ohm a side
rrfp 0 rfp 50
rrfn 0 rfn 50
rlop 0 lop 50
rlon 0 lon 50

* IF load
cifp ifp 0 2p
cifn ifn 0 2p

xdut ifp ifn rfp rfn lop lon pd iref vdd 0 fm_top

.control
set num_threads=1
op

* node voltages
let tail_vsd_v = v(vdd) - v(xdut.xcore.xloa.tail)
let pair_vsd_v = v(xdut.xcore.xloa.tail) - v(xdut.xcore.qap)
let quad_gate_v = v(xdut.xcore.qap)
let quad_vgs_v = v(xdut.xcore.qap) - v(xdut.xcore.csp)
let cs_v = v(xdut.xcore.csp)
let vbl_v = v(xdut.xcore.xloa.vbl)
let if_int_v = v(xdut.ifp_i)
let if_drop_v = v(vdd) - v(xdut.ifp_i)
let if_out_v = v(ifp)
let vcm_lo_v = v(xdut.vcm_lo)
let vbn_gm_v = v(xdut.vbn_gm)
let vbp_tail0_v = v(xdut.vbp_tail0)
let vbp_tail_v = v(xdut.vbp_tail)
let vbp_casc_v = v(xdut.vbp_casc)
let vbn_buf_v = v(xdut.vbn_buf)
let ctrl_v = v(xdut.xcmfb.ctrl)
print tail_vsd_v pair_vsd_v quad_gate_v quad_vgs_v cs_v vbl_v if_int_v if_drop_v if_out_v
print vcm_lo_v vbn_gm_v vbp_tail0_v vbp_tail_v vbp_casc_v vbn_buf_v ctrl_v

* branch currents
let gm_side_ma = @m.xdut.xcore.xgm.xmp.msky130_fd_pr__nfet_01v8[id]*1e3
let bleed_main_ma = @m.xdut.xcore.xloa.xtm.msky130_fd_pr__pfet_01v8[id]*1e3
let bleed_trim_ma = @m.xdut.xcore.xloa.xtt.msky130_fd_pr__pfet_01v8[id]*1e3
let cascode_ma = @m.xdut.xcore.xloa.xcas.msky130_fd_pr__pfet_01v8_lvt[id]*1e3
let quad_side_ma = (@m.xdut.xcore.xquad.xma1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xcore.xquad.xma2.msky130_fd_pr__nfet_01v8_lvt[id])*1e3
let quad_side_b_ma = (@m.xdut.xcore.xquad.xmb1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xcore.xquad.xmb2.msky130_fd_pr__nfet_01v8_lvt[id])*1e3
let follower_ma = @m.xdut.xbuf.xfp.msky130_fd_pr__nfet_01v8_lvt[id]*1e3
let idd_rest_ma = -i(vdd)*1e3
print gm_side_ma bleed_main_ma bleed_trim_ma cascode_ma quad_side_ma quad_side_b_ma follower_ma idd_rest_ma
.endc
.end
