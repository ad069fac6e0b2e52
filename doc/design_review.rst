Design review
=============

The plan was reviewed before any circuit was built, and a second review of the plan followed
once the first cut was under way. A third review covered the drawn macro and the quadrature pair. Every finding that held is a row below, with what now covers
it. The figures come from runs of the project's testbenches named in each row: the first two
reviews' on the schematic, the later ones' on the extracted macro unless the row says otherwise. Rows
that name ``signoff run`` were judged by the whole configuration at every corner and sample
that the row gives.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - R1
     - critical
     - The quad current, 1.0 mA less 0.75 mA of bleed, was set open loop by a replica. Output
       conductance at cs, the tails' low source-drain voltage at ss and 35 % replica mismatch spread
       it from 0.07 to 0.45 mA, so the IF node went to vdd or collapsed and the followers died.
     - fm_cmfb closes a common-mode loop. It senses the IF midpoint through res_high_po, compares it
       with a res_high_po replica drop of R_IF and trims the bleed through vbp_tail. fm_bias sets
       a fixed bleed of 0.44 mA (vbp_tail0), and the loop's trim tail adds 0.28 mA nominal.
       The transconductor's replica has four fingers, so its mismatch stays inside the trim range.
     - lo_only with 30 samples at every corner, rows quad_current (0.19 to 0.31 mA) and
       if_output_dc. stab at every corner for cm_loop_pm. wake for the loop's start-up.
   * - R2
     - critical
     - At ss and -40 C the bleed branch needs Vsd,tail + Vsd,pair + Vgs,quad + cs = 1.75 V with an
       nfet_01v8 quad, over the 1.7 V supply, and a cascode well at vdd kept vbl above its window.
     - The quad is nfet_01v8_lvt (L 0.42 um). The cascode is pfet_01v8_lvt, W 200 um, L 0.35 um,
       with its body on vbl. RL is 600 ohm, and vbl is placed by a tracking replica.
     - lo_only row tail_headroom (0.25 V or more over the window) at every corner and sample, with cs
       printed with the LO on and at rest. The op bench prints every headroom term at rest.
   * - R3
     - high
     - R_IF of 2.4 kohm at ss, -40 C and res high left the IF outputs at 0.1 to 0.3 V, with the
       follower sinks in triode.
     - R_IF is 1.8 kohm, so the IF drop is 0.50 V at ss (op bench through ``signoff sim``), and the loop holds it.
     - lo_only row if_output_dc (0.3 V or more) at every corner and sample, with the sinks'
       drain-source voltage printed.
   * - R4
     - high
     - The gain budget assumed an LO-stage gain of 3 and a 0.9 share of RF current at cs. The kit
       gives 1.2 to 2.1 and 0.56 to 0.72, so a model fitted from separate blocks would read 3 to
       5 dB high.
     - The LO pair is W 120 um and the transconductor L 0.25 um. The model takes the share at cs
       from small-signal runs of the extracted core over the LO's swing, 0.553 at tt, and the LO
       amplitude at the quad gates from a run of fm_top (design notes, "Model").
     - conv at every corner prints lo_quad_mv. The model bench's row model_agreement reads
       -0.18 dB at tt in ``signoff run --release signoff/fallow_mixer.toml`` (extracted core),
       and the model is within 0.35 dB of the transistors at every corner.
   * - R5
     - high
     - With one LO stage a side, each side's crossing offset reaches the IF and does not cancel. One
       sigma came to 8.5 to 11.5 mV, so the worst of 90 runs could pass 30 mV.
     - Budget redone at 7 mV one sigma. The LO pair is now W 120 um and the quad W 20 um at
       L 0.42 um, which bounds both mismatch terms (see D4). Tying the two stages' outputs together
       was not taken, because each side has its own LO stage driving its own quad pair.
     - lo_only row if_offset with 30 samples at tt, ss and ff: one sigma 7.41, 7.95 and 6.72 mV and
       -25.17 mV at worst in ``signoff run --release signoff/fallow_mixer.toml`` (extracted core).
       The 30-sample fm_lo_amp offset run outside CI is ``make offset`` (schematic, design notes,
       "IF offset by contributor").
   * - R6
     - medium
     - Each side's RF current can only swing the quad current, so a side cuts off near -27 dBm, and
       a model without a floor on the quad current would print an IIP3 near -10 dBm.
     - conv also runs at -30 dBm and prints cg_30dbm_db. The model carries the transconductor
       drain node with the quad's current against it, which is zero only at cut-off, and the
       common-mode loop. On the extracted macro at tt it reads IIP3 -13.52, -13.13 and -12.19 dBm
       with the tones 1, 3 and 6 MHz apart, against -12.63, -12.91 and -12.71 dBm from transistor
       two-tone runs (``make records``). The transistors' intercept with the loop held still is
       about -11 dBm, so the row misses without the loop too, and the loop lowers it by about
       2 dB (design notes, "The intercept and the common-mode loop"). The stretch row iip3 stays
       unmet.
     - The model bench at -40 and -30 dBm at every corner in CI; ``make records``
       (doc/records.rst) for the compression curve and the transistor two-tone runs.
   * - R7
     - medium
     - Bias lines that set a current are amplified onto the IF common mode, so 200 ns lines with
       large coupling capacitors settle in 1.6 to 2.3 us at ss.
     - Bias lines are fed through low impedances with small decoupling, the loop's compensation
       capacitor is 2.6 pF, and the RF gate bias goes through the 3 pF coupling capacitor against a
       low-impedance replica.
     - wake at every corner traces the IF common mode, both transconductor gates, the LO gates and
       every bias line (wake_us 1.11 to 1.55 us in ``signoff run``).
   * - R8
     - note
     - At ff and 85 C a pfet_01v8_lvt at L 0.35 um leaks about 0.2 uA/um and a pfet_01v8 at
       L 0.15 um 37 nA/um.
     - The lvt cascode sits under the off tail, the OTA and the vcm_lo clamp sit behind pd-switched
       headers, and no such device sits across the supply in power-down.
     - pd at every corner at 85 C (ipd_ua 0.12 to 0.20 uA in ``signoff run``).
   * - R9
     - none
     - ss_hot (res low, cap high) was read as a corner that signoff could not build.
     - None needed. signoff loads the kit's low-resistor and high-capacitor parameters for it.
     - Every bench runs at ss_hot in ``signoff run``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - S1
     - high
     - conv and lo_only opened their windows 30 to 50 ns after the LO started, while the common-mode
       loop still trimmed the bleed with a time constant near 110 ns. The windows saw too much quad
       current and too little bleed, which flatters gain and tail headroom.
     - Both benches run the LO for at least 0.6 us before the window (the lo_only window opens
       at 620 ns, the conv window at 650 ns) and print the IF common-mode change over the 100 ns
       before the window closes.
     - Rows loop_settled_conv at every corner and loop_settled_lo_only at every corner and sample,
       both within 1 mV. conv at tt reads 0.0002 mV in ``signoff run``.

