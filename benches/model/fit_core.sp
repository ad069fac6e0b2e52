* model fit: the extracted core alone, its ports held where fm_top puts them with the LO on
* The IF ports are held by sources, so their currents are the quad's and R_IF carries no signal.
.param gp0=@GP0@ gn0=@GN0@ lcm=@LCM@ steer=@STEER@
.param vt0=@VT0@ vt=@VT@ vc=@VC@ ifp0=@IFP0@ ifn0=@IFN0@

vdd vdd 0 {vdd}
vgp gp 0 dc {gp0} ac 0.5
vgn gn 0 dc {gn0} ac 0.5 180
vlgp lgp 0 dc {lcm+steer/2}
blgn lgn 0 v={2*lcm}-v(lgp)
vt0 vbp_tail0 0 {vt0}
vt vbp_tail 0 {vt}
vc vbp_casc 0 {vc}
vpd pd 0 0
vifp ifp 0 {ifp0}
vifn ifn 0 {ifn0}

xcore ifp ifn gp gn lgp lgn vbp_tail0 vbp_tail vbp_casc pd vdd 0 fm_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* side A's gate swept with the quad steered (pair A to ifp, pair B to ifn)
dc vgp @GATE_FROM@ @GATE_TO@ @GATE_STEP@
wrdata fit_gate.txt i(vdd) i(vifp) i(vifn) v(xcore.csp)

* RF current into ifp against side A's quad current, the quad steered
foreach gp_dc @BIAS_STEPS@
  alter vgp dc = $gp_dc
  op
  let source = i(vifp)
  echo "bias_dc $&source"
  ac lin 1 2.4e9 2.4e9
  let g = mag(i(vifp))
  echo "bias_ac $&g"
end
alter vgp dc = @GP0@

* RF current into the IF ports at static LO steps over the LO's swing, a small-signal run at each
foreach lgp_dc @LO_STEPS@
  alter vlgp dc = $lgp_dc
  op
  let vq = v(xcore.qap) - v(xcore.qan)
  echo "steer_dc $&vq"
  ac lin 1 2.4e9 2.4e9
  let g = i(vifp) - i(vifn)
  let g_re = real(g)
  let g_im = imag(g)
  echo "steer_ac $&g_re $&g_im"
end

* LO steering swept, the two sides unbalanced by a gate step, for the LO stage and the quad's switching
alter vgp dc = @GP_UP@
alter vgn dc = @GN_DOWN@
dc vlgp @LO_FROM@ @LO_TO@ @LO_STEP@
wrdata fit_steer.txt v(lgp) v(lgn) v(xcore.qap) v(xcore.qan) v(xcore.qbp) v(xcore.qbn) i(vifp) i(vifn)
.endc
.end
