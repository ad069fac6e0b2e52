* fm_iqbias: tail bias line of the LO divider and buffers, and a second vcm_lo replica
.subckt fm_iqbias vbn_div vgn vcm_lo vbn_cm pd vdd vss

* vbn_div, 200 uA in four 4 um fingers at L 0.5, the finger of every divider and buffer tail
* copy of the 20 uA iref diode on vbn_cm, mirrored up ten and a half times
* 21 fingers against 2, not 20, because the sink's drain sits a pfet Vsg below vdd and reads 1 to 4%
* weak. The diode then carries 49 to 53 uA a finger across corners, 51 uA at tt.
* The mirror needs no header, because vbn_cm sits at vss in power-down.
xnref pref vbn_cm vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpdiv vbn_div pref vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=84 nf=21 ad=12.76 as=12.76 pd=94.38 ps=94.38
* 1.2 kohm drops the diode's drain 0.24 V below its gate, near the tails' drains (0.5 to 0.8 V)
xrdiv vbn_div ndiv vss sky130_fd_pr__res_high_po w=1 l=2.5
xndiv ndiv vbn_div vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 1.8 pF beside the tails' 1.5 pF of gate, against their drains' kick at 4.78 GHz
xcdiv vbn_div vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdivoff vbn_div pd vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcm_lo, fm_bias's replica at twice its current, so the line has three times the drive
* header and resistors as in fm_bias, two in parallel, so the drop and the voltage match it
xcmhdr ncmtop pd vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrcma ncmtop ncm vss sky130_fd_pr__res_high_po w=0.35 l=21.1
xrcmb ncmtop ncm vss sky130_fd_pr__res_high_po w=0.35 l=21.1
* two of fm_bias's pair replicas, in their own n-well
xpcm vcm_lo vcm_lo ncm ncm sky130_fd_pr__pfet_01v8 l=0.15 w=12.8 nf=2 ad=1.856 as=3.712 pd=13.38 ps=26.76
xncm vcm_lo vbn_cm vss vss sky130_fd_pr__nfet_01v8 l=1 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xccm vcm_lo vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* held low in power-down like fm_bias's replica, with the header off
xcmoff vcm_lo pd vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vgn, the LO buffers' output nmos gate bias, one replica for both buffers
* vgn is a Vgs at about the current density of the buffers' output pair plus 0.3 V, so their tail
* drains stay at 0.23 V or more at every corner. An error in vgn moves only those drains, not the
* current, and it moves both buffers alike.
* half a finger of the vbn_div diode, 25 uA
xrefn pgn vbn_div vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one-to-one mirror, L 0.5 for power-down leakage
xrefp pgn pgn vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirp vgn pgn vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 12 kohm, 0.3 V at 25 uA
xrt vgn ngn vss sky130_fd_pr__res_high_po w=0.35 l=11.94
* W 1 at 25 uA, near the 34 uA/um of the pair
xrep ngn ngn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* against the LO that each buffer's gate resistors return to it
xcgn vgn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends fm_iqbias
