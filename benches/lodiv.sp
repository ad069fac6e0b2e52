* lodiv: I and Q LO at both cores' LO stage gates, LO2 -10 dBm at 4.78 GHz, RF at rest
.include $ROOT/cells/fm_iq.spice

.param plo2=1e-4
.param alo2={sqrt(800*plo2)}
.param flo2=4.780e9

* supply, reference, power-down
vdd vdd 0 {vdd}
iref 0 iref 20u
vpd pd_drive 0 0
rpd pd_drive pd 500

* LO2 ramped over ten periods, 50 ohm a side; RF source at 0 V
blo2p lo2p_emf 0 v={alo2/2*min(time*flo2/10,1)*sin(2*pi*flo2*time)}
blo2n lo2n_emf 0 v={-alo2/2*min(time*flo2/10,1)*sin(2*pi*flo2*time)}
rlo2p lo2p_emf lo2p 50
rlo2n lo2n_emf lo2n 50
rrfp 0 rfp 50
rrfn 0 rfn 50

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
save v(xdut.lgip) v(xdut.lgin) v(xdut.lgqp) v(xdut.lgqn)
* The window opens at 60 ns, once the offset that the start leaves on the clock coupling has decayed.
* 20 ps steps at most, as in iq_conv, where they read the LO phase as 10 ps steps do and its
* amplitude about 1 % lower.
tran 5p 70.1n 59n 20p
let lo_i = v(xdut.lgip) - v(xdut.lgin)
let lo_q = v(xdut.lgqp) - v(xdut.lgqn)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata lodiv.txt lo_i lo_q
.endc
.end