Third review, before drawing the core
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - D1
     - high
     - lo_only and op read the quad current of each side from device probes. On the extracted core
       the devices are renumbered, so every lo_only run would fail and take its rows with it.
     - lo_only prints the common-mode loop's error (sense less reference, two node voltages) in
       place of the quad current, held by the project's row loop_error. Inner nets of the LO stages
       keep the schematic's names on the folded netlist. The branch currents stay in op, which has
       no row and runs with ``--schematic`` (``make op``).
     - lo_only and wake on the extracted core at every corner and sample in CI's
       ``signoff run signoff/fallow_mixer.toml``.
   * - D2
     - high
     - Magic extracts one device a gate finger (292 in the core), and a conv run on a single-finger
       copy of the core took 5.0 times as long, which would put CI past 30 minutes.
     - The LO stages were drawn and extracted first. lo_only on them took 3.6 times as long, so
       the sign-off netlist folds the fingers back into the schematic's devices and keeps every
       capacitor (tools/fold.py, with tests, run by ``make pex``).
     - CI prints its wall time at the end of ``.ci/run``.
   * - D3
     - high
     - Once drawn, the netlist that a model bench receives holds one flat fm_core and none of its
       leaves, so a fit from the leaves would fail or fit unloaded schematics.
     - The model bench takes the operating point, the LO amplitudes and the RF coupling from a run
       of the extracted fm_core within fm_top, and the share at cs, the quad's current and the LO
       stage from runs of the extracted core held at that operating point. Only the IF load and
       the follower come from schematic leaves.
     - Row model_agreement at tt on the extracted core in CI. With the macro drawn, see Q5.
   * - D4
     - medium
     - One sigma of IF offset was 9.1 mV against the 7 mV budget.
     - The offset was broken down by contributor on the schematic (design notes, "IF offset by
       contributor"). RL and R_IF grew to about 50 um2 each, the LO pair to 120 um, and the quad
       current went to 0.16 mA. One sigma is 6.47 mV from the contributors and 5.43 mV over 30
       samples (``make offset``, schematic, tt). Extracted, CI reads 7.41, 7.95 and 6.72 mV at tt,
       ss and ff, and -25.2 mV at worst.
     - ``make offset``; if_offset on the extracted core at tt, ss and ff with 30 samples in CI.
   * - D5
     - medium
     - A circuit fault in a drawn leaf changes only the LVS reference once fm_core is drawn.
     - The circuit faults sit in fm_cmfb (its compensation capacitor a tenth as wide), caught by
       the stab bench's row cm_loop_pm, and in fm_acin (its coupling capacitors 3.86 um square,
       not 38.6 um), caught by conv's row function_tt. Now that every leaf is drawn, each patch
       changes the schematic and the layout script alike, so LVS still matches and the extracted
       macro carries the slip; on the macro the acin slip reads conv -17.73 dB at tt and the model
       bench k_rf 0.091 and lo_quad_mv 43.2 (``signoff sim ... conv model --corner tt`` on a
       patched copy). The layout faults tie the cascode's n-well to cs in layout/fm_core.py and
       cross the RF gate routes in layout/fm_top.py; LVS catches both.
     - The faults check of ``signoff run`` on all three configurations.

