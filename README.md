# fallow-mixer

fallow-mixer is a 2.4 GHz double-balanced downconversion mixer, a hard macro for SKY130 made for a
low-power ISM receiver that power-gates its front end between packets. It takes RF at 2.400 GHz and
an LO at 2.390 GHz and gives a 10 MHz differential IF. It runs from 1.7 to 1.9 V over -40 to 85 C
and has a power-down pin.

## Results

This is the release: `signoff run --release` ends in SIGNOFF PASS on both configurations.
`signoff/pending` holds one row, the stretch row iip3, which is unmet and gates nothing. The extracted column is `signoff run --release
signoff/fallow_mixer.toml`, in which every row runs with fm_core extracted from the drawn layout
(Magic's netlist through signoff, its gate fingers folded back into the schematic's devices and
every capacitor kept, `make pex`). fm_acin, fm_ifbuf, fm_bias and fm_cmfb stay schematics with
estimated wire loads, which is why signoff's own table says "met on the schematic". The schematic
column is `make schematic`, the same testbenches, corners and seeds with the schematic core, run on
the same circuit. Corners are tt (1.8 V, 27 C), ss (1.7 V, -40 C, res and cap high), ff (1.9 V,
85 C, res and cap low), ss_hot (ss devices, 1.7 V, 85 C, res low, cap high) and ff_hot_reshigh (ff
devices, 1.9 V, 85 C, res and cap high). Mismatch runs use 30 fixed seeds a corner.

| row | limit | schematic, worst | extracted, worst | extracted, range |
|---|---|---|---|---|
| conversion gain at tt alone (function_tt) | 8 dB or more | 16.74 dB | 15.96 dB | |
| conversion gain, LO -10 dBm | 8 dB or more | 13.35 dB, ss_hot | 12.47 dB, ss_hot | 12.47 to 18.10 dB |
| IF DC offset, LO applied, untrimmed | within 30 mV | -16.91 mV, ss sample 22 | -25.17 mV, ss sample 22 | -25.17 to 10.47 mV |
| LO leakage at the RF port | -50 dBm or less | -77.55 dBm, tt sample 10 | -72.57 dBm, tt sample 22 | -129.6 to -72.57 dBm |
| active supply current | 6.2 mA or less | 3.399 mA | 3.395 mA | |
| power-down supply current at 85 C | 2 uA or less | 0.204 uA, ff_hot_reshigh | 0.205 uA, ff_hot_reshigh | 0.127 to 0.205 uA |
| wake-up from enable | 2 us or less | 1.088 us, ff_hot_reshigh | 1.093 us, ff_hot_reshigh | 0.721 to 1.093 us |
| common-mode loop phase margin | 60 degrees or more | 67.72 degrees, ff | 65.97 degrees, ff | 65.97 to 74.03 degrees |
| model agreement at tt, model less transistors | within 1 dB | not run | -0.18 dB | |
| DSB noise figure, estimate (stretch) | 14 dB or less | 13.26 dB, ff_hot_reshigh | 13.71 dB, ff_hot_reshigh | 9.48 to 13.71 dB |
| IIP3 on the model (stretch, unmet) | -10 dBm or more | not run | -14.70 dBm, ss | -14.70 to -11.91 dBm |
| common-mode loop error (own row) | within 30 mV | -20.59 mV, ss sample 6 | -16.44 mV, ss sample 9 | -16.44 to 9.45 mV |
| lower IF output DC (own row) | 0.3 V or more | 0.453 V, ss sample 30 | 0.469 V, ss sample 25 | 0.469 to 0.815 V |
| least tail source-drain voltage (own row) | 0.25 V or more | 0.298 V, ss sample 27 | 0.282 V, ss sample 27 | 0.282 to 0.438 V |
| IF common-mode drift before the lo_only window closes (own row) | within 1 mV | -0.023 mV, ss sample 7 | -0.024 mV, ss sample 27 | |
| IF common-mode drift before the conv window closes (own row) | within 1 mV | -0.006 mV, ss | -0.006 mV, ss | |

The model rows come from the Verilog-A model fitted at each corner to the extracted core (the
model bench), so the schematic column has none. The stretch row iip3 is unmet at every corner and
gates nothing. The model reads -13.5 dBm at tt and a transistor two-tone run of the extracted core
reads -12.6 dBm (`make records`, `doc/records.rst`). The intercept is set by the common-mode loop,
which follows the two tones' 1 MHz beat and must stay fast for the wake-up row (design notes,
"Model"). The model against a transistor conv run on the same netlist, from the release run:

| corner | transistors, -40 dBm | model, -40 dBm | difference | difference at -30 dBm | model IIP3 |
|---|---|---|---|---|---|
| tt | 15.96 dB | 15.79 dB | -0.18 dB | -0.21 dB | -13.49 dBm |
| ss | 18.10 dB | 18.45 dB | 0.35 dB | 0.35 dB | -14.70 dBm |
| ff | 12.86 dB | 12.82 dB | -0.05 dB | -0.07 dB | -12.79 dBm |
| ss_hot | 12.47 dB | 12.47 dB | 0.00 dB | -0.01 dB | -11.91 dBm |
| ff_hot_reshigh | 14.77 dB | 14.56 dB | -0.22 dB | -0.21 dB | -12.23 dBm |

The datasheet is `doc/datasheet.rst`, with every row at every corner and the main curves.

## Design

The mixer is a Gilbert cell with current bleeding through a class-A LO amplifier on each side of the
transconductor. Each side's LO stage (a PMOS pair with a PMOS tail and res_high_po loads) returns
its current through an lvt PMOS cascode into the transconductor drain, and its outputs drive that
side's quad pair directly. The transconductor carries 1.0 mA a side, of which about 0.86 mA is bled,
so the quad carries 0.16 mA and the IF loads keep a high resistance. A weak LO (-10 dBm available)
switches the quad hard because the LO stage amplifies it. A slow common-mode loop holds the quad
current, which would otherwise be the small difference of two large currents.

