# fallow-mixer

fallow-mixer is a 2.4 GHz double-balanced downconversion mixer, a hard macro for SKY130 made for a
low-power ISM receiver that power-gates its front end between packets. It takes RF at 2.400 GHz and
an LO at 2.390 GHz and gives a 10 MHz differential IF. It runs from 1.7 to 1.9 V over -40 to 85 C
and has a power-down pin. The whole macro is drawn: 200 x 162 um (32,400 um2, the area figure of
`signoff run signoff/fm_top.toml`), with its pins on metal at the edges and vdd and vss straps on metal 4.
A second macro, fm_iq, pairs two of its cores with an LO divide-by-2 into an I/Q downconverter for
LO2 at 4.78 GHz; its cores are drawn and the rest is a schematic so far.

## Results

`signoff run --release` ends in SIGNOFF PASS on the single mixer's three configurations, and
`signoff run signoff/fm_iq.toml` in SIGNOFF PASS on the I/Q pair's (see "The I/Q pair").
`signoff/pending` holds two own rows: the stretch row iip3, which is unmet and gates nothing, and a
tool row for resistor contacts that signoff does not check (see "Extraction").

Every row runs on the whole macro extracted: Magic's netlist of `build/gds/fm_top.gds` through
signoff, its gate fingers folded back into the schematic's devices and every capacitor kept
(`make pex`). That is the first column, from `signoff run --release signoff/fallow_mixer.toml` at
this release. The second column is the previous release (commit aab1d0c), in which only the core
was drawn and extracted and fm_acin, fm_ifbuf, fm_bias and fm_cmfb were schematics with estimated
wire loads. The schematic column is `make schematic`, the same testbenches, corners and seeds on
the schematic fm_top with no wire loads. Corners are tt (1.8 V, 27 C), ss (1.7 V, -40 C, res and
cap high), ff (1.9 V, 85 C, res and cap low), ss_hot (ss devices, 1.7 V, 85 C, res low, cap high)
and ff_hot_reshigh (ff devices, 1.9 V, 85 C, res and cap high). Mismatch runs use 30 fixed seeds a
corner.

| row | limit | macro extracted, worst | core extracted, worst | schematic, worst | macro extracted, range |
|---|---|---|---|---|---|
| conversion gain at tt alone (function_tt) | 8 dB or more | 15.98 dB | 15.96 dB | 16.77 dB | |
| conversion gain, LO -10 dBm | 8 dB or more | 12.47 dB, ss_hot | 12.47 dB, ss_hot | 13.38 dB, ss_hot | 12.47 to 18.11 dB |
| IF DC offset, LO applied, untrimmed | within 30 mV | -19.42 mV, ss sample 30 | -25.17 mV, ss sample 22 | -16.90 mV, ss sample 22 | -19.42 to 14.65 mV |
| LO leakage at the RF port | -50 dBm or less | -75.18 dBm, tt sample 30 | -72.57 dBm, tt sample 22 | -77.53 dBm, tt sample 10 | -117.1 to -75.18 dBm |
| active supply current | 6.2 mA or less | 3.395 mA | 3.395 mA | 3.400 mA | |
| power-down supply current at 85 C | 2 uA or less | 0.204 uA, ff_hot_reshigh | 0.205 uA, ff_hot_reshigh | 0.203 uA, ff_hot_reshigh | 0.127 to 0.204 uA |
| wake-up from enable | 2 us or less | 1.140 us, ff_hot_reshigh | 1.093 us, ff_hot_reshigh | 1.086 us, ff_hot_reshigh | 0.761 to 1.140 us |
| common-mode loop phase margin | 60 degrees or more | 65.33 degrees, ff | 65.97 degrees, ff | 68.37 degrees, ff | 65.33 to 73.24 degrees |
| model agreement at tt, model less transistors | within 1 dB | -0.29 dB | -0.18 dB | not run | |
| DSB noise figure, estimate (stretch) | 14 dB or less | 13.73 dB, ff_hot_reshigh | 13.71 dB, ff_hot_reshigh | 13.23 dB, ff_hot_reshigh | 9.49 to 13.73 dB |
| IIP3 on the model (stretch, unmet) | -10 dBm or more | -14.73 dBm, ss | -14.70 dBm, ss | not run | -14.73 to -11.92 dBm |
| common-mode loop error (own row) | within 30 mV | -14.08 mV, ss sample 6 | -16.44 mV, ss sample 9 | -20.59 mV, ss sample 6 | -14.08 to 10.69 mV |
| lower IF output DC (own row) | 0.3 V or more | 0.462 V, ss sample 29 | 0.469 V, ss sample 25 | 0.453 V, ss sample 30 | 0.462 to 0.811 V |
| least tail source-drain voltage (own row) | 0.25 V or more | 0.287 V, ss sample 7 | 0.282 V, ss sample 27 | 0.298 V, ss sample 27 | 0.287 to 0.446 V |
| IF common-mode drift before the lo_only window closes (own row) | within 1 mV | -0.046 mV, ss sample 7 | -0.024 mV, ss sample 27 | -0.023 mV, ss sample 7 | |
| IF common-mode drift before the conv window closes (own row) | within 1 mV | -0.006 mV, ss | -0.006 mV, ss | -0.007 mV, ss | |

