* pd: supply current in power-down with the LO running
.include $ROOT/cells/fm_top.spice

.param plo=1e-4
.param alo={sqrt(800*plo)}
.param flo=2.390e9

* supply, reference, pd raised at 10 ns through 500 ohm
vdd vdd 0 {vdd}
iref 0 iref 20u
vpd pd_drive 0 pwl(0 0 10n 0 10.5n {vdd})
rpd pd_drive pd 500

* RF source at 0 V, LO -10 dBm from 100 ohm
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
save i(vdd)
tran 20p 1.5u 0 20p
* the window holds exactly 1195 LO periods
meas tran ipd avg i(vdd) from=1.0u to=1.5u
let ipd_ua = -ipd*1e6
print ipd_ua
.endc
.end