```
 rfp,rfn -- fm_acin (RF) -- gp,gn -----> fm_gm -- csp,csn -------------> fm_quad -- ifp_i,ifn_i -- fm_ifbuf -- ifp,ifn
                                                   ^      ^                ^   ^           |
 lop,lon -- fm_acin (LO) -- lgp,lgn --> fm_lo_amp A -- qap,qan -----------+   |       fm_ifload
                                    \-> fm_lo_amp B -- qbp,qbn ---------------+
                           (A bleeds into csp and B into csn, each through its cascode)

 iref, pd -- fm_bias -- vbn_gm, vcm_lo, vbp_tail0, vbp_casc, vbn_buf, vbn_cm, pd_b
 ifp_i, ifn_i -- fm_cmfb -- vbp_tail (bleed trim) --> both fm_lo_amp tails
```

fm_core holds fm_gm, fm_quad, both fm_lo_amp and fm_ifload. fm_top adds the two fm_acin, fm_ifbuf,
fm_bias and fm_cmfb. Every block is a hand-written SPICE subcircuit in `cells/`. fm_core is drawn by
`layout/fm_core.py`, a klayout.db script that writes `build/gds/fm_core.gds` (`make layout`). The
transconductor pair and the quad sit in common centroid with dummies on the axis, the two LO stages
are mirrored about it, and the IF loads are interdigitated above the quad. The core is 162 x 66.7 um
(10,807 um2).

![fm_core as drawn](doc/fm_core_layout.png)

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| rfp, rfn | input | RF, 2.40 GHz, AC-coupled inside |
| lop, lon | input | LO, 2.39 GHz, -10 dBm available from 100 ohm differential, AC-coupled inside |
| ifp, ifn | output | 10 MHz differential IF, drives 2 pF on each pin |
| pd | input | power-down, CMOS level, high is off |
| iref | input | 20 uA reference current into the pin (16 to 24 uA), kept on in power-down |

## Extraction

Extraction costs 0.78, 0.69, 0.82, 0.88 and 0.67 dB of conversion gain at tt, ss, ff, ss_hot and
ff_hot_reshigh (the two columns above). The IF offset is 5.43, 5.76 and 4.86 mV one sigma at tt, ss
and ff on the schematic (`make schematic`) and 7.41, 7.95 and 6.72 mV extracted (the release run), where each seed draws the mismatch afresh on the renamed
devices and the LO swing is 5 % lower. `signoff run signoff/fm_core.toml` passes DRC in KLayout and
Magic, LVS and extraction, and its row core_conv_gain (conv with the core extracted) reads the same
gains as above. The core is 162 x 66.7 um (10,807 um2 in signoff's figure). Magic puts 22.7 and 23.0
fF of wiring on csp and csn, within the 30 fF budget, and 20.2 to 21.2 fF on each LO output (the
capacitors of `build/extracted/fm_core.spice` from `make pex`, summed by net).

The noise figure is an estimate from `.noise` at the balanced switching point, because ngspice has
no periodic noise analysis, and it gates nothing. The crossings of the specification's ranges that
the corners leave out, and iref at 16 and 24 uA, are recorded in `doc/crossings.rst`; none misses
a row.

## Use

```
make sim     # conv bench at tt, prints its figures
make test    # tool tests, then signoff run on every configuration in signoff/
```

| target | what it does |
|---|---|
| `make layout` | writes `build/gds/fm_core.gds` from `layout/fm_core.py` |
| `make pex` | extracts the core through signoff (LVS first) and folds its fingers into `build/pex/fm_core.spice` |
| `make picture` | redraws `doc/fm_core_layout.png` from the GDS with `layout/plot_core.py` |
| `make model` | compiles `model/fallow_mixer.va` with OpenVAF into `build/model/fallow_mixer.osdi` |
| `make op` | DC operating point of every branch at rest, schematic core (add `CORNER=ss` for another corner) |
| `make schematic` | every row's testbench at its corners and samples with the schematic core |
| `make offset` | the LO stage's offset run and the IF offset by contributor, schematic |
| `make crossings` | each short testbench at the crossings outside CI, written to `doc/crossings.rst` |
| `make records` | the model's gain against LO and RF power, compression and IIP3 at every corner, transistor points and a two-tone run at tt, written to `doc/records.rst` |
| `make plots` | the datasheet's curves in `doc/`, from the records and the release run, in a venv with matplotlib |

`make picture` and the last six are not run by CI; `JOBS=N` sets how many simulations run at once. Run logs land in
`build/`.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: runs every testbench at its corners and samples and judges each row. Only SIGNOFF PASS, its last line, is signed off |
| ngspice | simulation, one thread a run |
| OpenVAF | compiles the Verilog-A model for ngspice's OSDI loader |
| Python 3 with numpy | tone extraction, bench figures and the finger folding in `tools/`, with tests in `tests/` |
| klayout (Python module) | the layout script and its picture |
| matplotlib | the datasheet's plots only (`make plots`, not CI) |
| sky130A PDK under `$PDK_ROOT` | device models |
| make | drives the flow |

`.ci/run` installs make and Python's venv from apt where missing and numpy and klayout from PyPI
into `build/ci-venv`, checks that ngspice, openvaf and signoff are on the path, calls `make test` and prints
its wall time. signoff runs Magic and netgen from the machine for DRC, LVS and extraction.

The design notes in `doc/design_notes.rst` keep each design failure with its cause and fix, and
`doc/design_review.rst` holds the review table.
