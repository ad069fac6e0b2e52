* lo_only: offset, LO leakage, supply current and operating point with the LO alone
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

* at rest
op
let cs_rest_v = min(v(xdut.xcore.csp), v(xdut.xcore.csn))
let ctrl_rest_v = v(xdut.xcmfb.ctrl)
print ctrl_rest_v
print cs_rest_v

* LO applied for 0.6 us before the window
save v(vdd) v(ifp) v(ifn) v(rfp) v(rfn) i(vdd) v(xdut.ifp_i) v(xdut.ifn_i) v(xdut.xcore.csp) v(xdut.xcore.csn)
+ v(xdut.xcore.xloa.tail) v(xdut.xcore.xlob.tail) v(xdut.xcore.xloa.vbl) v(xdut.xcore.xlob.vbl)
+ v(xdut.xcore.qap) v(xdut.xcore.qan) v(xdut.xcore.qbp) v(xdut.xcore.qbn) v(xdut.xcmfb.ctrl)
+ v(xdut.xcmfb.sense) v(xdut.xcmfb.ref)
tran 5p 640.1n 515n 10p
* common-mode loop error, the OTA's input difference
let cm_error = v(xdut.xcmfb.sense) - v(xdut.xcmfb.ref)
let tail_vsd_a = v(vdd) - v(xdut.xcore.xloa.tail)
let tail_vsd_b = v(vdd) - v(xdut.xcore.xlob.tail)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata lo_only.txt v(ifp) v(ifn) v(rfp) v(rfn) idd v(xdut.ifp_i) v(xdut.ifn_i) v(xdut.xcore.csp) v(xdut.xcore.csn)
+ tail_vsd_a tail_vsd_b v(xdut.xcore.xloa.vbl) v(xdut.xcore.xlob.vbl) cm_error
+ v(xdut.xcore.qap) v(xdut.xcore.qan) v(xdut.xcore.qbp) v(xdut.xcore.qbn) v(xdut.xcmfb.ctrl)
.endc
.end
