* two_tone: two RF tones 1 MHz apart at -30 dBm each, then -40 dBm each 1, 3 and 6 MHz apart, LO -10 dBm; third-order products
.include $ROOT/cells/fm_top.spice

.param ptone=1e-6 plo=1e-4 spacing=1e6
.param atone={sqrt(800*ptone)} alo={sqrt(800*plo)}
.param f1=2.400e9 f2={f1+spacing} flo=2.390e9

* supply, reference, power-down
vdd vdd 0 {vdd}
iref 0 iref 20u
vpd pd_drive 0 0
rpd pd_drive pd 500

* RF tones and LO, 50 ohm a side, amplitudes ramped over 2 ns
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

xdut ifp ifn rfp rfn lop lon pd iref vdd 0 fm_top

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(ifp) v(ifn)
tran 5p 1.65u 640n 10p
wrdata two_tone30.txt v(ifp) v(ifn)

alterparam ptone=1e-7
reset
save v(ifp) v(ifn)
tran 5p 1.65u 640n 10p
wrdata two_tone40.txt v(ifp) v(ifn)

* the window holds whole periods of every product at these spacings too
alterparam spacing=3e6
reset
save v(ifp) v(ifn)
tran 5p 1.65u 640n 10p
wrdata two_tone40_3mhz.txt v(ifp) v(ifn)

alterparam spacing=6e6
reset
save v(ifp) v(ifn)
tran 5p 1.65u 640n 10p
wrdata two_tone40_6mhz.txt v(ifp) v(ifn)
.endc
.end
