* noise: DSB noise-figure estimate from .noise at the balanced switching point
.include $ROOT/cells/fm_top.spice

.param prf=1e-7 plo=1e-4
.param arf={sqrt(800*prf)} alo={sqrt(800*plo)}
.param frf=2.400e9 flo=2.390e9

* supply, reference, power-down
vdd vdd 0 {vdd}
iref 0 iref 20u
vpd pd_drive 0 0
rpd pd_drive pd 500

* RF: vrf is the noise input, brft the conversion-gain tone; both split by noiseless sources
vrf rf_ac 0 dc 0 ac 1
brft rf_tran 0 v={arf*min(time/2n,1)*sin(2*pi*frf*time)}
erfp rfp_emf 0 vol={0.5*(v(rf_ac)+v(rf_tran))}
erfn rfn_emf 0 vol={-0.5*(v(rf_ac)+v(rf_tran))}
rrfp rfp_emf rfp 50
rrfn rfn_emf rfn 50

* LO, at rest for .noise and -10 dBm for the conversion gain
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

* balanced point: LO at rest, each quad device carries half its side
op

* switching, load and buffer noise at the IF output
noise v(ifp,ifn) vrf lin 1 10meg 10meg
let s_out_balanced = onoise_spectrum^2
print s_out_balanced

* noise of the source, transconductor and bleed at cs, referred to the RF EMF
noise v(xdut.xcore.csp,xdut.xcore.csn) vrf lin 1 2.4g 2.4g
let s_in_cs = inoise_spectrum^2
print s_in_cs

* conversion gain from the RF EMF, as in conv
save v(ifp) v(ifn)
tran 5p 750n 620n 10p
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata noise.txt v(ifp) v(ifn)
.endc
.end
