* model: conversion gain at the conv conditions, RF -40 dBm and -30 dBm, LO -10 dBm from 100 ohm
.param prf=1e-7 plo=@PLO@
.param arf={sqrt(800*prf)} alo={sqrt(800*plo)}
.param frf=2.400e9 flo=2.390e9

brfp rfp_emf 0 v={arf/2*min(time/2n,1)*sin(2*pi*frf*time)}
brfn rfn_emf 0 v={-arf/2*min(time/2n,1)*sin(2*pi*frf*time)}
rrfp rfp_emf rfp 50
rrfn rfn_emf rfn 50
blop lop_emf 0 v={alo/2*min(time/2n,1)*sin(2*pi*flo*time)}
blon lon_emf 0 v={-alo/2*min(time/2n,1)*sin(2*pi*flo*time)}
rlop lop_emf lop 50
rlon lon_emf lon 50

cifp ifp 0 2p
cifn ifn 0 2p

nmix ifp ifn rfp rfn lop lon 0 fm_model
.model fm_model fallow_mixer @PARAMETERS@

* Newton tolerances tighter than the defaults, which leave the weak-LO gain 0.4% low
.option reltol=1e-5 vntol=1e-10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 2p 300n 190n 5p
wrdata model_conv.txt v(ifp) v(ifn) v(rfp) v(rfn)

alterparam prf=1e-6
reset
tran 2p 300n 190n 5p
wrdata model_conv30.txt v(ifp) v(ifn) v(rfp) v(rfn)
.endc
.end
