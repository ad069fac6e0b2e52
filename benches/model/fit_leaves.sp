* model fit: IF load, common-mode sense and followers, the quad replaced by current sinks
.param iq=@IQ@

vdd vdd 0 {vdd}
iref 0 iref 20u
vpd pd 0 0

* the quad's rest current on each IF node, with a differential test current for the AC run
isp ifp_i 0 dc {iq} ac 0.5
isn ifn_i 0 dc {iq} ac 0.5 180

xload ifp_i ifn_i vdd 0 fm_ifload
xbuf ifp ifn ifp_i ifn_i vbn_buf vdd 0 fm_ifbuf
xbias vbn_gm vcm_lo vbp_tail0 vbp_casc vbn_buf vbn_cm pd_b iref pd vdd 0 fm_bias
xcmfb vbp_tail ifp_i ifn_i vbn_cm pd pd_b vdd 0 fm_cmfb
cifp ifp 0 2p
cifn ifn 0 2p
* the loop output drives both LO tails in fm_top; a capacitor stands in for their gates
ctail vbp_tail 0 1p

.control
set num_threads=1
op
let r_dc = (v(vdd) - v(ifp_i))/@IQ@
let out_dc = (v(ifp) + v(ifn))/2
let in_dc = (v(ifp_i) + v(ifn_i))/2
print r_dc out_dc in_dc

ac dec 40 1e6 10e9
let z = mag(v(ifp_i) - v(ifn_i))
let follower = mag(v(ifp) - v(ifn))/z
let z_lf = z[0]
meas ac z_if find z at=10e6
meas ac a_f find follower at=10e6
let corner = z_lf/sqrt(2)
meas ac if_pole when z=corner fall=1
print z_lf
.endc
.end
