* model fit: fm_top with the extracted core, LO on and no RF, then the RF coupling at rest
.param plo=@PLO@
.param alo={sqrt(800*plo)}
.param flo=2.390e9

* supply, reference, power-down
vdd vdd 0 {vdd}
iref 0 iref 20u
vpd pd_drive 0 0
rpd pd_drive pd 500

* RF sources carry only the AC run's stimulus
vrfp rfp_emf 0 dc 0 ac 0.5
vrfn rfn_emf 0 dc 0 ac 0.5 180
rrfp rfp_emf rfp 50
rrfn rfn_emf rfn 50

* LO, 50 ohm a side, as in conv
blop lop_emf 0 v={alo/2*min(time/2n,1)*sin(2*pi*flo*time)}
blon lon_emf 0 v={-alo/2*min(time/2n,1)*sin(2*pi*flo*time)}
rlop lop_emf lop 50
rlon lon_emf lon 50

cifp ifp 0 2p
cifn ifn 0 2p

xdut ifp ifn rfp rfn lop lon pd iref vdd 0 fm_top

.control
set num_threads=1
save v(lop) v(lon) v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.lgp) v(xdut.lgn) v(xdut.gp) v(xdut.gn)
+ v(xdut.xcore.qap) v(xdut.xcore.qan) v(xdut.xcore.qbp) v(xdut.xcore.qbn)
+ v(xdut.vbp_tail0) v(xdut.vbp_tail) v(xdut.vbp_casc) v(xdut.vbn_buf) v(xdut.ifp_i) v(xdut.ifn_i)
+ v(xdut.xcore.csp) v(xdut.xcore.csn)
tran 5p 750n 620n 10p
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata fit_top.txt v(lop) v(lon) v(ifp) v(ifn) v(xdut.lgp) v(xdut.lgn) v(xdut.gp) v(xdut.gn)
+ v(xdut.xcore.qap) v(xdut.xcore.qan) v(xdut.xcore.qbp) v(xdut.xcore.qbn)
+ v(xdut.vbp_tail0) v(xdut.vbp_tail) v(xdut.vbp_casc) v(xdut.vbn_buf) v(xdut.ifp_i) v(xdut.ifn_i)
+ v(xdut.xcore.csp) v(xdut.xcore.csn)

* RF coupling at the rest point, where the gates' capacitance is that of the working transconductor
ac lin 1 2.4e9 2.4e9
let k_rf = mag(v(xdut.gp) - v(xdut.gn))/mag(v(rfp) - v(rfn))
print k_rf
.endc
.end