Review of the first cut's CI run
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - C1
     - high
     - IF offset 9.1 mV one sigma against the plan's 7 mV (the same finding as D4).
     - See D4.
     - ``make offset`` (schematic) and if_offset in CI (extracted).
   * - C2
     - high
     - Gain 11.80 dB at ff and 10.59 dB at ss_hot, under the plan's 14 dB, with about 1 dB more to
       lose in extraction. The LO stage gave a gain of 1.17 against 1.5.
     - The lo_ac bench prints the LO stage's gain and output pole. The gain was split by term at
       ss_hot (design notes, "Where the gain goes at ss_hot"); the cascode, quad current, R_IF and
       the LO pair changed. The plan's 14 dB is not reached at ff (12.86 dB) and ss_hot (12.47 dB)
       on the extracted core; the specification's 8 dB is met with at least 4.47 dB to spare.
     - conv_gain in CI at every corner, extracted; core_conv_gain in
       ``signoff run signoff/fm_core.toml``.
   * - C3
     - medium
     - wake traced the internal IF common mode but not the IF output pins'.
     - wake_us also takes the output pins' common mode, and wake prints wake_if_out_cm_us.
     - wake_up in CI; tests/test_figures.py.
   * - C4
     - low
     - The design note on narrow-width devices blamed binning on total width, while ngspice picks
       the bin on the finger width.
     - The note gives the measured causes: the replica's drain voltage, the kit's corner shift
       scaled by total W and L, and the narrow-width effect of each finger.
     - Op runs on the schematic recorded in the note.
   * - C5
     - high
     - At iref 26 uA the IF nodes settled at 0.19 V with the loop railed; at 24 uA the control line
       sat at 1.60 to 1.79 V.
     - The tail and transconductor replicas copy the devices above them instead of resistor drops
       (design notes, "Bias replicas ran out of range as iref rose").
     - Crossings at 16 and 24 uA at tt, ss, ff and ss_hot (``make crossings``, doc/crossings.rst).