Drawing and extracting the four leaves moves the gain by +0.02, +0.01, +0.02, 0.00 and +0.01 dB at
tt, ss, ff, ss_hot and ff_hot_reshigh against the core-only release, inside the 0.3 dB budget, and
`signoff run signoff/fm_top.toml` reads the same gains in its row macro_conv_gain. The offset and
leakage extremes move because every device of the leaves now draws its own mismatch under the
extracted names. The model rows come from the Verilog-A model fitted at each corner to the
extracted macro and to the core's own extraction (the model bench), so the schematic column has
none. The model against a transistor conv run on the same netlist, from the release run:

| corner | transistors, -40 dBm | model, -40 dBm | difference | difference at -30 dBm | model IIP3 |
|---|---|---|---|---|---|
| tt | 15.98 dB | 15.68 dB | -0.29 dB | -0.33 dB | -13.52 dBm |
| ss | 18.11 dB | 18.33 dB | 0.22 dB | 0.22 dB | -14.73 dBm |
| ff | 12.88 dB | 12.72 dB | -0.16 dB | -0.19 dB | -12.82 dBm |
| ss_hot | 12.47 dB | 12.36 dB | -0.11 dB | -0.12 dB | -11.92 dBm |
| ff_hot_reshigh | 14.78 dB | 14.37 dB | -0.41 dB | -0.41 dB | -12.27 dBm |

