* iq_conv: offsets and LO leakage with RF off, then I/Q gain and phase with RF on at -40 dBm
.include $ROOT/cells/fm_iq.spice

.param prf=1e-7 plo2=1e-4
.param arf={sqrt(800*prf)} alo2={sqrt(800*plo2)}
.param frf=2.400e9 flo2=4.780e9
.param rf_on=620n

* supply, reference, power-down
vdd vdd 0 {vdd}
iref 0 iref 20u
vpd pd_drive 0 0
rpd pd_drive pd 500

* LO2 from time 0 and RF from rf_on, each ramped over a whole number of periods, 50 ohm a side
blo2p lo2p_emf 0 v={alo2/2*min(time*flo2/10,1)*sin(2*pi*flo2*time)}
blo2n lo2n_emf 0 v={-alo2/2*min(time*flo2/10,1)*sin(2*pi*flo2*time)}
rlo2p lo2p_emf lo2p 50
rlo2n lo2n_emf lo2n 50
brfp rfp_emf 0 v={arf/2*min(max(time-rf_on,0)*frf/5,1)*sin(2*pi*frf*time)}
brfn rfn_emf 0 v={-arf/2*min(max(time-rf_on,0)*frf/5,1)*sin(2*pi*frf*time)}
rrfp rfp_emf rfp 50
rrfn rfn_emf rfn 50

* IF loads
cifip ifip 0 2p
cifin ifin 0 2p
cifqp ifqp 0 2p
cifqn ifqn 0 2p

xdut ifip ifin ifqp ifqn rfp rfn lo2p lo2n pd iref vdd 0 fm_iq

* divider started in a set state, so that a run without mismatch divides from time 0
.ic v(xdut.ip)={vdd-0.4} v(xdut.in)={vdd}

.control
set num_threads=1
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) i(vdd) v(xdut.ifp_i) v(xdut.ifn_i) v(xdut.ifp_q)
+ v(xdut.ifn_q) v(xdut.gp) v(xdut.gn) v(xdut.lgip) v(xdut.lgin) v(xdut.lgqp) v(xdut.lgqn)
* 20 ps steps at most, not conv's 10 ps: at tt they read the gain 0.03 dB higher and the phase and
* offsets the same, in half the time
tran 5p 750.1n 460n 20p
let idd = -i(vdd)
let if_cm_i = (v(xdut.ifp_i) + v(xdut.ifn_i)) / 2
let if_cm_q = (v(xdut.ifp_q) + v(xdut.ifn_q)) / 2
let lo_i = v(xdut.lgip) - v(xdut.lgin)
let lo_q = v(xdut.lgqp) - v(xdut.lgqn)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata iq_conv.txt v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) idd if_cm_i if_cm_q v(xdut.gp) v(xdut.gn)
+ lo_i lo_q
.endc
.end
