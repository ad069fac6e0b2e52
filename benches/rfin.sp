* rfin: RF gate amplitude over port amplitude, fm_rfin on two transconductors against fm_acin on one
.include $ROOT/cells/fm_acin.spice
.include $ROOT/cells/fm_rfin.spice
.include $ROOT/cells/fm_gm.spice

* gate bias at vbn_gm's tt level, drains held at the operating level of cs
vbias vbias 0 0.8
vcs cs 0 0.45
vpd pd 0 0

* single mixer input, 1 V differential EMF behind 50 ohm a side
vsp1 emfp1 0 dc 0 ac 0.5
vsn1 emfn1 0 dc 0 ac 0.5 180
rsp1 emfp1 rfp1 50
rsn1 emfn1 rfn1 50
xacin rfp1 rfn1 gp1 gn1 vbias 0 fm_acin
xgm1 cs cs gp1 gn1 pd 0 fm_gm

* shared input of the I/Q pair
vsp2 emfp2 0 dc 0 ac 0.5
vsn2 emfn2 0 dc 0 ac 0.5 180
rsp2 emfp2 rfp2 50
rsn2 emfn2 rfn2 50
xrfin rfp2 rfn2 gp2 gn2 vbias 0 fm_rfin
xgmi cs cs gp2 gn2 pd 0 fm_gm
xgmq cs cs gp2 gn2 pd 0 fm_gm

.control
set num_threads=1
ac dec 100 100k 10g
let single_ratio_v = mag(v(gp1) - v(gn1)) / mag(v(rfp1) - v(rfn1))
let pair_ratio_v = mag(v(gp2) - v(gn2)) / mag(v(rfp2) - v(rfn2))
let single_gate_v = mag(v(gp1) - v(gn1))
let pair_gate_v = mag(v(gp2) - v(gn2))
meas ac single_ratio find single_ratio_v at=2.4e9
meas ac pair_ratio find pair_ratio_v at=2.4e9
meas ac single_gate find single_gate_v at=2.4e9
meas ac pair_gate find pair_gate_v at=2.4e9

* gate-bias time constant from the high-pass corner
let single_corner_v = single_ratio / sqrt(2)
let pair_corner_v = pair_ratio / sqrt(2)
meas ac single_corner_hz when single_ratio_v=single_corner_v rise=1
meas ac pair_corner_hz when pair_ratio_v=pair_corner_v rise=1

let pair_vs_single_db = 20*log10(pair_ratio/single_ratio)
let pair_vs_single_emf_db = 20*log10(pair_gate/single_gate)
let single_tau_ns = 1e9/(2*pi*single_corner_hz)
let pair_tau_ns = 1e9/(2*pi*pair_corner_hz)
print single_ratio pair_ratio pair_vs_single_db pair_vs_single_emf_db single_tau_ns pair_tau_ns
.endc
.end