Review of the model
-------------------

These came from the model's own runs against the transistors while it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - M1
     - high
     - A model with a constant share and a softplus floor agreed on gain at tt but read IIP3
       +2.6 dBm (model bench through ``signoff sim`` at tt) against -12.6 dBm from a transistor
       two-tone run of the extracted core (``make records``), because the share falls from 0.53
       to 0.13 as the quad current falls from 191 to 23 uA (small-signal runs of the extracted
       core, design notes, "Model").
     - The model carries each side's transconductor drain node, with the quad's current against
       it and the output conductance and capacitance fitted from the share at 32 quad currents.
     - tests/test_model.py and tests/test_model_fit.py; ``make records`` (doc/records.rst).
   * - M2
     - high
     - Without the common-mode loop the model expanded above -16 dBm of RF and compressed by 0.7 dB
       at most (records bench at tt through ``signoff sim``), where the transistors lose 1.6 dB at
       -20 dBm (conv_point deck on the extracted core at tt).
     - The model has an integrator for the loop at the stab bench's crossover, which holds the
       mean quad current. The model's IIP3 moved to -13.5 dBm and its gain at -20 dBm to 0.50 dB
       under the transistors' (``make records``).
     - ``make records``, transistor points at tt.
   * - M3
     - low
     - The model reads 0.82 dB high at an LO of -20 dBm at tt (``make records``), where the LO stage is nearly linear
       and its DC limiter fit sets the gain.
     - None. The row and the datasheet use -10 dBm, where the model is 0.18 dB low.
     - ``make records``.
   * - M4
     - low
     - The op bench's device-current probes find no devices on the extracted core, so it only
       runs with ``--schematic``.
     - None. ``make op`` runs it with ``--schematic``, and no row uses it.
     - ``make op``.

Review of the drawn macro and the quadrature pair
-------------------------------------------------

