* fm_top: the mixer macro, drawn by layout/fm_top.py
.include fm_acin.spice
.include fm_core.spice
.include fm_ifbuf.spice
.include fm_bias.spice
.include fm_cmfb.spice

.subckt fm_top ifp ifn rfp rfn lop lon pd iref vdd vss
xrfin rfp rfn gp gn vbn_gm vss fm_acin
xloin lop lon lgp lgn vcm_lo vss fm_acin
xcore ifp_i ifn_i gp gn lgp lgn vbp_tail0 vbp_tail vbp_casc pd vdd vss fm_core
xbuf ifp ifn ifp_i ifn_i vbn_buf vdd vss fm_ifbuf
xbias vbn_gm vcm_lo vbp_tail0 vbp_casc vbn_buf vbn_cm pd_b iref pd vdd vss fm_bias
xcmfb vbp_tail ifp_i ifn_i vbn_cm pd pd_b vdd vss fm_cmfb
.ends fm_top
