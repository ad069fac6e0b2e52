* ports: differential RF and LO input impedance and IF output impedance, LO at rest
.include $ROOT/cells/fm_top.spice

* supply, reference, power-down
vdd vdd 0 {vdd}
iref 0 iref 20u
vpd pd_drive 0 0
rpd pd_drive pd 500

* each port's source sits behind 50 ohm a side and carries the stimulus only when its port is measured
vrfp rfp_emf 0 dc 0 ac 0
vrfn rfn_emf 0 dc 0 ac 0
rrfp rfp_emf rfp 50
rrfn rfn_emf rfn 50
vlop lop_emf 0 dc 0 ac 0
vlon lon_emf 0 dc 0 ac 0
rlop lop_emf lop 50
rlon lon_emf lon 50

* IF pins: the 2 pF load is the integrator's, so the test current goes in beside it
cifp ifp 0 2p
cifn ifn 0 2p
iifp 0 ifp dc 0 ac 0
iifn 0 ifn dc 0 ac 0

xdut ifp ifn rfp rfn lop lon pd iref vdd 0 fm_top

.control
set num_threads=1

* RF port at 2.400 GHz
alter vrfp acmag=0.5
alter vrfn acmag=0.5
alter @vrfn[acphase]=180
ac lin 1 2.400e9 2.400e9
let z = (v(rfp) - v(rfn)) / ((v(rfp_emf) - v(rfp) - v(rfn_emf) + v(rfn)) / 100)
let z_rf_re_ohm = real(z)
let z_rf_im_ohm = imag(z)
print z_rf_re_ohm z_rf_im_ohm
alter vrfp acmag=0
alter vrfn acmag=0

* LO port at 2.390 GHz
alter vlop acmag=0.5
alter vlon acmag=0.5
alter @vlon[acphase]=180
ac lin 1 2.390e9 2.390e9
let z = (v(lop) - v(lon)) / ((v(lop_emf) - v(lop) - v(lon_emf) + v(lon)) / 100)
let z_lo_re_ohm = real(z)
let z_lo_im_ohm = imag(z)
print z_lo_re_ohm z_lo_im_ohm
alter vlop acmag=0
alter vlon acmag=0

* IF output at 10 MHz, a differential test current of 0.5 A, the 2 pF loads (1 pF differential) taken out
alter iifp acmag=0.5
alter iifn acmag=0.5
alter @iifn[acphase]=180
ac lin 1 10e6 10e6
let y = 0.5 / (v(ifp) - v(ifn)) - j(2 * pi * 10e6 * 1p)
let z = 1 / y
let z_if_re_ohm = real(z)
let z_if_im_ohm = imag(z)
print z_if_re_ohm z_if_im_ohm
.endc
.end
