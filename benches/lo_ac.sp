* lo_ac: small-signal gain of the LO path and of the LO stage alone, at the operating point with the LO at rest
.include $ROOT/cells/fm_top.spice

* supply, reference, power-down
vdd vdd 0 {vdd}
iref 0 iref 20u
vpd pd_drive 0 0
rpd pd_drive pd 500

* RF at 0 V, LO EMF of 1 V differential behind 50 ohm a side
rrfp 0 rfp 50
rrfn 0 rfn 50
vlop lop_emf 0 dc 0 ac 0.5
vlon lon_emf 0 dc 0 ac 0.5 180
rlop lop_emf lop 50
rlon lon_emf lon 50

* IF load
cifp ifp 0 2p
cifn ifn 0 2p

xdut ifp ifn rfp rfn lop lon pd iref vdd 0 fm_top

.control
set num_threads=1
ac dec 50 10meg 20g
let quad_a = v(xdut.xcore.qap) - v(xdut.xcore.qan)
let quad_b = v(xdut.xcore.qbp) - v(xdut.xcore.qbn)
let gates = v(xdut.lgp) - v(xdut.lgn)
let stage = mag(quad_a)/mag(gates)
let path = mag(quad_a)
let stage_b = mag(quad_b)/mag(gates)
meas ac lo_path_gain find path at=2.39e9
meas ac lo_stage_gain find stage at=2.39e9
meas ac lo_stage_gain_b find stage_b at=2.39e9
meas ac lo_stage_gain_lf find stage at=10e6
let corner = lo_stage_gain_lf/sqrt(2)
meas ac lo_stage_pole_hz when stage=corner fall=1
let lo_stage_pole_ghz = lo_stage_pole_hz/1e9
print lo_stage_pole_ghz
.endc
.end
