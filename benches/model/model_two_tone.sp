* model: two RF tones, for the third-order intercept
.param ptone=@PTONE@ plo=@PLO@ spacing=@SPACING@
.param atone={sqrt(800*ptone)} alo={sqrt(800*plo)}
.param f1=2.400e9 f2={f1+spacing} flo=2.390e9

brfp rfp_emf 0 v={atone/2*min(time/2n,1)*(sin(2*pi*f1*time) + sin(2*pi*f2*time))}
brfn rfn_emf 0 v={-atone/2*min(time/2n,1)*(sin(2*pi*f1*time) + sin(2*pi*f2*time))}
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
tran 4p 1.1u 90n 8p
wrdata model_two_tone.txt v(ifp) v(ifn)
.endc
.end
