* fm_lodiv: CML divide-by-2 for the quadrature LO, two latches in a ring with one crossing
.subckt fm_lodiv ip in qp qn clkp clkn vcm_clk vbn_div pd vdd vss

* latch 1 (I), transparent while clkp is high
* header, L 0.5 because a 20/0.15 header leaks 0.5 uA at ff, 85 C, and 60 um drops 63 mV at 0.4 mA
xhdr1 top1 pd vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* 1.2 kohm keeps the hold pair's loop gain above one at res low and 85 C, so the ring still runs free
* 26 um2 each, because the 1.9% mismatch of a 5.6 um2 load added 0.18 degree of quadrature error
xrl1p ip top1 vss sky130_fd_pr__res_high_po w=2.85 l=9.27
xrl1n in top1 vss sky130_fd_pr__res_high_po w=2.85 l=9.27
* sense pair, 3 um2 is enough at 0.007 degree per mV of its offset
xsen1p in qn sen1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xsen1n ip qp sen1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* hold pair, W 8 sets the free-running frequency, as a wider pair runs slower and a narrower one stops
* running free at res low and 85 C
xhld1p in ip hld1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xhld1n ip in hld1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* clock pair, 18 um2 for about 1.3 mV one sigma, at about 0.13 degree per mV
* L 0.3, not 0.15, because the kit's pairs at L 0.15 read 3 mV at 6 um2, well above 4.75 mV um
xclk1s sen1 clkp tail1 vss sky130_fd_pr__nfet_01v8 l=0.3 w=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xclk1h hld1 clkn tail1 vss sky130_fd_pr__nfet_01v8 l=0.3 w=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
* eight fingers of the vbn_div diode, 0.4 mA
xtail1 tail1 vbn_div vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* latch 2 (Q), transparent while clkn is high
xhdr2 top2 pd vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xrl2p qp top2 vss sky130_fd_pr__res_high_po w=2.85 l=9.27
xrl2n qn top2 vss sky130_fd_pr__res_high_po w=2.85 l=9.27
xsen2p qn ip sen2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xsen2n qp in sen2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xhld2p qn qp hld2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xhld2n qp qn hld2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xclk2s sen2 clkn tail2 vss sky130_fd_pr__nfet_01v8 l=0.3 w=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xclk2h hld2 clkp tail2 vss sky130_fd_pr__nfet_01v8 l=0.3 w=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xtail2 tail2 vbn_div vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* start from power-down
* The clamp holds ip low until the tails carry current and the clock gates have come down from vdd,
* and then lets go on a sharp edge. Without it the ring would wake at its symmetric point.
* pd_dly is held at vdd in power-down and discharged by the tail line after pd falls, so the clamp
* lets go about 13 ns after vbn_div has risen at tt (11 to 16 ns over the corners), however slowly
* the line rises. An RC from pd would let go before a slow line had risen and lose the state.
* L 0.5 on the pfets for power-down leakage
xpdinvp pd_n pd vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdinvn pd_n pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlyp pd_dly pd_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half a finger of the vbn_div diode, about 20 uA into 0.2 pF
xdlyn pd_dly vbn_div vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcdly pd_dly vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* L 1 limits the current while pd_dly passes slowly through the threshold
xinv1p wake_n pd_dly vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv1n wake_n pd_dly vss vss sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2p wake wake_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2n wake wake_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 2 holds ip near 0.6 V against its load and the latch
xclamp ip wake vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the same drain on the other three outputs, so all four loads match
xdumin in vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdumqp qp vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdumqn qn vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The clock gates sit at vdd in power-down, where the ring does not regenerate, and would come down
* only through the coupling cell's 5 kohm and 3 pF (17 ns), so they are tied to vcm_clk until the
* clamp lets go.
* W 4 takes about 4% of the LO2 swing while on. Off in operation.
xwakep clkp wake_n vcm_clk vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwaken clkn wake_n vcm_clk vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vcm_clk
* vdd less 22 uA in 23 kohm, a fixed drop below vdd like the sense pair's source and made with the
* loads' resistor, 1.22 V at tt and 1.17 V at ss, where the tail keeps 0.35 V
* The pfet follower pulls vcm_clk down from vdd quickly on waking and draws nothing in power-down.
xrref vdd vcm_ref vss sky130_fd_pr__res_high_po w=0.35 l=22.6
xpref vcm_g vcm_g vcm_ref vcm_ref sky130_fd_pr__pfet_01v8 l=0.15 w=32 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
* half a finger of the vbn_div diode, about 22 uA
xnref vcm_g vbn_div vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrout vdd vcm_clk vss sky130_fd_pr__res_high_po w=0.35 l=22.6
* the replica's size, wide for a strong pull-down while the clock gates come down from vdd
xpout vcm_sink vcm_g vcm_clk vcm_clk sky130_fd_pr__pfet_01v8 l=0.15 w=32 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
* cuts the follower in power-down, where it would leak 0.9 uA at ff, 85 C, and is sized like a tail
* so that it does not limit the pull-down
xnout vcm_sink vbn_div vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xcvcm vcm_clk vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends fm_lodiv
