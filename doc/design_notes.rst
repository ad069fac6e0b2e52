Design notes
============

These are the failures met while building the first cut of the mixer, each with its cause and the fix
that went in. Figures come from schematic runs of the project's testbenches through ``signoff sim`` or
``signoff run signoff/fallow_mixer.toml``, with the bench and corner named. Where a note says that a
copy of a bench deck was run, ngspice ran the deck that signoff had written for that corner and
sample, with the analysis cut to a DC operating point or a DC sweep, outside signoff.

Narrow-width devices read weak
------------------------------

Two bias replicas missed their ratio. The transconductor's first replica, one 2.4 um finger of
nfet_01v8 at L 0.25 um, set the RF gates 14 to 29 % weak across corners, and the follower sinks
(a 1 um diode against sinks of four 9 um fingers) came out up to 40 % off their ratio. The kit's
width binning does not explain it, because ngspice picks the bin on the finger width (W/nf), so the
2.4 um replica and the 50-finger transconductor share a bin. The causes were measured in the op
bench at tt, ss and ff, in a copy of its deck that printed each device's current, threshold and
drain voltage and added copies of each device held by ideal sources at the other's gate and drain
voltages.

The transconductor's error is its drain voltage. At L 0.25 um the output conductance is high (gds
over Id is 0.35 /V at tt), and a diode-connected replica sits at Vds = Vgs, near 0.79 V, while cs
sits at 0.35 V. A transconductor finger at the one-finger diode's gate voltage carries 10.5 % less
than the diode at tt, 5.5 % less at ss and 16 % less at ff. At equal gate and drain voltages one,
four and fifty fingers carry the same current per finger at tt (19.41 uA). At ss and ff a smaller
term shows, because the kit scales its corner threshold shift with the instance's total W and L
(the delvto expression of its device subcircuit), so a lone 2.4 um finger reads 5 % weaker at ss
and 4 % stronger at ff than a finger of the 120 um device. The replica of that time, four fingers
with its drain 0.5 V below its gate (0.27 V against cs at 0.35 V), left the transconductor 3.2 %
above the replica's current per finger at tt, 5.3 % at ss and 1.3 % below at ff. The replica now has
eight fingers with a quad device above them, so its drain follows cs (see "Bias replicas ran out of
range as iref rose").

The sinks' error is the finger width. At equal bias a 9 um finger carries 27 % more current per um
than the 1 um diode at tt (45 % at ss, 15 % at ff), and its threshold is 14 mV lower. The current
per um rises smoothly with the finger width (11.6, 12.5, 12.9, 14.0 and 14.7 uA/um at 1, 2, 3, 5
and 9 um at tt), across four of the kit's bins, so this is the kit's narrow-width effect on each
finger rather than a bin edge. At ss the corner shift scaled by total W adds about 6 mV on the
diode. The diode's drain at 0.85 V against the sinks' 0.55 V takes back 4 %. With W 36 um the
sinks carry 0.51 mA at tt, and their ratio to the diode is 44 at tt, 49 at ss and 41 at ff.

LO common-mode replica off by DIBL
----------------------------------

The first vcm_lo replica was a pfet with a drain resistor that mimicked the pair's source-drain
voltage. It left the tail source-drain voltage 0.1 V low, and the resistor gave the line a 50 kohm
source impedance, so the wake bench showed the LO gates settling last, beyond 2 us. The replica is now
a plain diode-connected pfet with its body on its source, fed through a 45 kohm drop from a pd-switched
header, and the line is pulled to vss in power-down. wake_us at tt was then 1.53 us with the LO
gates still the slowest trace.

Cascode gate replica put vbl high at ss
---------------------------------------

The vbp_casc replica first placed vbl 0.1 V above its window at ss, which left cs at 0.51 V and ate
the tail's headroom. The replica's lvt cascode got a 30 kohm drain resistor so it runs at the real
device's source-drain voltage, and the offset resistor under the quad replica went from 0.1 V to
0.05 V. vbl now sits at 0.81 V at tt and 0.91 V at ss with the LO at rest (op bench).

Trim sink in triode
-------------------

The common-mode loop's trim sink first had 40 kohm of source degeneration. At ff the drop put the sink
into triode, so the loop lost its gain and the bleed trim stopped at one end. The degeneration went
to 10 kohm (12.7 kohm since the bleed split below).

Five-transistor OTA railed the loop
-----------------------------------

The first OTA in fm_cmfb was a five-transistor stage. Its output could not go below about 0.78 V at
ff, so the loop railed, and ngspice found a second DC solution from its homotopy steps. A symmetrical
OTA with mirrored outputs replaced it, which swings to within a saturation voltage of either rail.

Power-down leakage through the OTA and the vcm_lo clamp
-------------------------------------------------------

The pd bench first read 72 uA and then 23 uA at 85 C. The OTA input pair was fed by the clamped
control line and conducted in power-down, and the vcm_lo clamp pulled current through the replica
resistor. Both now sit behind pd-switched headers. ipd_ua is 0.20 uA at ff and 85 C.

LO-stage gain too low
---------------------

With the LO pair at W 40 um the stage gain was 1.1, below the 1.5 that the gain budget needs. The pair
is now W 80 um (L 0.15 um), and the conv bench then read 318 mV at the quad gates at tt from 283 mV of EMF.

RF coupling capacitor too small
-------------------------------

A 1 pF input coupling capacitor against the transconductor's gate capacitance lost 22 % of the RF
signal. It is now 3 pF.

IF drop too large at ss
-----------------------

R_IF of 2.0 kohm gave 0.55 V of IF drop at ss with res high, against the 0.5 V budget, so the IF
outputs fell towards the follower sinks' edge. R_IF is now 1.8 kohm. The op bench reads 0.497 V of drop
at ss with the LO at rest, just inside the budget.

Bleed trim range at ff
----------------------

With the whole bleed (0.6 mA) in the fixed tail, the loop's trim current went to nearly zero at ff
and could not move further. The fixed tail went to 0.52 mA and the trim tail to 0.22 mA nominal, with a
range from 0 to 0.44 mA. That range proved too small in mismatch (see below).

Slow common-mode loop
---------------------

A 1.5 pF compensation capacitor gave a unity-gain frequency of 0.53 MHz at ss_hot, which made the
loop too slow for the wake-up budget. At 0.5 pF the stab bench read 1.5 to 4 MHz with 72 to 85
degrees of phase margin across the four corners.

Windows before the loop settled
-------------------------------

Applying the LO raises cs by about 0.1 V and so the quad current, which the common-mode loop then
trims back with a time constant near 110 ns. Windows that open 30 to 50 ns after the LO starts
measure an unsettled loop that flatters both gain and headroom. Both conv and lo_only now run the LO
for at least 0.6 us before their windows, and each prints the IF common-mode change over the 100 ns
before the window closes, held to 1 mV by the project's rows loop_settled_conv and
loop_settled_lo_only.

Common-mode loop out of range in mismatch
-----------------------------------------

The first ``signoff run signoff/fallow_mixer.toml`` with 30 mismatch samples at every corner missed
quad_current at three points
(0.170 mA at ss, sample 10) and loop_settled_lo_only at ss (1.13 mV). Two causes showed in the op
points of those samples, from copies of their lo_only decks. The OTA's standard pfet diode loads took 1.15 V at tt and 1.28 V at ss and
-40 C, so the input pair ran with 20 to 30 mV across it, in triode, and the loop's DC gain was low.
At ss, sample 10 sat 0.14 V off its reference. The other cause was the transconductor's one-finger
replica, whose mismatch moved the transconductor current by 0.09 mA (1 sigma) on both sides at once.
The loop had to trim that out of a 0.25 mA quad current, and at sample 17 the trim reached zero at
every corner. The OTA loads are now pfet_01v8_lvt at W 4 um, the replica has four fingers, and the
bleed is split 0.44 mA fixed and 0.28 mA trimmed. DC operating points of copies of the lo_only decks,
with the same 30 seeds and the new cells, then held the quad current within 0.238 and 0.275 mA at tt, ss, ff and ss_hot, with at
least 0.16 mA of trim left.
The OTA's higher gain raised the loop's crossover to 17 MHz and cut the phase margin to 37 degrees
at tt (stab through signoff sim), so the compensation capacitor went from 0.5 pF to 2.6 pF, and the
next signoff run read 72 to 78 degrees.

Operating point at ff needs ngspice's transient op
--------------------------------------------------

After the bleed split above, 8 of the 30 lo_only samples at ff found their DC operating point only
through ngspice's transient op, after gmin and source stepping failed, and signoff notes this. No
node floats in those decks. A DC sweep of vdd on a copy of the ff, sample 14 deck, from 1.9 V down to 0.9 V and back up
gives the same control voltage at every step, with no hysteresis, and the loop falls out below 1.55 V,
where the control voltage drops from 0.78 V to 0.36 V within 10 mV of supply. Source stepping fails
on that steep stretch. The transient op lands on the same point as the sweep (0.8624 V on the
control line), and the samples' IF common mode moves by less than 1 uV over the 100 ns before the
window closes. We kept the split, because the older one left the trim too little room, and the note
stays in the run.

Bias replicas ran out of range as iref rose
-------------------------------------------

Waking at tt with iref at 26 uA, the IF nodes settled at 0.19 V with cs at 0.13 V and the loop's
control line railed at 1.77 V, and at 24 uA the control line already sat at 1.60 to 1.79 V at tt, ss
and ff. Every current scales with iref, so the loop should not have needed more range. The op bench,
run on the schematic in copies of its deck with iref at 16, 20 and 24 uA, showed the cause in two replicas that set their drain voltages with a
resistor drop. The vbp_tail0 replica took 43 kohm and the vbn_gm replica 7 kohm, so their drains
moved by I R as iref (or the resistor corner) moved, while the real tail's Vsd and cs stayed put. At
24 uA the transconductor then carried 54 % more than at 20 uA, the quad current followed, and the
trim ran out. The ff_hot_reshigh crossing failed the same way.

Both drops are now replaced by copies of the device that sits there in the core. The tail replica
has a pair transistor (L 0.15 um, gate on vcm_lo, in its own n-well) under it, so its Vsd is the
tail's at any iref. The transconductor replica has a quad device (nfet_01v8_lvt, L 0.42 um, at the
quad's current density) above it, with its gate on a quad-gate replica, so its drain follows cs. With
these the same op runs read 0.79, 0.96 and 1.13 mA in the transconductor at 16, 20 and 24 uA (tt,
schematic), in step with iref, and the control line stayed between 0.90 and 0.96 V. The crossings
at 16 and 24 uA at tt, ss, ff and ss_hot (``make crossings``, extracted core, doc/crossings.rst)
meet every row.

Where the gain goes at ss_hot
-----------------------------

The first cut gave 15.22 dB at tt and 10.59 dB at ss_hot (conv, schematic). An AC run at the rest
operating point, in a copy of the op deck on the schematic, split the 4.63 dB between the terms of the gain
equation. From tt to ss_hot the transconductor fell from 13.0 to 11.0 mS (10.6 to 8.5 mS of
effective gm at 2.4 GHz, 1.9 dB), R_IF from 1.80 to 1.57 kohm (res low, 1.2 dB), the LO stage's gain
at 2.39 GHz from 1.36 to 1.14 (331 to 289 mV at the quad gates, which costs about 0.9 dB of
switching), the share of RF current at cs that reaches the quad from 0.847 to 0.824 (0.2 dB), and
the follower from 0.860 to 0.852. The LO stage itself gives 1.70 at low frequency with its output
pole at 4.2 GHz (tt), and the LO input network passes 0.93 of the EMF.

Three changes raised every corner. The cascode went from W 200 to 120 um, which takes drain area off
cs and raises the share. The quad current went from 0.25 to 0.2 mA with R_IF from 1.8 to 2.2 kohm,
so the same drop gives more gain. The bleed's fixed tail went from 22 to 24 fingers (0.48 mA) to
carry the extra bleed, and RL from 600 to 570 ohm to keep the output pole up. At ss_hot the
transconductor now gives 11.85 mS, R_IF 1.90 kohm and the LO stage 1.21. The schematic conv run
then read 16.95, 19.01, 13.83 and 13.27 dB at tt, ss, ff and ss_hot, with every other row met.
After the later changes for the offset and the loop's range, the extracted core gives 15.96, 18.10,
12.86 and 12.47 dB (CI's ``signoff run signoff/fallow_mixer.toml``), at least 4.47 dB over the
limit.

LO swing lost to the wiring at the quad gates
---------------------------------------------

The first drawing of the core lost 0.97 dB of conversion gain at tt to extraction (conv, 17.30 dB on
the schematic and 16.33 dB extracted), at the edge of the 1 dB budget. The lo_ac bench showed why.
The LO stage's output pole fell from 4.9 to 3.3 GHz, and the quad gates saw 309 mV against 343 mV.
Magic put 28 to 29 fF on each of qap, qan, qbp and qbn, against about 45 fF of quad gate. More than
half of it was the LO pair's drain straps in metal 1 running beside the tail's, about 16 fF to the
tail net. The drains are now strapped in li alone, with their contacts stopped 0.4 um short of the
gate ends, the pair's tracks run outn, tail, outp so that the outputs do not face each other, and
the load resistors sit right under the pair. Each q net now carries 15.7 to 16.8 fF, the pole is
3.85 GHz, and extraction costs 0.76 dB at tt and 0.65 dB at ss. About 8 fF of what is left is the
li over the fully contacted drain strips, coupled sideways to the tail diffusion. Contacting less
of each strip would save about 5 fF but would put p+ diffusion resistance in the LO path, so we
left it. The LO pair later grew to 120 um (see "Extraction redrew the IF offset"), which brought
each q net to 20.2 to 21.2 fF and the pole to 3.4 GHz, with the same 0.76 dB lost at tt.

Extracted netlist too slow for CI
---------------------------------

Magic writes one device for each gate finger, so the core grows from 20 instances to 292. With only
the two LO stages drawn and extracted, one lo_only run at tt took 84 s against 23 s on the schematic
(3.6 times), and a conv run on a copy of the core split into single fingers took 5.0 times as long.
At that rate the 120 lo_only runs alone would pass the CI budget. tools/fold.py folds the fingers
that share model, length, finger width, gate, body and diffusion nets back into one device with nf
fingers, sums their junction areas and perimeters on each net, and keeps every capacitor. It also
writes Magic's inner net names (xloa_tail) back in the schematic's form (xloa.tail), so a testbench
probes the same names on either netlist. signoff checks that the folded netlist matches the
schematic. The 292 fingers fold into 21 devices, and lo_only at tt takes about 40 s.

IF offset by contributor
------------------------

The first cut's IF offset was 9.1 mV one sigma over the 90 mismatch runs of CI, against the plan's
7 mV. ``make offset`` breaks it down on the schematic. offset_sens gives the IF offset for a known
error in one device of each matched pair (5 mV of threshold, or 1 % of resistance through the
resistor's body), and offset_draws prints each pair's drawn mismatch and the whole mixer's IF offset
for 30 samples at tt. The product of the two is each pair's share. With RL and R_IF at 11 and 9 um2,
the loads gave about 5.7 mV and R_IF 3.8 mV, the largest terms after the LO pairs and the quads, and
the terms added to 7.7 mV. Both resistors went to about 50 um2 (RL w 5.7 l 8.73 um, R_IF w 2.85 l
17.86 um), with the reference string in fm_cmfb on R_IF's geometry. After the core was drawn, the
LO pair went from 80 to 120 um and the quad current from 0.2 to 0.16 mA (see "Extraction redrew the
IF offset"). The table is the final circuit at tt (``make offset JOBS=2``, schematic).

.. list-table::
   :header-rows: 1

   * - contributor
     - IF offset per unit
     - mismatch, one sigma
     - IF offset, one sigma
     - plan's budget
   * - LO-stage pairs, A and B
     - 1.30 mV/mV
     - 2.10 and 1.94 mV
     - 3.71 mV
     - 4 mV for the LO stages
   * - LO-stage loads RL, A and B
     - 2.83 mV/%
     - 0.56 and 0.60 %
     - 2.32 mV
     - (with the pairs)
   * - quad pairs, A and B
     - 1.18 mV/mV
     - 2.57 and 2.54 mV
     - 4.27 mV
     - 3 mV
   * - R_IF
     - 2.79 mV/%
     - 0.44 %
     - 1.21 mV
     - 2 mV
   * - followers and their sinks
     - 0.87 and 0.77 mV/mV
     - 1.65 and 1.16 mV
     - 1.69 mV
     - 3 mV
   * - the rest (LO self-mixing, other devices)
     -
     -
     - 0.24 mV
     - 3 mV

The terms add (root sum of squares) to 6.47 mV. The whole mixer's offset over the same 30 samples
is 5.43 mV one sigma, lower because 30 samples draw the pairs with some chance correlation, so the
6.5 mV is the better estimate. The pairs explain the measured offset sample by sample (correlation
0.9992). The quads stay over their budget. A larger quad would load the LO stage, whose output pole
already sits below the plan's 4.5 GHz once drawn, so we left it, and the LO stages (4.38 mV with
their loads) take the rest of the margin.

The LO stage's own input offset (lo_amp_offset in the same make run, 30 samples at tt, ss and ff)
is 1.84, 1.89 and 1.77 mV one sigma over both stages, inside the plan's 2 mV. A fit over both
stages puts 1.86 mV of it on the pair and 0.52 mV on the loads at tt.

On the extracted core (CI's ``signoff run signoff/fallow_mixer.toml``, the same 30 seeds) the IF
offset is 7.41, 7.95 and 6.72 mV one sigma at tt, ss and ff, with -25.2 mV the worst of the 90. The
folded netlist names its devices differently, so each seed draws the mismatch afresh, and the LO
swing at the quad gates is 5 % lower than on the schematic.

Extraction redrew the IF offset
-------------------------------

The first ``signoff run signoff/fallow_mixer.toml`` on the extracted core, with the LO pair at 80 um
and 0.2 mA of quad current, read an IF offset of 8.5, 9.1 and 7.6 mV one sigma at tt, ss and ff,
and ss sample 22 reached -31.4 mV against the 30 mV limit. The folded netlist names its devices differently, so each seed draws the mismatch afresh, and
the LO swing at the quad gates is 5 % lower than on the schematic, which raises every term of the
offset that goes through the quads' switching. The 7.7 mV that the contributors predicted on the
schematic showed up in full. Two changes cut the terms that were over budget. The LO pair went from
W 80 to 120 um, which lowers its threshold mismatch and raises the stage's gain at low frequency
from 1.71 to 1.90, and the quad current went from 0.2 to 0.16 mA a side (four units of R_IF in the
loop's reference string, not five), because the quads' and the LO stages' terms scale with the quad
current. The gain cost 0.2 to 0.4 dB on the schematic.

Trim out of range at ss
-----------------------

In the same run, ss sample 27 drew 3.62 mA, its control line sat at 1.57 V with the supply at 1.7
V, the loop's error reached -15.7 mV, and the IF common mode still moved 1.004 mV over the last
100 ns, just over the project's 1 mV. After the quad current went to 0.16 mA, the next run put that
sample's control line at 1.63 V and its loop error at -53 mV, and sample 28 drifted 1.2 mV. The
supply current in sample 27 was 0.37 mA above nominal, and the loop had to trim away the extra
transconductor current. We did not split that sample's error by device; the likeliest source is the
four-finger transconductor replica, whose mismatch moves both sides at once. With the quad current
lowered, the trim carried 0.39 mA nominal, 14 uA in each 2.13 um finger, and at ss and -40 C that
density needs so much Vsg that vbp_tail fell to 0.33 V and left the trim sink with about 0.13 V
across it, in triode. The loop's gain collapsed there. The transconductor's replica now has eight
fingers, and vbp_tail0's replica carries 24.6 uA, so the fixed tails carry 0.59 mA and the trim is
back at its nominal 0.28 mA (10 uA a finger). The replica lines fed from vbp_tail0 were scaled down
to keep their currents. lo_only at ss and tt on the extracted core with 30 samples each then gave
a control line of 0.86 to 1.10 V at rest and at most 0.035 mV of drift.

Loop error held by the OTA's offset
-----------------------------------

The row loop_error replaced the quad current per side (a device probe) with a node-voltage figure,
the OTA's input difference. Its first limit, 15 mV, was set before any mismatch run, and the loop's
error spans about -16 to 10 mV over the 120 samples, from the OTA's own offset and the about 3 mV
that its finite gain leaves. Four times the input pair's area (8 um2 a device) did not narrow it,
so the output mirrors set most of it. 15 mV moves the quad current by 4 %, while the row it replaced allowed 24 %. The limit is
now 30 mV (9 % of the quad current).

Reference mirror off its ratio
------------------------------

When the reference string went from 20 units of R_IF at 10 uA to five larger units at 40 uA, its
mirror went from one 2 um finger to one 8 um finger, and the op bench (tt, schematic) read 0.479 V of
IF drop against 0.441 V, a quad current 9 % high. The wider finger carries more current per um (see
"Narrow-width devices read weak"). The mirror is now four 2 um fingers, and the drop is back at
0.441 V.

LO bias slow to wake at ff, hot, res high
-----------------------------------------

``make crossings`` on the extracted core read wake_up 2.13 us at ff, 1.9 V, 85 C with res and cap
high, against the 2 us limit. The slowest trace was the LO gate bias. vcm_lo charges both LO
coupling capacitors (about 7 pF with its own decoupling, by their sizes) from its replica's 10 uA through 44 kohm,
and high resistors make that slower. The replica now runs at 20 uA through 21 kohm, with its mirror
as two 2 um fingers so that its current stays in ratio, and vcm_lo moves by under 20 mV at any
corner (op, schematic). That crossing is now a corner of the sign-off, where it reads 1.09 us (CI's
``signoff run signoff/fallow_mixer.toml``, extracted core).

Model
-----

The model (``model/fallow_mixer.va``) is fitted at each corner by the model bench
(``tools/model_bench.py``). This section first described the fit on the release with only the core
drawn; with the whole macro drawn the bench runs the extracted macro where the text below says
fm_top, and the core's own folded extraction (build/pex/fm_core.spice) where it runs the core
alone. One run of fm_top with the LO on and no
RF gives the operating point, the LO amplitudes at the stage input and at the quad gates, and, from
an AC run at rest, the RF coupling. Then the extracted core runs alone with its ports held at that
operating point, so that the IF ports' sources read the quad's current. A DC sweep of one gate with
the quad steered gives the transconductor's gm, g2 and g3 and the quad pair's current against its
source. Small-signal runs at 2.4 GHz at 32 gate steps give the share of RF current that reaches the
quad against the quad current, and at 41 static LO steps over the LO's swing give the share that
the commutation sees over an LO cycle. A DC sweep of the LO steering gives the LO stage's limiter
and the quad's switching voltage. The IF load, its pole and the follower come from a test current
into the macro's inner IF nodes with the quad held steered (see "IF load read with the LO at
rest"), R_IF at its operating point from the core with its current sources off, and the loop's
crossover from the stability bench. At tt the fit reads gm 12.1 mS, a share of 0.553 over the LO cycle at 0.163 mA of quad
current, 158 fF at the drain node, and a 4.84 MHz loop (model bench in ``signoff run --release
signoff/fallow_mixer.toml``, extracted core).

The model has no LO self-mixing. With the quad steered its current is 0.197 mA, and with the LO
balanced 0.156 mA (the core run of the model bench at tt), so over an LO cycle the quad carries
more current at the LO peaks, where the commutation weighs the RF most. The share measured over
the LO cycle (0.553) is therefore above the share that the steered runs give at the mean quad
current (about 0.50). The bench fits the drain node's conductance and capacitance to the steered
runs (194 fF at tt) and then sets the capacitance that gives the LO cycle's share at the mean
current (158 fF). The gain agrees because of this, but the capacitance stands for the LO's effect
on the quad current as well as for the node, so it should not be read as the drawn node's
capacitance.

The first model carried the share as a constant and the quad current as a softplus floor on the
RF current. At tt it agreed with the transistors on gain within 0.2 dB, but a model two-tone run
with that model's fit (the model bench through ``signoff sim``, tt) gave an IIP3 of +2.6 dBm, where
a transistor two-tone run (``make records``, extracted core, tt) reads -12.6 dBm. The share is not
a constant. Small-signal runs of the extracted core (a copy of the model bench's core deck at tt,
with a small-signal run at each gate step) read 0.13 at 23 uA of quad current, 0.53 at 191 uA and
0.78 at 746 uA, because the quad's admittance competes with about 0.19 pF and 0.4 mS at
the transconductor drain, and the drain node's voltage swing then bends the quad's current. The
model now carries that node on each side (the quad pair's current against its source, with the
output conductance and capacitance there), so the share and the floor follow from it. That model
read -9.2 dBm (``signoff sim signoff/fallow_mixer.toml model --corner tt``), and it compressed by
only 0.7 dB up to -10 dBm of RF (the records bench at tt through ``signoff sim``), against 1.6 dB
at -20 dBm and 5.8 dB at -14 dBm in transistor runs of the records' conv_point deck at tt on the
extracted core. The missing part was the common-mode loop. Even-order terms
raise both sides' mean quad current with the RF, and the loop pulls it back. With two tones 1 MHz
apart the loop follows their beat, which modulates the gain and makes third-order products. With
the loop in the model as an integrator at the stab bench's crossover, the model reads -13.5 dBm
at tt and the gain at -20 dBm is 13.9 dB against the transistors' 14.4 dB (``make records``, model
fitted to the extracted core, transistor points on the extracted core).

The release's notes went on to say that the loop sets the intercept. The runs in "The intercept
and the common-mode loop" below show that it lowers it by about 2 dB, and that the intercept
without it is about -11 dBm.

Planted fault that stopped the model bench
------------------------------------------

The first candidate for the circuit fault that the model bench must see drew fm_bias's
transconductor replica with sixteen fingers instead of eight. The transconductor fell to about
0.58 mA a side, under the fixed bleed, and conv read -70.5 dB at tt, but the model bench stopped
with "quad: 5 points above the floor" and printed no figure (both through ``signoff sim`` on a
patched copy at tt, extracted core). A fault must move a figure, so the planted fault is now the
coupling capacitors of fm_acin drawn 3.86 um square instead of 38.6 um. conv reads -18.08 dB at
tt, and the model bench still fits and reads k_rf 0.089 and lo_quad_mv 42.6 against 0.903 and
327.3 (the same runs). With every leaf drawn the patch changes fm_acin's schematic and layout
script together; on the patched macro conv reads -17.73 dB at tt and the model bench k_rf 0.091
and lo_quad_mv 43.2 against 0.906 and 325.7 (``signoff sim signoff/fallow_mixer.toml conv model
--corner tt`` on a patched copy, extracted macro).

Supply strap shorted the LO outputs
-----------------------------------

The first macro tied its metal 4 vss strap to the core through via stacks on all four vertical
sides of the LO stages' substrate rings where the strap crosses them. LVS of the macro failed with
qap, qan, qbp and qbn on vss and one load resistor of each stage off vbl (``signoff run`` of a
scratch configuration listing fm_top, drc and lvs only). The two inner sides of those rings are
crossed at that height by the LO stages' output tracks on metal 2 on their way to the quad, and the
stacks' metal 2 pads landed on them. The stacks now sit on the two outer sides only, which nothing
crosses, and LVS matches. The core's vss is joined inside the core, so two ties are enough.

Resistor heads without contacts passed DRC and LVS
--------------------------------------------------

``res_high_po()`` in ``layout/devices.py`` fitted its contact slots with a formula that leaves no
slot in a strip of 0.69 um or less. fm_acin's 0.69 um bias resistors and the 0.35 um resistors of
fm_bias and fm_cmfb were all drawn first with bare heads, and the first cut of fm_bias passed both
of signoff's DRC decks and its LVS that way: Magic's extraction joined each head's poly to the li
pad above it (``signoff extract`` on fm_bias gives the same resistor lines with and without the
licon). A head without a contact is an open circuit on silicon. ``res_high_po()`` now draws the
kit's single centred slot in a narrow strip and keeps the marker 1.27 um wide (rpm.1a), and
``tests/test_layout.py`` checks every resistor head of the drawn macro for its licon; it finds the
eight bare heads of that first cut. The case stays in signoff/pending as a tool row.

Probe names on the extracted macro
----------------------------------

The fold script gave the core's inner nets their dots back (xloa_vbl became xloa.vbl), so that a
deck probes v(xdut.xcore.xloa.vbl) on either netlist while fm_top stayed a schematic. Once fm_top
itself is the extracted cell, signoff rewrites a deck's probes into Magic's spelling
(v(xdut.xcore_qap)) before the run, and conv failed at tt with "no such vector xdut.xcore_qap"
(``signoff sim signoff/fallow_mixer.toml conv --corner tt``). The macro's folded netlist now keeps
Magic's names; the core's keeps the dots, because signoff/fm_core.toml reaches the core through the
schematic fm_top. The waveform reader takes a vector in either spelling, and the model bench gives
its own decks Magic's spelling when the netlist holds the extracted macro.

IF load read with the LO at rest
--------------------------------

With the leaves drawn, the model bench takes the IF load and its pole from the extracted macro, by
a differential test current into ifp_i and ifn_i. With the LO at rest the load read 1945 ohm and
the model fell to 0.69 dB under the transistors at tt (``signoff sim signoff/fallow_mixer.toml model
--corner tt``), against 2067 ohm and -0.18 dB from the schematic leaves at the release. At rest both
devices of each quad pair conduct, and a differential drain voltage moves their currents in
opposite directions without moving cs, so their output conductance loads the IF nodes undegenerated.
Over most of an LO cycle one device of each pair conducts, degenerated by its cs node. The fit now
holds the quad gates where the LO's peak puts them (the mean quad-gate voltage from the LO-on run,
less and plus half the measured LO amplitude), so each IF node sees one conducting device. The load
reads 2040 ohm and the model 0.29 dB under the transistors at tt (the same command).

Coupling routes broke with a smaller plate
------------------------------------------

Once every leaf is drawn, the planted circuit fault in fm_acin must change the schematic and the
layout together, so its patch draws the coupling plates 3.86 um square in both. On the first try
LVS of the patched macro failed with gp, gn, lgp and lgn split (``make pex`` on a patched copy),
because the output strip and the bias resistor's metal 4 reached the plate at fixed places that a
smaller plate no longer covers. Both routes now end on the plate's own top edge. With the full
plate the drawn metal is the same as before (an XOR of the two fm_acin GDS files is empty).

The intercept and the common-mode loop
--------------------------------------

Transistor two-tone runs of the extracted macro at tt, the tones at -40 dBm each (``make records``),
read these intercepts and third-order products:

=============== ================= ===================== =====================
spacing (MHz)   IIP3 (dBm)        lower product (dBc)   upper product (dBc)
=============== ================= ===================== =====================
1               -12.63            -55.91                -54.74
3               -12.91            -57.58                -54.18
6               -12.71            -60.32                -54.58
1, loop held    -10.96            -58.27                -58.09
6, loop held    -10.97            -58.33                -58.06
=============== ================= ===================== =====================

The last two rows hold the loop still with 1 uF from vbp_tail to vdd (a copy of the records'
two-tone deck at tt with that capacitor added and only the -40 dBm runs at 1 and 6 MHz, run with
ngspice on the macro's folded netlist). With the loop held the products are equal and do not move
with the spacing, so the static intercept is -11.0 dBm. With the loop running, the upper product
rises by about 3.5 dB at every spacing while the lower one falls from -55.9 to -60.3 dBc. A loop
term in quadrature with the static third-order term, with a first-order response at the loop's
4.6 MHz crossover, behaves like this, and it keeps the intercept, which the larger product sets,
within 0.3 dB from 1 to 6 MHz. The loop therefore takes part at every spacing and lowers the
intercept by about 2 dB, but it does not set it: without it the stretch row's -10 dBm is still
missed by 1 dB.

The model reads -13.52, -13.13 and -12.19 dBm at 1, 3 and 6 MHz, within 1 dB of the transistors
at each spacing (-0.89, -0.22 and +0.52 dB, ``make records``), and -9.27 dBm with its loop held
(loop_bw 1 kHz, the records' tt card run through the model bench's two-tone deck). Its static part
is 1.7 dB too high and its loop term larger than the transistors', so its intercept moves by
1.3 dB over the spacings where the transistors' moves by 0.3 dB. Three fits of the static
nonlinearity were tried on the same card, each a model run at 1 and 6 MHz and held:

=========================================== =========== =========== =========== =================
change                                      1 MHz (dBm) 6 MHz (dBm) held (dBm)  gain at -40 dBm
=========================================== =========== =========== =========== =================
as fitted                                   -13.52      -12.19      -9.27       15.68 dB
transconductor g3 doubled                   -13.98      -12.78      -10.39      15.68 dB
drain node at the steered fit (194 fF)      -12.84      -11.46      -7.55       14.65 dB
quad floor sharper (quad_vk 25 mV)          -13.26      -12.02      -9.64       16.20 dB
=========================================== =========== =========== =========== =================

A stronger static term brings the held intercept toward the transistors' but moves the 1 MHz
figure further away, because the loop term stays too large, and the other two changes move the
gain by 0.5 to 1 dB. The loop term scales with the even-order current that the transconductor
sends into both sides and with the gain's sensitivity to the quad current, which the model takes
from the DC fits as they are. The model is kept as fitted, since it reads within 1 dB at every
spacing; a model whose loop term matched would need those two terms fitted from RF runs.


The quadrature pair
-------------------

These notes come from building fm_iq. Its two cores are the drawn core's folded extraction and every
other block is a schematic with estimated wire loads. Where a note names a copy of a deck, ngspice
ran the project's deck with the corner's model files in front of it outside signoff (the same files
that signoff includes), on the same netlists.

Divider clamp released before the tail line rose
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first clamp of fm_lodiv let go through an RC from pd, about 15 ns after pd fell. fm_iqbias
brings vbn_div to 90 % only 21 to 23 ns after pd falls, and the clock gates were still near vdd, so
the ring lost the clamped state and started from rounding at 43 ns (an early divider-alone deck at
tt, since replaced by lodiv). The release is now timed by the tail line itself: a half finger of the vbn_div diode
discharges a 0.2 pF node that was held at vdd in power-down, and two inverters turn that into a
sharp release 11 to 16 ns after the line has risen, however slowly it rises. The clock gates are
tied to vcm_clk until then, so the ring regenerates from the first cycle.

Clock pair mismatch at L 0.15 um
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan sized the clock pair from a pair mismatch of 4.75 mV um, which gives 1.9 mV one sigma at
6 um2. Mismatch runs of a W 40, L 0.15 um pair in the kit read 3.0 mV. At L 0.3 um the kit is
nearer the rule, and the clock pair is now W 60, L 0.3 um (18 um2), 1.3 mV one sigma. A copy of the
lodiv deck at ss with 1 mV in series with one clock gate moves the Q phase by 0.19 degree, so the
clock pairs remain the largest part of the divider's quadrature error.

Leakage of the divider's header and common-mode follower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A W 20, L 0.15 um pfet header over each latch's loads leaked 0.54 uA at ff, 85 C with pd high, and
the vcm_clk follower leaked 0.9 uA through its pfet. The headers are now L 0.5 um (W 60 um, 63 mV
of drop at 0.4 mA), and the follower's sink is an nfet on vbn_div, which is off in power-down.
iq_pd reads 0.42 to 0.68 uA for the whole pair at 85 C.

LO2 ramp left an offset on the clock coupling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first lodiv deck read 0.66 degree of quadrature error at tt with no mismatch. LO2 was ramped
over 2 ns, 9.56 of its periods, and a ramp that ends part way through a period has a mean. Through
fm_acin's 5 kohm and 3.3 pF it leaves about 3.5 mV of differential offset on the clock gates, which
decays in 17 ns and shifts one latch's switching point against the other's. Every LO2 and RF ramp
of the pair's decks now spans a whole number of periods. The set start state also leaves an offset
there: a copy of the lodiv deck run to 200 ns at tt read 0.43, -0.04, -0.15, 0.01 and 0.00 degree
with the window opening at 10, 20, 40, 80 and 120 ns, and under 0.03 degree from 60 ns, so the
window opens at 60 ns.

One-stage LO buffer too weak for the real divider
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first fm_lobuf was one CML pair (W 20 um, 1.5 mA, 0.67 kohm loads). Driven by a stand-in latch
with 0.4 V of single-ended swing into the single mixer's LO input it gave 0.36 to 0.40 V at the stage
gates (a first buffer deck, not kept), but inside fm_iq the real divider swings only about 0.31 V single-ended at 4.78 GHz, did not
switch the pair, and the lodiv deck read 270 mV at tt. The W 20 pair also slowed the divider's
free-running frequency to 2.24 GHz at tt. A resistor-loaded two-stage buffer (0.3 mA pre-driver and
1.7 mA output pair) reached 364 mV at tt and 313 mV at ss_hot. The buffer now has a W 10 um
pre-driver (0.4 mA, 2.5 kohm) and a push-pull output: an nmos pair on a 1.1 mA tail, and a pmos on
each output whose gate is AC-coupled from the pre-driver and biased through 20 kohm at the mean of
its output, so each pmos pushes into the output whose nmos is off. With 0.4 mA in the pre-driver
and 1.1 mA in the output tail it gave 0.39 V or more at the stage gates at every corner (lodiv
through signoff), but ``make crossings`` then read 345, 320, 298 and 271 mV at tt, ss, ff and
ss_hot with iref at 16 uA, against the plan's 0.35 V. The pre-driver is slowed by the output gates,
so its swing at 2.39 GHz follows its current: in copies of the lodiv deck at ss_hot and 16 uA, 26 and
30 output fingers with the pre-driver as it was gave 294 and 312 mV, and 12 pre-driver fingers with
26 output fingers 354 mV. The buffer now runs 0.6 mA in the pre-driver and 1.3 mA in the output
tail, 1.85 mA at tt in all, and the stage gates get 475 to 569 mV over the corners at 20 uA
(``signoff run signoff/fm_iq.toml``). The divider runs free at 2.51 GHz at tt with it.

Buffer bias replicas set the quadrature at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``signoff run signoff/fm_iq.toml`` with the push-pull buffer missed lo_quadrature at ss:
0.95 degree one sigma, worst -2.04 degree (ss sample 17), two of the 90 runs outside 2 degrees,
against 0.40 and 0.37 degree one sigma at tt and ff. Copies of the lodiv deck at ss with mismatch
left on in one block at a time (16 seeds) put 0.78 degree on the buffers and 0.50 degree on the
divider. Single changes to one buffer in a copy at ss moved the Q phase by 0.06 degree per percent
of the current in its output nmos gate replica (25 uA in half a tail finger, a W 4, L 0.5 um pfet
mirror and 12 kohm, each buffer with its own), 0.14 degree per percent of its output tail and
0.08 degree per percent of one pre-driver load, and the replica's small devices mismatch by several
percent. There is now one replica in fm_iqbias for both buffers, so its error moves I and Q alike,
and the pre-driver loads are twice the area. The buffers' share fell to 0.15 degree one sigma and
the whole to 0.48 degree at ss (16 seeds each). A first edit of that move named the replica's node
like the vbn_div mirror's gate in fm_iqbias and put 0.93 V on the stage gates at ss, which the
lodiv deck showed at once.

Divider's tail and clock pairs at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The divider's 0.50 degree one sigma at ss is twice its 0.25 degree at tt. Copies of the lodiv deck
at ss moved the Q phase by 0.37 degree per percent of one latch's tail current (0.22 at tt) and by
0.19 degree per mV at one clock gate, while a percent of one load moved it by 0.04 degree and a
mV at a sense or hold pair by 0.01 degree. A slow latch turns current into delay, so the tails
matter most at ss. The whole chain meets its 0.6 degree budget at ss as it is, and the tails are
left at the bias line's finger.

vcm_lo slow with two LO couplings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

vcm_lo biases both paths' LO coupling cells, about 14 pF with their decoupling. From fm_bias's
20 uA replica alone it settled within 10 mV 2.0 us after pd fell at ff_hot_reshigh, in a scratch
deck of fm_bias, fm_iqbias with its second replica disconnected, both buffers and four coupling cells
(not kept in the project). fm_iqbias drives the same node with the same
replica at twice the current, and the two agree within 2.7 mV at every corner (op of that deck).
vcm_lo then settled in 0.54 to 0.88 us with the first, one-stage buffers; the README gives iq_wake
for the pair as built.

LO buffers kicked the stage gates below vss at wake
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The push-pull buffers first held their outputs at vdd in power-down. At wake, vcm_lo rose and lifted
the floating outputs through the coupling to 2.1 to 2.4 V, and when the tails came on the outputs
fell to their 0.5 to 1.0 V operating level. A copy of the iq_wake deck saving the LO nodes read the
stage gates down to -0.84 V at ss (-0.68 V at tt, -0.55 V at ff_hot_reshigh), with 2.5 V between an
LO pair's source and gate, past what its thin oxide is rated for. The outputs are now held at vss
in power-down, near their operating level, with each pmos gate held at vdd and its bias resistor
cut by a switch. The same copy reads the stage gates no lower than -4 mV and at most 1.49 V between
source and gate at the three corners, and the gate amplitude 4 mV lower. With vdd across them in
power-down, the four output pmos (W 24, L 0.15 um) then leaked 3.6 uA at ff_hot_reshigh, 85 C
(``signoff run signoff/fm_iq.toml``), against 0.68 uA before, so they are now pfet_01v8_hvt, which
reads 0.69 uA there and 10 to 30 mV less LO at the stage gates (copies of iq_pd and lodiv).
