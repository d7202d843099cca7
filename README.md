# Waitune

Waitune is a second-order, 1-bit, continuous-time delta-sigma modulator for the baseband
of a low-IF receiver on SKY130. It samples at 32 MHz for a 250 kHz band (OSR 64), runs from
1.7 to 1.9 V over -20 to 85 C, and is not trimmed. Every loop resistor is a tunable
floating transconductor: a cross-coupled nfet_01v8_lvt quad whose transconductance is
2K(VC2 - VC1). A master tuning loop servoes VC2 until a replica quad matches a
switched-capacitor resistor, so the first integrator's unity-gain frequency rests on a
capacitor ratio and the clock.

```
 inp/inn ─►[input quad]─┐                       ┌─►[2 int2 quads]─┐
                        ├─►[folded cascodes]─► S1 ─[OTA + C1]─ x1 ─┤                 ├─►[folded cascodes]─► S2 ─[OTA + C2]─ x2 ─►[StrongARM + k0 pair]─►[retime, clk fall]─┬─► dout
 dac1 ──►[2 dac quads]──┘   S1 cm loop          │ dac2 ─►[2 int2 quads]─┘   S2 cm loop                                    ▲ dac2 lines         │
   ▲                                                                                                                                                     │
   └────────────── PMOS switches: vrefp/vrefn onto dac1 and dac2 ◄────────────────────────────────────────────────────────────────────────────────────────┘
 [tuning: chopped replica quad vs SC resistor on phi1/phi2] ─► vc2ref ─►[VC2 buffer]─► every quad's VC2;  replica drain loop ─► vtop (all top sources)
 [bias: constant-gm, start-up] ─► 5 uA currents, vc1ref ─►[VC1 buffer]─► every quad's VC1;  vsum, vcm2
```

The sign-off tool `signoff` is required to judge the design (`signoff help`). Only a
run whose last line is SIGNOFF PASS is signed off; this design currently ends SIGNOFF
OPEN, with every unmet or unbuilt item listed in `signoff/pending`.

## Results

Every figure below is from the schematic (transistors, kit models, estimated wire loads);
nothing is drawn or extracted yet. All come from the whole sign-off of commit 8481168
(`.ci/run` on a clean clone, SIGNOFF OPEN), whose cells and benches this commit keeps;
"run" names the bench of `signoff/waitune.toml`. The crossing figures are from
`make crossings` runs of the same cells (see Crossings).

| row | limit | worst figure | at | range over corners or samples | run | status |
|---|---|---|---|---|---|---|
| sine_gain | -0.5 to +0.5 dB | +0.13 dB | tt | | sine | met |
| ones_fraction | 0.61 to 0.64 | 0.629 | tt | 0.625 to 0.629 | ones | met |
| ones_fraction_neg | 0.36 to 0.39 | 0.371 | tt | 0.371 to 0.375 | ones | met |
| power | at most 5.4 mW | 5.34 mW | tt | vdd 5.19, vrefp 0.15, vcm 0.00 mW; vrefn absorbs 0.10 | ones | met |
| pm_ota | at least 55 deg | 60.1 deg | ff_cold | 60.1 to 67.6 | ota_loop | met |
| pm_cm | at least 55 deg | 64.8 deg | ss_hot | 64.8 to 73.6 | cm_loop | met |
| pm_cmfb | at least 55 deg | 76.5 deg | ff_cold | 76.5 to 83.6 | cmfb_loop | met |
| pm_vc_buffer | at least 55 deg | 64.4 deg | ff_cold | 64.4 to 73.9 | vc_buffer | met |
| drain_loop_pm (project row) | at least 55 deg | 87.3 deg | ss_hot | 87.3 to 87.8 | drain_loop | met |
| tune_loop_pm (project row) | at least 55 deg | 57.6 deg | ff_cold | 57.6 to 77.0 | tune_loop | met |
| dac_settle_tau (project row) | at most 0.5 ns | 0.275 ns | ss_cold | 0.163 to 0.275 | dac_settle | met |
| dead_state_recovery (project row) | at most 3 us | 1.97 us | ff_cold | 1.19 at ss_cold | dead_state | met |
| startup | at most 50 us | 13.9 us | ss_cold | 4.03 to 13.9 | startup | met |
| ugf | -4 to +4 % | +1.09 % | ss_cold | +0.09 to +1.09, dac toggling | ugf | met |
| ugf_mismatch | -4 to +4 % | +2.98 % | ff_cold sample 4 | -1.83 to +2.98 (16 samples) | ugf | met |
| gm_linearity | at most 0.5 % | 4.65 % | ff_cold | 1.98 to 4.65, dac idle | gm_lin | open |
| gm_linearity_mismatch | at most 0.5 % | 6.24 % | ff_cold sample 8 | 1.79 to 6.24 (32 samples) | gm_lin | open |
| noise | at most 70 uVrms | 153 uVrms | ff_cold, 85 C | 101 to 153; 123 at tt | noise | open |
| sndr, model_agreement | | | | | | not built (model) |
| logic_bench, logic_reset, flow_* | | | | | | not built (logic) |