Q1 to Q4 and Q6 concern fm_iq, the quadrature pair. Their figures come from ``signoff run
signoff/fm_iq.toml`` at commit d074f13, with both cores extracted and every other block a schematic
with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - Q1
     - critical
     - A 1.0 mA CML buffer puts only about 0.26 V on the LO stage gates through the 3 pF coupling
       (about 0.30 pF a side), no more than -10 dBm gives the single mixer.
     - fm_lobuf is a W 10 pre-driver and a push-pull output stage, 1.85 mA at tt, whose tail
       current drives the coupled gates twice; a one-stage 1.5 mA buffer read 270 mV with the real
       divider (design notes, "One-stage LO buffer too weak for the real divider"). The stage gates
       get 475 to 569 mV over the corners, 354 mV at ss_hot with iref at 16 uA (a copy of the
       lodiv deck), and fm_iq draws 11.46 mA at tt.
     - lo_gate_amplitude (350 mV or more, lodiv at every corner), iq_conv_gain at every corner and
       iq_idd (12 mA or less at tt).
   * - Q2
     - high
     - A 1 degree one-sigma quadrature budget cannot hold a 2 degree worst-of-runs row.
     - Clock pairs W 60, L 0.3 um (18 um2, 1.3 mV one sigma, because the kit's pairs at L 0.15 um
       read worse than 4.75 mV um), and one gate-bias replica for both buffers. The stage gates read
       0.40, 0.49 and 0.37 degree one sigma at tt, ss and ff (lodiv, 30 samples each, worst -1.11
       degrees) and the IF 0.64 degree at tt (iq_conv, 12 samples, worst 1.26 degrees). The first
       cut read 0.95 degree at ss and missed (design notes, "Buffer bias replicas set the
       quadrature at ss").
     - lo_quadrature (30 samples at tt, ss and ff) and iq_phase_error (12 samples at tt) in CI;
       ``make records``: iq_conv with 30 samples at tt, ss and ff.
   * - Q3
     - high
     - fm_iq misses its wake-up: vcm_lo biases twice the coupling capacitance, the buffers' outputs
       jump at wake, and a free-running divider starts at an undefined time.
     - fm_iqbias drives vcm_lo with a second replica at twice fm_bias's current. The buffers'
       outputs are held at vss in power-down, near their operating level, because from vdd they
       drove the stage gates 0.8 V below vss at wake. One latch output is clamped with matched
       dummies on the other three, and the clamp lets go on a delay timed by the tail line. iq_wake
       reads 0.62 to 1.00 us and the divider running free at 2.20 to 2.87 GHz.
     - iq_wake_up at every corner with LO2 at its DC bias, and the planted fault
       tests/faults/div_same_phase.patch, which lo_gate_amplitude catches.
   * - Q4
     - high
     - fm_iq's mismatch sets at three corners would take about 300 CPU-minutes in CI.
     - One iq_conv transient a sample, timed before the rows were written: 60 to 70 s at tt on one
       thread at 20 ps steps (112 s at 10 ps, which read the gain 0.03 dB lower and the phase and
       offsets the same). CI runs 12 samples at tt; ``make records`` runs 30 at tt, ss and ff. The
       whole of ``signoff run signoff/fm_iq.toml`` takes 60 CPU-minutes and 9.9 minutes on 8 cores.
     - ``.ci/run``'s last line.
   * - Q5
     - high
     - Once fm_top is the listed, drawn cell, the netlist holds one flat fm_top and no fm_core, so
       the model bench's core fit has no subcircuit, and the schematic fm_top it included would sit
       beside the extracted one.
     - The core fits include the core's own folded extraction (build/pex/fm_core.spice, which
       signoff/fm_core.toml signs off) by path. The top-level fit, the IF load, its pole and the
       followers come from nodes of the extracted macro (a test current into its inner IF nodes
       with the quad held steered), R_IF at its operating point from the core's extraction with its
       current sources off, and the loop's crossover from the stability bench on the macro. The
       schematic fm_top is no longer included. model_agreement reads -0.29 dB at tt.
     - model_agreement in ``signoff run signoff/fallow_mixer.toml`` with the macro extracted.
   * - Q6
     - medium
     - The shared RF gates of fm_iq carry twice the transconductor's input capacitance, so fm_acin's
       3 pF would lose about 1.2 dB.
     - fm_rfin, fm_acin with 3.6 pF MIMs, for the shared input; fm_acin is unchanged. The gate over
       the port reads 0.893 against fm_acin's 0.933 on one core at tt (the rfin bench), 0.4 dB, and
       0.825 to 0.862 in iq_conv over the corners.
     - iq_conv_gain at every corner, which prints rf_gate_ratio; the rfin bench.
   * - Q7
     - medium
     - The README, the design notes and R6 said that the loop, following the tones' beat, sets the
       intercept, from runs that do not show it.
     - Transistor two-tone runs of the extracted macro at tt at 1, 3 and 6 MHz spacing and runs
       with the loop held still were made, and the text now says what they show (design notes,
       "The intercept and the common-mode loop"). With the loop held the transistors read -11.0
       dBm with equal products at 1 and 6 MHz, and the loop lowers the intercept by about 2 dB at
       every spacing. The model reads within 1 dB at 1, 3 and 6 MHz (-0.89, -0.22 and +0.52 dB) and is
       kept as fitted; three trial fits of its static nonlinearity are recorded in the notes.
     - ``make records`` (doc/records.rst): transistor and model intercepts at 1, 3 and 6 MHz
       spacing at tt, within 1 dB.

Review of the release
---------------------

