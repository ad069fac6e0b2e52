* fm_lobuf: LO buffer from a divider latch to the LO coupling of one core
.subckt fm_lobuf outp outn inp inn vbn_div vgn pd vdd vss

* pre-driver
* W 10 keeps the latch load small, so the ring still runs free at 2.55 GHz at tt
xpinp pren inp ptail vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpinn prep inn ptail vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* twelve fingers of the vbn_div diode, 0.6 mA
* The pre-driver is slowed by the output gates, so its swing at 2.39 GHz follows its current. Eight
* fingers left 0.27 V at the stage gates at ss_hot with iref at 16 uA.
xptail ptail vbn_div vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
* 2.5 kohm, 57 um2 each, because a percent of load mismatch moves the Q phase 0.08 degree at ss
* 3.5 kohm swings more, but there the delay follows the tail current, 0.1 degree of I/Q error per
* percent of tail mismatch against 0.02 here.
xrpp vdd prep vss sky130_fd_pr__res_high_po w=2.85 l=20.16
xrpn vdd pren vss sky130_fd_pr__res_high_po w=2.85 l=20.16

* output stage
* The nmos pair steers the tail current and each pmos pushes into the output whose nmos is off, so
* the current drives the load twice. A resistor-loaded pair of 1.7 mA gave only 0.31 V at ss_hot.
* nmos pair, W 16 at 0.55 mA a side; wider or narrower changes the swing by under 2%
xnp outn gnp tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xnn outp gnn tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 26 fingers of the vbn_div diode, 1.3 mA, for 0.35 V at the stage gates at ss_hot with iref at 16 uA
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=104 nf=26 ad=15.08 as=16.24 pd=111.54 ps=120.12
* 5 kohm against the tail's own gate capacitance keeps its 4.78 GHz drain kick off the shared vbn_div
xrg vbn_div vbn vss sky130_fd_pr__res_high_po w=0.69 l=9.5
* pmos pair, W 24 hvt
* hvt because the outputs sit at vss in power-down, where four standard pfets of this size leaked
* 3.6 uA at ff, 85 C, res high; hvt costs 10 to 30 mV of LO at the stage gates
xpp outn gpp vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xpn outp gpn vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* coupling, 0.29 pF, about four times the gate behind it; 0.39 pF adds 0.3%
xcnp gnp prep sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcnn gnn pren sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcpp gpp prep sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcpn gpn pren sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* gate bias, 20 kohm, which puts the coupling corner near 20 MHz
* Each pmos gate is biased at the mean of its output, so the pmos carries on average what its nmos
* carries and the output sits a pmos Vsg below vdd.
xrfp fbn gpp vss sky130_fd_pr__res_high_po w=0.35 l=20.56
xrfn fbp gpn vss sky130_fd_pr__res_high_po w=0.35 l=20.56
* vgn comes from one replica in fm_iqbias for both buffers, so its error moves I and Q alike
xrbp vgn gnp vss sky130_fd_pr__res_high_po w=0.35 l=20.56
xrbn vgn gnn vss sky130_fd_pr__res_high_po w=0.35 l=20.56

* power-down
* The outputs are held at vss, near where they run, and not at vdd: from vdd they fell by 1 V at
* wake and drove the LO stage gates 0.8 V below vss through the coupling. The pmos gates are held at
* vdd with their bias resistors cut, so nothing conducts.
* inverter, smallest size with the pfet at L 0.5 for leakage
xpdinvp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdinvn pd_b pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output pull-downs, smallest size, as nothing pulls against them
xpdp outp pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn outn pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bias switches, a few kohm in series with the 20 kohm
xswp outp pd_b fbp vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswn outn pd_b fbn vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pmos gate pull-ups, L 0.5 for leakage onto the gates in operation
xgup gpp pd_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgun gpn pd_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fm_lobuf
