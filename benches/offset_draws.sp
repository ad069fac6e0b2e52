* offset_draws: mismatch of each matched pair and the whole mixer's IF offset, one sample a run
.include $ROOT/cells/fm_top.spice

.param plo=1e-4
.param alo={sqrt(800*plo)}
.param flo=2.390e9

* supply, reference, power-down
vdd vdd 0 {vdd}
iref 0 iref 20u
vpd pd_drive 0 0
rpd pd_drive pd 500

* RF source at 0 V, LO -10 dBm ramped over 2 ns, 50 ohm a side
rrfp 0 rfp 50
rrfn 0 rfn 50
blop lop_emf 0 v={alo/2*min(time/2n,1)*sin(2*pi*flo*time)}
blon lon_emf 0 v={-alo/2*min(time/2n,1)*sin(2*pi*flo*time)}
rlop lop_emf lop 50
rlon lon_emf lon 50

* IF load
cifp ifp 0 2p
cifn ifn 0 2p

xdut ifp ifn rfp rfn lop lon pd iref vdd 0 fm_top

.control
set num_threads=1

* threshold differences, first device less second, mV
op
let err_lo_pair_a_mv = (@m.xdut.xcore.xloa.xpp.msky130_fd_pr__pfet_01v8[delvto] - @m.xdut.xcore.xloa.xpn.msky130_fd_pr__pfet_01v8[delvto])*1e3
let err_lo_pair_b_mv = (@m.xdut.xcore.xlob.xpp.msky130_fd_pr__pfet_01v8[delvto] - @m.xdut.xcore.xlob.xpn.msky130_fd_pr__pfet_01v8[delvto])*1e3
let err_quad_a_mv = (@m.xdut.xcore.xquad.xma1.msky130_fd_pr__nfet_01v8_lvt[delvto] - @m.xdut.xcore.xquad.xma2.msky130_fd_pr__nfet_01v8_lvt[delvto])*1e3
let err_quad_b_mv = (@m.xdut.xcore.xquad.xmb1.msky130_fd_pr__nfet_01v8_lvt[delvto] - @m.xdut.xcore.xquad.xmb2.msky130_fd_pr__nfet_01v8_lvt[delvto])*1e3
let err_fol_mv = (@m.xdut.xbuf.xfp.msky130_fd_pr__nfet_01v8_lvt[delvto] - @m.xdut.xbuf.xfn.msky130_fd_pr__nfet_01v8_lvt[delvto])*1e3
let err_sink_mv = (@m.xdut.xbuf.xsp.msky130_fd_pr__nfet_01v8[delvto] - @m.xdut.xbuf.xsn.msky130_fd_pr__nfet_01v8[delvto])*1e3
print err_lo_pair_a_mv err_lo_pair_b_mv err_quad_a_mv err_quad_b_mv err_fol_mv err_sink_mv

* resistance differences, first less second, percent of their mean
let load_ap = @r.xdut.xcore.xloa.xrp.rhead[r] + @r.xdut.xcore.xloa.xrp.rbody[r]
let load_an = @r.xdut.xcore.xloa.xrn.rhead[r] + @r.xdut.xcore.xloa.xrn.rbody[r]
let load_bp = @r.xdut.xcore.xlob.xrp.rhead[r] + @r.xdut.xcore.xlob.xrp.rbody[r]
let load_bn = @r.xdut.xcore.xlob.xrn.rhead[r] + @r.xdut.xcore.xlob.xrn.rbody[r]
let rif_p = @r.xdut.xcore.xload.xrp.rhead[r] + @r.xdut.xcore.xload.xrp.rbody[r]
let rif_n = @r.xdut.xcore.xload.xrn.rhead[r] + @r.xdut.xcore.xload.xrn.rbody[r]
let err_lo_load_a_pct = (load_ap - load_an)/(load_ap + load_an)*200
let err_lo_load_b_pct = (load_bp - load_bn)/(load_bp + load_bn)*200
let err_rif_pct = (rif_p - rif_n)/(rif_p + rif_n)*200
print err_lo_load_a_pct err_lo_load_b_pct err_rif_pct

* whole mixer, LO applied, window as in lo_only
save v(ifp) v(ifn)
tran 5p 640.1n 515n 10p
let if_diff = v(ifp) - v(ifn)
meas tran offset_v avg if_diff from=620n to=640.0837n
let if_offset_mv = offset_v*1e3
print if_offset_mv
.endc
.end