The stretch row iip3 is unmet at every corner and gates nothing. Transistor two-tone runs of the
extracted macro at tt, with the tones 1, 3 and 6 MHz apart at -40 dBm each, read -12.63, -12.91 and
-12.71 dBm, and the model -13.52, -13.13 and -12.19 dBm, within 1 dB at each spacing (`make
records`, `doc/records.rst`). With the common-mode loop held still the transistors read -11.0 dBm at
1 and at 6 MHz, with equal products, so the loop, which follows the tones' beat, lowers the
intercept by about 2 dB at every spacing but does not set it (design notes, "The intercept and the
common-mode loop").

The datasheet is `doc/datasheet.rst`, with every row at every corner, the port impedances and the
main curves.

## Design

The mixer is a Gilbert cell with current bleeding through a class-A LO amplifier on each side of the
transconductor. Each side's LO stage (a PMOS pair with a PMOS tail and res_high_po loads) returns
its current through an lvt PMOS cascode into the transconductor drain, and its outputs drive that
side's quad pair directly. The transconductor carries 1.01 mA a side, of which 0.85 mA is bled,
so the quad carries 0.163 mA and the IF loads keep a high resistance (`make op` at tt, schematic). A weak LO (-10 dBm available)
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
fm_bias and fm_cmfb. Every block is a hand-written SPICE subcircuit in `cells/`.

## Layout

Each drawn block has its own klayout.db script in `layout/`, sharing the device functions of
`layout/devices.py`; `make layout` writes `build/gds/fm_core.gds` and `build/gds/fm_top.gds`.
`layout/fm_core.py` draws the core (162 x 66.7 um): the transconductor pair and the quad in common
centroid with dummies on the axis, the two LO stages mirrored about it, and the IF loads
interdigitated above the quad. `layout/fm_top.py` places the core and draws the leaves around it
from their own scripts:

| region | block | matching and wiring |
|---|---|---|
| south edge, on the axis | fm_acin (RF) | the two 3 pF MIMs mirrored with their bottom plates on rfp and rfn; gp and gn rise on mirrored metal 3 and metal 4 routes onto the transconductor's gate tracks |
| north edge, on the axis | fm_acin (LO) | the same cell mirrored; lgp and lgn drop onto the core's LO lines |
| north-west | fm_cmfb | the four-unit reference ladder with dummy strips, in R_IF's orientation and size; the OTA pair in common centroid; its loads under the compensation MIM, whose bottom plate (vss) shields them |
| north-east | fm_ifbuf | followers and sinks mirrored about a horizontal line, ifp and ifn equal to the east edge |
| south-west | fm_bias | mirrors side by side in the copied devices' orientation, its three MIMs along the south edge over its resistors |

A channel above the core carries ifp_i and ifn_i to the followers and the sense resistors, a column
on the west carries the bias lines up to fm_cmfb and the core's top lines, and a column on the east
carries vbn_buf and the followers' vdd. The pins are labelled on metal at the edges: rfp and rfn on
the south, lop and lon on the north, ifp and ifn on the east, pd and iref on the west, and vdd and
vss on metal 4 straps that cross the whole macro over the core's bands without metal 4.

![fm_top as drawn](doc/fm_top_layout.png)

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, metal 4 straps |
| rfp, rfn | input | RF, 2.40 GHz, AC-coupled inside |
| lop, lon | input | LO, 2.39 GHz, -10 dBm available from 100 ohm differential, AC-coupled inside |
| ifp, ifn | output | 10 MHz differential IF, drives 2 pF on each pin. In power-down the IF followers stay connected to vdd, so the power-down current holds only with no DC path from ifp and ifn (the 2 pF load) |
| pd | input | power-down, CMOS level, high is off |
| iref | input | 20 uA reference current into the pin (16 to 20 uA), kept on in power-down |

## Views for the integrator

| view | file |
|---|---|
| GDS | `build/gds/fm_top.gds` (`make layout`) |
| LEF abstract | `build/lef/fm_top.lef`, written by Magic from the GDS (`make lef`) |
| SPICE netlist | `cells/fm_top.spice`, which includes its leaves |
| Verilog-A model | `model/fallow_mixer.va` (`make model` compiles it for ngspice) |
| Verilog stub | `cells/fm_top.v`, the ports for a digital netlist |
| xschem symbol | `cells/fm_top.sym`, with the testbench schematic `cells/fm_top_tb.sch` |

`tests/test_views.py` netlists the testbench schematic with xschem and checks that it calls fm_top
with the ports in the order of the subcircuit and of every testbench, and that the Verilog stub has
the same ports.

## Extraction

`signoff run signoff/fm_top.toml` passes DRC in KLayout and Magic, LVS, extraction and the LEF
check on the whole macro, and its row macro_conv_gain (conv with the macro extracted) reads 15.98,
18.11, 12.88 and 12.47 dB at tt, ss, ff and ss_hot. `signoff run signoff/fm_core.toml` still signs
off the core alone. Magic puts 22.7 and 23.0 fF of wiring on csp and csn (the budget is 30 fF),
21.4 to 22.7 fF on each LO output at the quad gates, and 37 to 39 fF on lgp and lgn and 30 to 32 fF
on gp and gn besides the 127 fF of fringe between each coupling MIM's plates (the capacitors of
`build/extracted/fm_top.spice` from `make pex`, summed by net).

signoff's DRC and LVS passed a first cut of fm_bias whose resistor heads had no contact cut, so
`tests/test_layout.py` checks every resistor head of the drawn macro for its licon, and the case
stays in `signoff/pending` as a tool row.

