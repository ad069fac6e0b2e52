* stab: common-mode loop gain by Tian's injection at vbp_tail, LO at rest
* run by tools/stab_bench.py, which supplies fm_top_broken: fm_top with vbp_tail split at the gates it drives

* supply, reference, power-down
vdd vdd 0 {vdd}
iref 0 iref 20u
vpd pd_drive 0 0
rpd pd_drive pd 500

* RF and LO sources at 0 V, 50 ohm a side
rrfp 0 rfp 50
rrfn 0 rfn 50
rlop 0 lop 50
rlon 0 lon 50

* IF load
cifp ifp 0 2p
cifn ifn 0 2p

xdut ifp ifn rfp rfn lop lon pd iref vdd 0 vbp_tail_cmfb vbp_tail_core fm_top_broken

* Tian probe: series voltage and shunt current injection
vinj vbp_tail_cmfb vbp_tail_core dc 0 ac 0
iinj 0 vbp_tail_core dc 0 ac 0

.control
set num_threads=1

* voltage injection
alter vinj acmag=1
alter iinj acmag=0
ac dec 40 1k 10g
let v_driver = v(vbp_tail_cmfb)
let v_load = v(vbp_tail_core)

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 10g
let i_back = i(vinj)

* Middlebrook's combination of the two return ratios
let t_v = -ac1.v_driver / ac1.v_load
let t_i = -i_back / (1 + i_back)
let loop = (t_v * t_i - 1) / (t_v + t_i + 2)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_hz when loop_mag=1 cross=1
meas ac phase_deg find loop_deg when loop_mag=1 cross=1
let pm_deg = 180 + phase_deg
let dc_gain_db = 20 * log10(loop_mag[0])
let ugf_mhz = ugf_hz / 1e6
print pm_deg ugf_mhz dc_gain_db
.endc
.end
