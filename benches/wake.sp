* wake: settling of the bias lines and IF common mode after pd falls, LO and RF at rest
.include $ROOT/cells/fm_top.spice

* supply, reference, pd high for 1 us then low through 500 ohm
vdd vdd 0 {vdd}
iref 0 iref 20u
vpd pd_drive 0 pwl(0 {vdd} 1u {vdd} 1.0005u 0)
rpd pd_drive pd 500

* RF and LO sources at 0 V, 50 ohm a side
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
save v(ifp) v(ifn) v(xdut.ifp_i) v(xdut.ifn_i) v(xdut.gp) v(xdut.gn) v(xdut.lgp) v(xdut.lgn)
+ v(xdut.vbn_gm) v(xdut.vcm_lo) v(xdut.vbp_tail0) v(xdut.vbp_tail) v(xdut.vbp_casc) v(xdut.vbn_buf)
+ v(xdut.vbn_cm) v(xdut.xcmfb.ctrl) v(xdut.xcore.xloa.vbl) v(xdut.xcore.xlob.vbl)
tran 1n 8u 0 2n
let if_cm = (v(xdut.ifp_i) + v(xdut.ifn_i)) / 2
let if_out_cm = (v(ifp) + v(ifn)) / 2
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wake.txt if_cm if_out_cm v(xdut.gp) v(xdut.gn) v(xdut.lgp) v(xdut.lgn)
+ v(xdut.vbn_gm) v(xdut.vcm_lo) v(xdut.vbp_tail0) v(xdut.vbp_tail) v(xdut.vbp_casc) v(xdut.vbn_buf)
+ v(xdut.vbn_cm) v(xdut.xcmfb.ctrl) v(xdut.xcore.xloa.vbl) v(xdut.xcore.xlob.vbl)
.endc
.end