The noise figure is an estimate from `.noise` at the balanced switching point, because ngspice has
no periodic noise analysis, and it gates nothing. The crossings of the specification's ranges that
the corners leave out, and iref at 16 and 24 uA, are recorded in `doc/crossings.rst` (`make
crossings`, 80 runs on the extracted macro and 16 of fm_iq's lodiv); none misses a row. They leave
out iref at 24 uA with ss devices at 1.7 V, 85 C and res and cap high, which fails the gain row, so
the single mixer's reference range stops at 20 uA.

## The I/Q pair (fm_iq)

fm_iq is the second macro: an I/Q pair of the mixer for a low-IF receiver that rejects its image
after the mixer. The synthesizer runs at twice the LO, and a CML divide-by-2 turns LO2 at 4.78 GHz
into I and Q at 2.39 GHz. Two drawn cores share the RF input, and each has its own common-mode loop
and IF followers. Q lags I by 90 degrees at the IF for RF above the LO.

```
 rfp,rfn -- fm_rfin -- gp,gn --+--> fm_core (I) -- ifp_i,ifn_i -- fm_ifbuf -- ifip,ifin
                               +--> fm_core (Q) -- ifp_q,ifn_q -- fm_ifbuf -- ifqp,ifqn
 lo2p,lo2n -- fm_acin -- clkp,clkn -- fm_lodiv -- ip,in -- fm_lobuf -- fm_acin -- lgip,lgin (I core)
                                              \-- qn,qp -- fm_lobuf -- fm_acin -- lgqp,lgqn (Q core)
 one fm_cmfb a core; fm_bias as in fm_top; fm_iqbias for the divider, the buffers and vcm_lo
```

| block | what it is | current at tt |
|---|---|---|
| fm_rfin | fm_acin with 3.6 pF MIMs, for two cores' gates | 0 |
| fm_lodiv | two CML latches in a ring with one crossing, clock pairs of 18 um2, res_high_po loads under pfet headers, one output clamped from power-down until the tail line is up | 0.85 mA |
| fm_lobuf | W 10 pre-driver, then an nmos pair on a tail with an AC-coupled pmos on each output, so the tail current drives the coupled LO stage gates twice | 1.85 mA each |
| fm_iqbias | the tail line vbn_div, the buffers' output gate bias, and a second vcm_lo replica at twice fm_bias's current | 0.31 mA |

The currents are from a copy of the lodiv deck at tt, LO2 applied, with an ammeter in each block's
supply (11.55 mA in all). The Q buffer takes the Q latch's outputs crossed, so the Q LO leads the I LO by 90 degrees at the
stage gates. Both cores are the drawn core's folded extraction (`build/pex/fm_core.spice`), and
every other block is a schematic with estimated wire loads; fm_iq itself is not drawn yet.

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| rfp, rfn | input | RF at 2.40 GHz, shared by both paths, AC-coupled inside |
| lo2p, lo2n | input | LO2 at 4.78 GHz, -10 dBm available from 100 ohm differential, AC-coupled inside |
| ifip, ifin, ifqp, ifqn | output | 10 MHz I and Q, each pin drives 2 pF |
| pd | input | power-down, CMOS level, high is off |
| iref | input | 20 uA into the pin (16 to 24 uA), kept on in power-down |

`signoff run signoff/fm_iq.toml` ends in SIGNOFF PASS. Its rows are the project's own
(`signoff/fm_iq.limits.toml`), because the specification names the pair as later work and gives it
no limits. The figures below are from that run at commit d074f13, on the cores extracted and the
rest schematic. One iq_conv transient (a 100 ns window with RF off for the offsets and leakage,
then RF on at -40 dBm for the gains and phase) took 60 to 70 s at tt alone on one thread, about
twice a single-mixer run, so CI runs 12 samples of it at tt and `make records` runs 30 at tt, ss
and ff. The divider bench lodiv keeps its 30 samples at tt, ss and ff.

| row | limit | worst | range |
|---|---|---|---|
| iq_function_tt, lower path's gain at tt | 8 dB or more | 15.76 dB | |
| iq_conv_gain, lower path's gain | 8 dB or more | 12.63 dB, ff | 12.63 to 17.86 dB |
| iq_gain_imbalance, Q less I, 12 samples at tt | within 0.3 dB | 0.21 dB, sample 5 | -0.12 to 0.21 dB |
| iq_phase_error, at the IF, 12 samples at tt | within 2 degrees | 1.26 degrees, sample 2 | -0.89 to 1.26 degrees |
| iq_image_rejection, 12 samples at tt | 30 dB or more | 37.0 dB, sample 1 | 37.0 to 48.3 dB |
| iq_if_offset, worse path, 12 samples at tt | within 30 mV | -9.08 mV, sample 1 | -9.08 to 7.65 mV |
| iq_lo_leak, 2.39 and 4.78 GHz at the RF port, 12 samples at tt | -50 dBm or less | -80.7 dBm, sample 8 | -89.5 to -80.7 dBm |
| lo_quadrature, at the stage gates, 30 samples at tt, ss and ff | within 2 degrees | -1.11 degrees, ss sample 2 | -1.11 to 0.94 degrees |
| lo_gate_amplitude, weaker path | 350 mV or more | 475 mV, ss_hot | 475 to 569 mV |
| iq_idd at tt | 12 mA or less | 11.46 mA | |
| iq_pd_current at 85 C | 4 uA or less | 0.69 uA, ff_hot_reshigh | 0.42 to 0.69 uA |
| iq_wake_up, LO2 at its DC bias | 2 us or less | 1.00 us, ss | 0.62 to 1.00 us |
| iq_loop_settled | within 1 mV | -0.13 mV, ss | -0.13 to -0.01 mV |

The quadrature error at the stage gates is 0.40, 0.49 and 0.37 degree one sigma at tt, ss and ff
(lodiv, 30 samples each), inside the plan's 0.6 degree for the chain, and at the IF 0.64 degree at tt
(iq_conv, 12 samples), where the two cores' own mismatch adds to it. With LO2 at its DC bias the
divider runs free at 2.51 GHz at tt, 2.37 at ss, 2.87 at ff, 2.68 at ss_hot and 2.20 GHz at
ff_hot_reshigh (iq_wake). The gain of
each path and the LO at the stage gates at every corner, without mismatch:

| corner | gain I and Q (dB) | LO at the stage gates (mV) | RF gate over port | supply (mA) | wake-up (us) |
|---|---|---|---|---|---|
| tt | 15.76 | 569 | 0.842 | 11.46 | 0.75 |
| ss | 17.86 | 483 | 0.855 | 11.10 | 1.00 |
| ff | 12.63 | 514 | 0.826 | 11.69 | 0.62 |
| ss_hot | 12.71 | 477 | 0.862 | 11.34 | 0.77 |
| ff_hot_reshigh | 14.46 | 493 | 0.859 | 11.59 | 0.79 |

The shared coupling keeps the RF gates within 0.4 dB of the single mixer's over the port voltage
(0.893 against 0.933 at tt, the rfin bench). The gain at tt is 0.22 dB below the single macro's
15.98 dB, which is extracted whole. At iref 24 uA every current scales by 1.2, so the pair would draw about 13.8 mA (scaled, not
simulated). The
divider's sensitivity from 4.0 to 5.6 GHz and the mismatch runs at ss and ff are in
`doc/records.rst`, and the crossings of lodiv in `doc/crossings.rst`.

## Use

```
make sim     # conv bench at tt on the extracted macro, prints its figures
make test    # tool tests, then signoff run on every configuration in signoff/
```

Both need only what `.ci/run` checks on the machine (ngspice, OpenVAF, Magic, netgen, KLayout,
xschem, Icarus Verilog, Yosys, signoff and the sky130A PDK under `$PDK_ROOT`) and Python 3 with
its venv module. `make venv` builds `build/venv` with numpy and klayout from PyPI, and every
target puts it first on its path. `make sim` draws the layouts, extracts them and compiles the model
first; `make test` also writes the LEF.

| target | what it does |
|---|---|
| `make layout` | writes `build/gds/fm_core.gds` and `build/gds/fm_top.gds` from their scripts |
| `make pex` | extracts the core and the macro through signoff (LVS first) and folds their fingers into `build/pex/` |
| `make lef` | writes `build/lef/fm_top.lef` with Magic |
| `make picture` | redraws `doc/fm_core_layout.png` and `doc/fm_top_layout.png` with `layout/plot.py` |
| `make model` | compiles `model/fallow_mixer.va` with OpenVAF into `build/model/fallow_mixer.osdi` |
| `make op` | DC operating point of every branch at rest, schematic (add `CORNER=ss` for another corner) |
| `make schematic` | every row's testbench at its corners and samples on the schematic |
| `make offset` | the LO stage's offset run and the IF offset by contributor, schematic |
| `make crossings` | each short testbench of the mixer and of fm_iq at the crossings outside CI, written to `doc/crossings.rst` |
| `make records` | the model's gain against LO and RF power, compression and IIP3 at every corner, transistor points and two-tone runs at tt, fm_iq's divider sensitivity and its iq_conv mismatch runs at tt, ss and ff, written to `doc/records.rst` |
| `make ports` | the port impedances at every corner on the extracted macro, written to `doc/datasheet_ports.rst` |
| `make plots` | the datasheet's curves in `doc/`, from the records and the release run, in a venv with matplotlib |

`make picture` and the last seven are not run by CI; `JOBS=N` sets how many simulations run at once.
Run logs land in `build/`.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: runs every testbench at its corners and samples and judges each row, with DRC, LVS, extraction and the LEF check. Only SIGNOFF PASS, its last line, is signed off |
| ngspice | simulation, one thread a run |
| OpenVAF | compiles the Verilog-A model for ngspice's OSDI loader |
| Magic and netgen | DRC, LVS and extraction through signoff, and the LEF |
| KLayout and its Python module | DRC through signoff, the layout scripts and their pictures |
| xschem, Icarus Verilog, Yosys | the symbol's and the Verilog stub's test |
| Python 3 with numpy | tone extraction, bench figures, the fits and the finger folding in `tools/`, with tests in `tests/` |
| matplotlib | the datasheet's plots only (`make plots`, not CI) |
| sky130A PDK under `$PDK_ROOT` | device models and rules |
| make | drives the flow |

`.ci/run` installs make and Python's venv from apt where missing, checks the machine's tools,
builds the venv with `make venv`, runs `make sim` and then `make test`, and prints its wall and CPU
time.

The design notes in `doc/design_notes.rst` keep each design failure with its cause and fix, and
`doc/design_review.rst` holds the review table.
