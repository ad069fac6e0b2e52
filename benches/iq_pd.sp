* iq_pd: supply current of the I/Q pair in power-down with LO2 running
.include $ROOT/cells/fm_iq.spice

.param plo2=1e-4
.param alo2={sqrt(800*plo2)}
.param flo2=4.780e9

* supply, reference, pd raised at 10 ns through 500 ohm
vdd vdd 0 {vdd}
iref 0 iref 20u
vpd pd_drive 0 pwl(0 0 10n 0 10.5n {vdd})
rpd pd_drive pd 500

* RF source at 0 V, LO2 -10 dBm from 100 ohm
rrfp 0 rfp 50
rrfn 0 rfn 50
blo2p lo2p_emf 0 v={alo2/2*min(time*flo2/10,1)*sin(2*pi*flo2*time)}
blo2n lo2n_emf 0 v={-alo2/2*min(time*flo2/10,1)*sin(2*pi*flo2*time)}
rlo2p lo2p_emf lo2p 50
rlo2n lo2n_emf lo2n 50

* IF loads
cifip ifip 0 2p
cifin ifin 0 2p
cifqp ifqp 0 2p
cifqn ifqn 0 2p

xdut ifip ifin ifqp ifqn rfp rfn lo2p lo2n pd iref vdd 0 fm_iq

.control
set num_threads=1
save i(vdd)
tran 20p 1.5u 0 20p
* the window holds exactly 2390 LO2 periods
meas tran ipd avg i(vdd) from=1.0u to=1.5u
let ipd_ua = -ipd*1e6
print ipd_ua
.endc
.end
