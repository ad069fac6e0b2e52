fallow-mixer datasheet
======================

fallow-mixer is a 2.4 GHz double-balanced downconversion mixer, a hard macro for SKY130, for a
low-power ISM receiver that power-gates its front end between packets. It takes RF at 2.400 GHz and
an LO at 2.390 GHz, available at -10 dBm from 100 ohm, and gives a 10 MHz differential IF that drives
2 pF on each pin. It runs from 1.7 to 1.9 V over -40 to 85 C and draws 3.39 mA at tt, and at most
0.20 uA when powered down at 85 C (the release run, extracted macro).

The mixer is a Gilbert cell with current bleeding. Each side of the NMOS transconductor (1.01 mA a
side) has its own class-A LO amplifier, a PMOS pair with res_high_po loads whose tail current
returns through an lvt PMOS cascode into that side's transconductor drain. Most of the
transconductor's current is bled this way, so the switching quad carries only 0.163 mA a side and
the 2.18 kohm IF loads keep a high resistance (the currents from ``make op`` at tt, schematic). The LO stage lifts the -10 dBm LO to 0.33 V peak
differential at the quad gates at tt (the model bench's fit run in the release run, extracted macro),
so the quad switches hard. The quad current is the small difference
of two large currents, so a common-mode loop senses the IF common mode against a replica of the
IF load and trims the bleed. Source followers buffer the IF outputs.

The macro is drawn by klayout.db scripts and measures 200 x 162 um (32,400 um2, the area figure of
``signoff run signoff/fm_top.toml``), with the core
(transconductor, quad, both LO stages and the IF loads) in its middle and the input couplings,
followers, bias and common-mode loop around it. Every figure below comes from runs of the whole
macro extracted from its layout, unless it says otherwise.

.. image:: fm_top_layout.png
   :alt: fm_top as drawn

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V, metal 4 straps across the macro
   * - rfp, rfn
     - input
     - RF at 2.40 GHz, AC-coupled inside
   * - lop, lon
     - input
     - LO at 2.39 GHz, -10 dBm available from 100 ohm differential, AC-coupled inside
   * - ifp, ifn
     - output
     - 10 MHz differential IF, 2 pF on each pin and no DC path in power-down (see the IF load below)
   * - pd
     - input
     - power-down, CMOS level, high is off
   * - iref
     - input
     - 20 uA reference current into the pin (16 to 20 uA), kept on in power-down

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - supply
     - 1.7 to 1.9 V
   * - temperature
     - -40 to 85 C
   * - LO
     - -10 dBm available from 100 ohm differential (gain against LO power is plotted below)
   * - reference current
     - 20 uA, 16 to 20 uA. At 24 uA, with ss devices at 1.7 V and 85 C and res and cap high, the
       conversion gain fails the specification's 8 dB, because the LO stage's pair leaves saturation.
   * - IF load
     - 2 pF on each output. In power-down the IF followers stay connected to vdd, so the power-down
       current holds only with no DC path from ifp and ifn (the 2 pF load).

The sign-off corners are tt (1.8 V, 27 C), ss (1.7 V, -40 C, res and cap high), ff (1.9 V, 85 C,
res and cap low), ss_hot (ss devices, 1.7 V, 85 C, res low and cap high) and ff_hot_reshigh (ff
devices, 1.9 V, 85 C, res and cap high). Mismatch rows run 30 fixed seeds a corner. The crossings
of these ranges outside the corners are in ``doc/crossings.rst``.

Performance
-----------

The table gives every row of the specification and the project's own rows at every corner where
it is judged, from the release run ``signoff run --release signoff/fallow_mixer.toml``. The whole
macro is extracted (Magic's netlist with its fingers folded back, every capacitor kept). For a row with
mismatch samples the typical column is the mean over the samples, otherwise the three columns hold
the one figure. The rows model_agreement and iip3 come from the model fitted at that corner
(see "Model"). nf_dsb is an estimate from .noise at the balanced switching point, because ngspice
has no periodic noise analysis.

.. include:: datasheet_table.rst

Port impedances
---------------

The differential impedance of each port with the LO at rest and pd low, on the extracted macro,
from the ports bench at every corner (``make ports``). The RF and LO inputs are given at their
frequencies, the IF output at 10 MHz without its 2 pF loads. The parallel form is the resistance
and capacitance that give the same admittance.

.. include:: datasheet_ports.rst

The model's figures against a transistor conv run at every corner are in the README's results.
The records too long for CI, the model's gain against LO and RF power at every corner with
transistor points at tt and a transistor two-tone run, are in ``doc/records.rst``.

Curves
------

.. image:: gain_vs_lo.png
   :alt: conversion gain against LO power

Conversion gain against the available LO power, RF at -40 dBm. The lines come from the model
fitted at each corner to the extracted macro, and the markers from transistor runs of the extracted
macro at tt (``make records``).

.. image:: gain_vs_rf.png
   :alt: conversion gain against RF power

Conversion gain against RF power, LO at -10 dBm, with each corner's 1 dB compression point marked.
The lines come from the model and the markers from transistor runs at tt (``make records``).

.. image:: if_offset.png
   :alt: IF offset of the mismatch runs

IF DC offset with the LO applied and no RF, untrimmed, over the 90 mismatch runs at tt, ss and ff
on the extracted macro (the release run).

.. image:: wake.png
   :alt: wake-up traces

Wake-up at tt on the extracted macro (the release run). pd falls at 1 us, and the IF common mode,
both at the internal IF nodes and at the output pins, settles with the bias lines behind it.

Model
-----

``model/fallow_mixer.va`` is a Verilog-A model for OpenVAF, built by ``make model``. Its equations
follow the signal path. The RF at the pins reaches the transconductor gates through the measured
input coupling, and each side's transconductor has a cubic characteristic. Its current meets the
quad pair at the drain node, where the output conductance and capacitance take part of it, and
the quad pair's current against that node's voltage is zero only at cut-off. The share of RF
current that reaches the quad and the floor on the quad current both follow from that node. An
integrator stands for the common-mode loop, which holds the mean quad current. The LO stage is a
tanh limiter with one pole, the quad commutes with a tanh of the gate voltage, and the IF load has
its pole before the follower's gain.

The model bench (``tools/model_bench.py``) fits it at each corner from runs of the extracted macro
and of the core's own extraction (design notes, "Model"), and compares it with a transistor conv
run on the extracted macro. The fitted parameters stay in the run folder.
