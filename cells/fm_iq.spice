* fm_iq: I/Q pair of mixer cores on one RF input, LO from a divide-by-2 of LO2
.include fm_acin.spice
.include fm_rfin.spice
.include fm_core.spice
.include fm_ifbuf.spice
.include fm_bias.spice
.include fm_cmfb.spice
.include fm_lodiv.spice
.include fm_lobuf.spice
.include fm_iqbias.spice

.subckt fm_iq ifip ifin ifqp ifqn rfp rfn lo2p lo2n pd iref vdd vss

* shared RF input
xrfin rfp rfn gp gn vbn_gm vss fm_rfin

* LO2 input, divider and one buffer a path
xlo2in lo2p lo2n clkp clkn vcm_clk vss fm_acin
xdiv ip in qp qn clkp clkn vcm_clk vbn_div pd vdd vss fm_lodiv
xlobi loip loin ip in vbn_div vgn pd vdd vss fm_lobuf
xlobq loqp loqn qn qp vbn_div vgn pd vdd vss fm_lobuf
xloini loip loin lgip lgin vcm_lo vss fm_acin
xloinq loqp loqn lgqp lgqn vcm_lo vss fm_acin

* I and Q paths
xcorei ifp_i ifn_i gp gn lgip lgin vbp_tail0 vbp_tail_i vbp_casc pd vdd vss fm_core
xcoreq ifp_q ifn_q gp gn lgqp lgqn vbp_tail0 vbp_tail_q vbp_casc pd vdd vss fm_core
xbufi ifip ifin ifp_i ifn_i vbn_buf vdd vss fm_ifbuf
xbufq ifqp ifqn ifp_q ifn_q vbn_buf vdd vss fm_ifbuf
xcmfbi vbp_tail_i ifp_i ifn_i vbn_cm pd pd_b vdd vss fm_cmfb
xcmfbq vbp_tail_q ifp_q ifn_q vbn_cm pd pd_b vdd vss fm_cmfb

* bias, shared by both paths
xbias vbn_gm vcm_lo vbp_tail0 vbp_casc vbn_buf vbn_cm pd_b iref pd vdd vss fm_bias
xiqbias vbn_div vgn vcm_lo vbn_cm pd vdd vss fm_iqbias

* estimated wire loads
* gp and gn run to both cores, about twice the 30 fF that the drawn single macro puts on them
cwgp gp vss 60f
cwgn gn vss 60f
cwclkp clkp vss 10f
cwclkn clkn vss 10f
cwip ip vss 10f
cwin in vss 10f
cwqp qp vss 10f
cwqn qn vss 10f
cwloip loip vss 20f
cwloin loin vss 20f
cwloqp loqp vss 20f
cwloqn loqn vss 20f
cwlgip lgip vss 10f
cwlgin lgin vss 10f
cwlgqp lgqp vss 10f
cwlgqn lgqn vss 10f
cwifpi ifp_i vss 20f
cwifni ifn_i vss 20f
cwifpq ifp_q vss 20f
cwifnq ifn_q vss 20f
cwifip ifip vss 30f
cwifin ifin vss 30f
cwifqp ifqp vss 30f
cwifqn ifqn vss 30f
cwtail0 vbp_tail0 vss 60f
cwtaili vbp_tail_i vss 30f
cwtailq vbp_tail_q vss 30f
cwcasc vbp_casc vss 60f
cwdiv vbn_div vss 30f
.ends fm_iq
