* conv: conversion gain, RF -40 dBm and -30 dBm, LO -10 dBm available from 100 ohm
.include $ROOT/cells/fm_top.spice

.param prf=1e-7 plo=1e-4
.param arf={sqrt(800*prf)} alo={sqrt(800*plo)}
.param frf=2.400e9 flo=2.390e9

* supply, reference, power-down
vdd vdd 0 {vdd}
iref 0 iref 20u
vpd pd_drive 0 0
rpd pd_drive pd 500

* RF and LO, 50 ohm a side, amplitude ramped over 2 ns
brfp rfp_emf 0 v={arf/2*min(time/2n,1)*sin(2*pi*frf*time)}
brfn rfn_emf 0 v={-arf/2*min(time/2n,1)*sin(2*pi*frf*time)}
rrfp rfp_emf rfp 50
rrfn rfn_emf rfn 50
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
save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.ifp_i) v(xdut.ifn_i) v(xdut.xcore.qap) v(xdut.xcore.qan) v(xdut.xcore.qbp) v(xdut.xcore.qbn)
tran 5p 750n 620n 10p
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata conv.txt v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.ifp_i) v(xdut.ifn_i) v(xdut.xcore.qap) v(xdut.xcore.qan) v(xdut.xcore.qbp) v(xdut.xcore.qbn)

* again at -30 dBm, where the quad current starts to clip
alterparam prf=1e-6
reset
save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.ifp_i) v(xdut.ifn_i)
tran 5p 750n 620n 10p
wrdata conv30.txt v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.ifp_i) v(xdut.ifn_i)
.endc
.end