These came from a clean clone of the release used as a new user would, its CI run, two-tone
runs of the extracted core at other spacings, and runs of the extracted macro outside the
crossings.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - E1
     - high
     - The README's first command, ``make sim``, stopped on a fresh clone with "there is no file
       build/pex/fm_core.spice", and ``make layout`` needed a Python with klayout that only CI's
       venv had.
     - One ``make venv`` target builds build/venv (numpy, klayout) for make and CI alike, every
       recipe has it first on its path, and sim depends on the layout, its extraction and the model.
       ``.ci/run`` runs ``make sim`` before ``make test`` on its clean checkout.
     - ``.ci/run`` on a clean clone.
   * - E2
     - medium
     - The explanation of the intercept did not hold (Q7).
     - See Q7.
     - ``make records``.
   * - E3
     - medium
     - The datasheet gave no port impedances for matching the LNA and the LO buffer.
     - The ports bench prints the differential RF and LO input impedance at 2.4 GHz and the IF
       output impedance at 10 MHz with the LO at rest, on the extracted macro; ``make ports``
       writes them into the datasheet at every corner.
     - ``make ports`` (doc/datasheet_ports.rst).
   * - E4
     - medium
     - The gain fails at 24 uA with ss devices, 1.7 V, 85 C, res high. An IF pin's DC load breaks
       power-down.
     - The range stops at 20 uA. Both are stated.
     - 16 uA crossings, 24 uA not run.

Helpers' finds while drawing the leaves
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - H1
     - high
     - ``res_high_po()`` drew no contact in a strip of 0.69 um or less, and signoff's DRC and LVS
       passed such a first cut of fm_bias.
     - The function draws the kit's single centred slot there (design notes, "Resistor heads
       without contacts passed DRC and LVS"). signoff/pending keeps the tool row
       tool_resistor_contacts.
     - tests/test_layout.py on the drawn macro.
   * - H2
     - low
     - The plan asks each bias replica for the finger width of the device it copies. In the signed-off
       fm_bias, five replicas (xpt0c, xpcm, xqgm with xnx, xpcas and xnbuf) have other finger widths
       than the pair, quad, cascode and sinks they copy; xpt0 and xngm match.
     - None at this stop. Their ratios were set by simulation on these sizes (design notes,
       "Narrow-width devices read weak"), and every row holds on the extracted macro. The replicas
       share the copied devices' orientation.
     - The own rows on the extracted macro (``signoff run signoff/fallow_mixer.toml``).


Finds while building the quadrature pair
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - H3
     - medium
     - The plan sized the divider's clock pair from an nfet_01v8 pair mismatch of 4.75 mV um. In the
       kit a W 40, L 0.15 um pair (6 um2) reads 3.0 mV one sigma, not 1.9 mV.
     - Clock pairs at L 0.3 um, W 60 um (1.3 mV one sigma), where the kit is nearer the rule.
     - lo_quadrature, 30 samples at tt, ss and ff.
   * - H4
     - medium
     - iq_conv and lodiv start from an operating point with pd low, where the divider sits at its
       symmetric point and its power-down clamp never acts, so a run without mismatch would start
       dividing only from rounding.
     - The decks set the first latch's state by an initial condition and open their windows after
       the start has settled (60 ns for lodiv, 570 ns for iq_conv). The product's own start from
       power-down, through the clamp, is what iq_wake runs.
     - iq_wake at every corner; lodiv without mismatch at every corner.
   * - H5
     - low
     - The plan puts the divider's free-running frequency near 2.39 GHz. With the W 10 pre-driver of
       fm_lobuf it ran free at 2.54 GHz at tt (2.26 to 2.90 GHz over the corners). A W 14
       pre-driver brings tt to 2.40 GHz but gave 11 mV less LO at the stage gates at ss_hot.
     - None: the divider divides 4.78 GHz at -10 dBm at every corner, and the sensitivity record
       shows where it is most sensitive. With the final 0.6 mA pre-driver it runs free at 2.51 GHz at
       tt.
     - iq_wake (free_running_ghz); ``make records``, lodiv_sense from 4.0 to 5.6 GHz.
   * - H6
     - low
     - tests/test_figures.py said that 0.1 mV peak across 100 ohm is -83.0 dBm; the test asserts
       -73.0 dBm, which is right.
     - The comment reads -73.0 dBm.
     - Read.
