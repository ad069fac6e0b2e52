* fm_rfin: AC coupling and bias resistors for the RF input shared by two cores
.subckt fm_rfin inp inn outp outn vbias vss
* 3.6 pF against both transconductors' gates (about 0.6 pF), so the gate keeps within 1 dB of
* fm_acin's on one core
* top plate on the gate, as in fm_acin
xcp outp inp sky130_fd_pr__cap_mim_m3_1 w=42.3 l=42.3
xcn outn inn sky130_fd_pr__cap_mim_m3_1 w=42.3 l=42.3
* 5 kohm with about 4.2 pF keeps the gate-bias time constant near 21 ns
xrp outp vbias vss sky130_fd_pr__res_high_po w=0.69 l=9.5
xrn outn vbias vss sky130_fd_pr__res_high_po w=0.69 l=9.5
.ends fm_rfin
