* fm_acin: AC coupling and bias resistors for a differential input
.subckt fm_acin inp inn outp outn vbias vss
* 3 pF, so the gate (about 0.35 pF with Miller) keeps 90% of the port voltage
* top plate on the gate, so the bottom plate's substrate capacitance loads the driven port instead
xcp outp inp sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
xcn outn inn sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
* 5 kohm with 3.4 pF keeps the gate-bias time constant near 17 ns
xrp outp vbias vss sky130_fd_pr__res_high_po w=0.69 l=9.5
xrn outn vbias vss sky130_fd_pr__res_high_po w=0.69 l=9.5
.ends fm_acin
