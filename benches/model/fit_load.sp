* model fit: R_IF of the extracted core at the IF nodes' operating point, its current sources off
.param ifp0=@IFP0@ ifn0=@IFN0@

vdd vdd 0 {vdd}
vgp gp 0 0
vgn gn 0 0
vlgp lgp 0 0
vlgn lgn 0 0
* tails off, so neither the bleed nor the transconductor reaches the quad
vt0 vbp_tail0 0 @VDD_OFF@
vt vbp_tail 0 @VDD_OFF@
vc vbp_casc 0 0
vpd pd 0 0
vifp ifp 0 {ifp0}
vifn ifn 0 {ifn0}

xcore ifp ifn gp gn lgp lgn vbp_tail0 vbp_tail vbp_casc pd vdd 0 fm_core

.control
set num_threads=1
op
let r_dc = (2 * v(vdd) - v(ifp) - v(ifn)) / (i(vifp) + i(vifn))
print r_dc
.endc
.end