The planted fault (the OTA's nulling resistor at a tenth) is caught by pm_ota at every
corner: 44.1 to 51.7 degrees in the same run. gm_lin judges the input cell with the dac
lines idle; with the dac cell resting on the references the cell is far less linear
(design notes, tuning loop). int1's larger cascode current and the lower Cs that closed
the ugf rows cost noise: 138.7 uVrms at ff_cold in the sign-off before them (fa12a8d)
against 153.4 now. The best figures of the attempts that were taken back (design notes,
integration) were gm_linearity 0.69 to 1.14 % and noise 52 to 76 uVrms; they broke the
power row, the tuning accuracy or the sign-off's run time.

doc/sine_tt.png, made by `make plot` (scripts/plot_sine.py) from the sine run of that
sign-off, shows the states and a 64-sample average of the bit stream against the input.

## Layout

The first integrator is drawn: `layout/wt_int1.py` (klayout.db, run by `make layout`)
places and wires the kit's devices from their layers and writes build/gds/wt_int1.gds,
which is built, never committed. `signoff/wt_int1.toml` judges the drawn block: zero DRC
errors in the kit's KLayout deck and in Magic's full rules, an LVS match by Magic and
netgen, the extraction, its own row and its planted fault. Every bench that instantiates
wt_int1 then simulates the extracted netlist (capacitance only, as Magic extracts it).

![wt_int1 layout](doc/wt_int1.png)

doc/wt_int1.png is made by `make layout-plot` (scripts/plot_layout.py). Three quad rows
sit at the lower left, the fold and the cm loop above them, the metal 3 spines in the
middle, the OTA on the right and C1 at the upper right.

| item | drawn |
|---|---|
| area | 139,850 um2 (372 by 376 um), C1 included |
| devices | 105 transistors, 23 resistor segments, 28 MIM units (16 of C1, 8 dummies, 4 in the OTA) |
| wiring capacitance | 3.66 pF in all; summing nodes 232 fF a side (row summing_node_wiring, at most 680 fF), outputs 317 fF a side |
| across C1 | 146 fF a side (1.1 % of C1), metal 4 over metal 3 that Magic counts even across capm |
| quads | four devices as two fingers each, ABCD DCBA on one diffusion, a shorted dummy at each end, a tap ring per quad |
| fold | top sources ABBA twice and cascodes ABBA, on islands of two fingers, a well tap beside each top-source island |
| cm loop sense | the sense pair and its vsum device in common centroid (8 fingers), dummies at the ends |
| OTA input pair | AABBBBAA with the tail on the outer strips, tail dummies, its own tap ring |
| C1 | columns P N N P of four 29 um units, both sides interleaved, a dummy column on vss at each end |
| VC1, VC2 | 3 um metal 2 tracks, 4 um metal 3 spines; quad source straps 2 um wide |
| ports | every port labelled on metal 3, in the top cell |

The drawn block ends SIGNOFF PASS in its own configuration. Its planted fault
(`tests/faults/quad_strips_swapped.patch`, the mirrored half of every quad with its drain
strips swapped) fails LVS. The layout's failures and how they were mended, including the
compensation retuned for the drawn load, are in the design notes (layout). The floorplan
leaves about a quarter of the area empty, right of the OTA rows and under C1, because the
rows are stacked in two columns of very different widths.

## Loop

| quantity | value |
|---|---|
| int1, input and dac | 0.216/Ts (G1 = 94 uS, C1 = 13.6 pF a side, f_u1 = 1.10 MHz) |
| int2, from x1 and from the dac | 0.75/Ts and 0.375/Ts (two w=2 quads each, C2 = 1.0 pF a side) |
| excess loop delay | Ts/2, fixed by the retiming flop on the falling clock edge |
| k0 (comparator second pair) | 0.16 V against a 0.5 V dac line swing (r = 0.32) |
| full scale | 1 V peak differential (dac cell: two quads on +-0.25 V gate lines) |
| Cs, tuning | 1.39 pF a side, 5.4 % under G1/(2 fs): int1's fold keeps more of its signal than the replica's |

## Ports of `waitune`

| port | direction | level |
|---|---|---|
| inp, inn | in | vcm +- 0.25 V at -6 dBFS |
| vcm | in | 1.20 V |
| vrefp, vrefn | in | 1.45 V, 0.95 V |
| clk | in | 32 MHz, 50 % duty; comparator on the rising edge |
| phi1, phi2 | in | non-overlapping phases at 32 MHz for the SC resistor |
| dout | out | bit stream, changes after the falling clk edge |
| vdd, vss | supply | 1.7 to 1.9 V |

## Blocks

| cell | contents |
|---|---|
| wt_quad | four nfet_01v8_lvt, w=16 l=8 in int1 and the replica, w=2 l=8 in int2 |
| wt_fold | degenerated PMOS top sources and PMOS cascodes from the quad drains to a summing node |
| wt_cmloop | summing-node common-mode loop: sense pair, trimmed sinks, base sinks |
| wt_ota | two-stage Miller OTA, resistive-sense CMFB |
| wt_vcbuf | error amplifier and NMOS pass sink for VC1 and VC2 |
| wt_tune | chopped replica unit, SC resistor, tuning amplifier, VC2 clamp |
| wt_dloop | drain loop amplifier: holds the replica drains' average at vat, sets vtop |
| wt_bias | constant-gm reference with start-up, vc1ref, vsum, vcm2 |
| wt_comp | StrongARM with the k0 pair, NOR latch |
| wt_retime | kit flop on the falling edge, matched line drivers |
| wt_dacsw | four PMOS reference switches for one dac cell |
| wt_int1, wt_int2, waitune | levels, included by the benches; wt_int2 holds the start-up pull on its summing nodes |

The return path is a folded cascode, not the level-shifted mirror first planned. The
reasons are in `doc/design_notes.md`; the review of the plan is in
`doc/design_review.rst`.

## Headroom

Thresholds from `make vth` (bench vth, schematic), nfet_01v8_lvt at w=16 l=8 and
pfet_01v8_lvt at w=24 l=0.5:

| corner | nfet_01v8_lvt, V | pfet_01v8_lvt, V |
|---|---|---|
| tt (1.8 V, 27 C) | 0.427 | 0.427 |
| ss_cold (1.7 V, -20 C) | 0.485 | 0.623 |
| ss_hot (1.7 V, 85 C) | 0.397 | 0.406 |
| ff_cold (1.9 V, -20 C) | 0.448 | 0.425 |

The quad's lowest overdrive is vcm - 0.25 V - VC2 - Vt(VSB = VC2). The quad drains sit
0.55 V below vdd (the drain loop's target), so a quad device stays saturated down to
vdd = 1.7 V at ss_cold. The PMOS top sources need 0.2 V across their degeneration plus
their own saturation voltage inside that 0.55 V, which is why every PMOS in the signal
path is an lvt device.

## Crossings

The sign-off corners pair slow process with low supply and fast process with high supply
and cold. `make crossings` runs each block's shortest bench at the crossings that the
specification's ranges also allow (`benches/crossings.toml`), outside CI. Every figure
below is from one such run of this commit's cells (signoff sim, one corner a run; pm_cmfb
from a run of cmfb_loop alone after its OTAs took the levels' values). ugf, pm_ota, pm_cm
and dead_state_recovery run the extracted first integrator, the others the schematic.

| row | ss_cold_1v9 | ff_hot_1v7 | ss_cold_rc_low | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| process, vdd, temp | ss, 1.9 V, -20 C | ff, 1.7 V, 85 C | ss, 1.7 V, -20 C | ss, 1.7 V, 85 C | ff, 1.9 V, -20 C |
| res and cap | high | low | low | low | high |
| pm_ota, deg | 65.8 | 57.9 | 56.0 | 56.8 | 66.4 |
| pm_cm, deg | 75.0 | 57.8 | 62.0 | **54.2** | 76.7 |
| pm_cmfb, deg | 82.2 | 73.8 | 76.0 | 73.4 | 82.9 |
| pm_vc_buffer, deg | 74.5 | 61.5 | 59.1 | 57.2 | 77.4 |
| drain_loop_pm, deg | 88.3 | 86.3 | 87.7 | 87.5 | 89.0 |
| tune_loop_pm, deg | 69.5 | 75.4 | 63.5 | 76.1 | 68.7 |
| dac_settle_tau, ns | 0.30 | 0.17 | 0.27 | 0.24 | 0.16 |
| ugf, % (dac toggling) | +0.94 | -0.15 | -0.32 | -0.83 | **-18.8** |
| gm_linearity, % | **3.81** | **4.66** | **5.03** | **2.83** | **5.37** |
| dead_state_recovery, us | 1.59 | 0.75 | 1.06 | **4.44** | 1.63 |

Bold figures miss their limits. Four findings stay open in `signoff/pending`:

- gm_linearity, open at every sign-off corner, reaches 5.37 % at ff_cold_rc_high.
- pm_cm reads 54.2 degrees at ss_hot_rc_low.
- dead_state at ss_hot_rc_low: the loop leaves the stuck state and toggles, but int1's
  summing-node common mode comes back within 50 mV of vsum only after 4.44 us.
- ugf at ff_cold_rc_high: int1's OTA, with the larger Miller capacitor that pm_ota needs
  at ff_cold once drawn, no longer holds its summing nodes through the dac's current
  steps (design notes, layout). With int2's compensation the same crossing read +0.3 %.

The pm_cm and dead_state findings came with int1's cm loop at 1.5 times its earlier scale
(s 3.3 to 5.0), which carries the cascodes' extra 40 uA a side: more loop gain, and more
base-sink current that follows the bias (design notes, crossings). Before that change pm_cm
read 66.0 degrees and dead_state 0.84 us there (schematic). pm_cmfb runs int1's OTA with
its own compensation and int2's with its eight output units; until this commit the bench
gave both OTAs the default values.

## Running

Set-up on a fresh machine needs ngspice 45, Magic, netgen, KLayout, the sky130A kit under
`$PDK_ROOT`, Python 3 with klayout.db (`$PYTHON_EXE` where set) and `signoff`; the make
targets install numpy, matplotlib and pytest with pip first, and `.ci/run` installs the
klayout package when no Python at hand has it.

| command | what it does |
|---|---|
| `make` | the whole modulator on transistors at typical: ones and sine; a row that `signoff/pending` lists as not built does not stop it, any other open row or a failed run does |
| `make layout` | build/gds/wt_int1.gds from `layout/wt_int1.py` |
| `make test` | what CI runs: the layout, the measurement tests, `signoff/pending`, then `signoff run` on `signoff/wt_int1.toml` and on `signoff/waitune.toml` |
| `make crossings` | each block's shortest bench at the crossings of `benches/crossings.toml` |
| `make vth`, `make plot`, `make layout-plot` | the headroom thresholds; doc/sine_tt.png from the last sign-off; doc/wt_int1.png from the GDS |

`.ci/run` (so `make test`) ran on a clean clone of commit 8481168 with an empty HOME,
on a quiet machine with eight cores: 17.7 min of wall time and 124.8 CPU-minutes (user
7452 s, system 34 s, /usr/bin/time), exit 0, SIGNOFF OPEN. That is within the sign-off's
budget of 150 CPU-minutes; on a 2-core machine the same work takes a little over an hour.
Two earlier commits of the same session ran it the same way: 8ece3a9 in 15.8 min (112.8
CPU-minutes) and fa12a8d in 17.5 min (122.6). The commits after 8481168 change only
documents, `signoff/pending`'s wording and one comment line in wt_cmloop.

Single runs at tt, timed eight at a time on the same machine with nothing else running
(signoff sim, one bench a run, the cells of b9cd327 and the ugf bench of 8ece3a9), and the
sign-off's run count:

| bench | runs | CPU-minutes a run | CPU-minutes |
|---|---|---|---|
| gm_lin | 36 | 1.1 | about 39 |
| ugf | 20 | 1.0 to 1.25 | about 25 (the whole bench took 25.0) |
| ones | 4 | 4.3 | about 17 |
| startup | 4 | 4.2 | about 17 |
| sine | 1 | 4.1 | 4.1 |
| tune_loop | 4 | 1.0 | about 4 |
| noise, cm_loop, drain_loop | 4 each | 0.5 | about 6 |
| dead_state | 2 | 1.2 | 2.4 |
| dac_settle | 4 | 0.35 | 1.4 |
| ota_loop, cmfb_loop, vc_buffer, fault | 4 each | under 0.03 | under 1 |

The earlier estimate of about 240 CPU-minutes came from runs timed on a machine shared
with up to 30 other simulations (design notes, simulation cost). `make` (ones and sine at
tt) ran to completion on a clean clone of commit 459cd91 (the cells of 8481168) with an
empty HOME in 4.6 min (8.8 CPU-minutes), leaving the rows not built yet open and exiting 0.

## Open items

`signoff/pending` lists every row not met yet with its best figure, and every row, cell
and planted fault not built yet. CI prints it.
