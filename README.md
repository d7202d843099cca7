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
run whose last line is SIGNOFF PASS is signed off. The modulator (`signoff/waitune.toml`)
currently ends SIGNOFF OPEN, with every unmet or unbuilt item listed in `signoff/pending`;
the drawn first integrator (`signoff/wt_int1.toml`) ends SIGNOFF PASS.

## Results

The first integrator is drawn, and every bench that instantiates wt_int1 simulates its
extracted netlist; the view column says which figures come from it. The other figures
are from the schematic (transistors, kit models, estimated wire loads), because those
benches build their circuit from the cells (gm_lin, the loop benches of the other blocks)
or do not contain int1. All come from the whole sign-off of commit e3b5975 (`.ci/run` on
a clean clone, SIGNOFF OPEN); "run" names the bench of `signoff/waitune.toml`.

| row | limit | worst figure | at | range over corners or samples | run | view | status |
|---|---|---|---|---|---|---|---|
| sine_gain | -0.5 to +0.5 dB | +0.13 dB | tt | | sine | extracted int1 | met |
| ones_fraction | 0.61 to 0.64 | 0.629 | tt | 0.625 to 0.629 | ones | extracted int1 | met |
| ones_fraction_neg | 0.36 to 0.39 | 0.371 | tt | 0.371 at every corner | ones | extracted int1 | met |
| power | at most 5.4 mW | 5.38 mW | tt | vdd 5.22, vrefp 0.15, vcm 0.00 mW; vrefn absorbs 0.10 | ones | extracted int1 | met |
| pm_ota | at least 55 deg | 57.1 deg | ff_cold | 57.1 to 65.8 | ota_loop | extracted int1 (int2 schematic) | met |
| pm_cm | at least 55 deg | 64.6 deg | ss_hot | 64.6 to 73.7 | cm_loop | extracted int1 | met |
| pm_cmfb | at least 55 deg | 76.2 deg | ff_cold | 76.2 to 82.2 | cmfb_loop | schematic | met |
| pm_vc_buffer | at least 55 deg | 64.4 deg | ff_cold | 64.4 to 73.9 | vc_buffer | schematic | met |
| drain_loop_pm (project row) | at least 55 deg | 87.3 deg | ss_hot | 87.3 to 87.8 | drain_loop | schematic | met |
| tune_loop_pm (project row) | at least 55 deg | 57.6 deg | ff_cold | 57.6 to 77.0 | tune_loop | schematic | met |
| dac_settle_tau (project row) | at most 0.5 ns | 0.275 ns | ss_cold | 0.163 to 0.275 | dac_settle | schematic | met |
| dead_state_recovery (project row) | at most 3 us | 1.69 us | ff_cold | 1.19 at ss_cold | dead_state | extracted int1 | met |
| startup | at most 50 us | 14.8 us | ss_cold | 3.59 to 14.8 | startup | extracted int1 | met |
| ugf | -4 to +4 % | +0.98 % | ss_cold | -0.94 to +0.98, dac toggling | ugf | extracted int1 | met |
| ugf_mismatch | -4 to +4 % | -2.13 % | tt sample 6 | -2.13 to +2.10 (16 samples) | ugf | extracted int1 | met |
| gm_linearity | at most 0.5 % | 4.65 % | ff_cold | 1.98 to 4.65, dac idle | gm_lin | schematic | open |
| gm_linearity_mismatch | at most 0.5 % | 6.24 % | ff_cold sample 8 | 1.79 to 6.24 (32 samples) | gm_lin | schematic | open |
| noise | at most 70 uVrms | 153 uVrms | ff_cold, 85 C | 101 to 153; 123 at tt | noise | extracted int1, an estimate from .noise | open |
| sndr, model_agreement | | | | | | | not built (model) |
| logic_bench, logic_reset, flow_* | | | | | | | not built (logic) |

The drawn block's own configuration, `signoff/wt_int1.toml`, ended SIGNOFF PASS in the
same run: DRC and LVS clean, 139,850 um2 (row area, at most 150,000), and 232 fF of wiring
on each summing node (row summing_node_wiring, at most 680 fF, 5 % of C1; extracted).
Its planted layout fault is caught by LVS. The circuit's planted fault, the OTA's nulling
resistor at a tenth, was not caught in that run, because only int2's OTA took wt_ota's
default value. The defaults are now int1's values and the layout reads them from the
schematic, so the fault reaches the drawn int1, where pm_ota falls to 44.3 degrees at
ff_cold and 46.9 at tt (ota_loop on a patched copy, extracted). It has not been through a
whole sign-off since.

Against the last sign-off on the schematic (8481168) the extracted figures moved little:
noise 101.5 to 152.9 against 101 to 153 uVrms, ugf -0.94 to +0.98 against +0.09 to
+1.09 %, pm_cm 64.6 to 73.7 against 64.8 to 73.6 degrees, power 5.38 against 5.34 mW.
pm_ota needed int1's own compensation (design notes, layout). gm_lin judges the input
cell with the dac lines idle; with the dac cell resting on the references the cell is far
less linear (design notes, tuning loop). The best figures of the attempts that were taken
back (design notes, integration) were gm_linearity 0.69 to 1.14 % and noise 52 to 76
uVrms; they broke the power row, the tuning accuracy or the sign-off's run time.

doc/sine_tt.png, made by `make plot` (scripts/plot_sine.py) from the sine run of the
sign-off of 8481168 (schematic), shows the states and a 64-sample average of the bit
stream against the input.

## Layout

The first integrator is drawn: `layout/wt_int1.py` (klayout.db, run by `make layout`)
places and wires the kit's devices from their layers and writes build/gds/wt_int1.gds,
which is built, never committed. The OTA's compensation and output sinks are drawn with the
sizes of the schematic (int1's xota over wt_ota's defaults), so one edit changes both.
`signoff/wt_int1.toml` judges the drawn block: zero DRC errors in the kit's KLayout deck
and in Magic's full rules, an LVS match by Magic and netgen, the extraction, its own row
and its planted fault. Every bench that instantiates wt_int1 then simulates the extracted
netlist (capacitance only, as Magic extracts it).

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

## Model

The model (`model/waitune_model.sv`) is a real-number SystemVerilog description of the
loop as designed. Each integrator integrates its cell current onto its capacitance, less
a leak (summing-node conductance over OTA gain), and clips at its OTA's saturated swing.
The cell current is a cubic in the cell's input for each resting dac state, fitted to the
cell's dI/dV. The comparator decides on the rising edge on x2 less the k0 step of the dac
state, with its offset, and each dac current follows the retimed bit after its measured
path delay. x1 is the integrator's charge over C1 plus a decaying kick at each dac step,
the part of the step that reaches the OTA's output through C1 before its second stage
responds. Input-referred noise from .noise is added as white noise in the band, drawn
from a fixed seed. `model/model_tb.sv` runs the model with `rtl/waitune_logic.sv` in
Icarus.

| parameter | block run (benches/model.py, at the corner) |
|---|---|
| tuned VC2 - VC1, vtop and vgc | model_tuning.sp, the tuning loop's transient; the other decks hold these values |
| cell cubics, int1 and int2 | model_blocks.sp, dc sweeps of each cell with its fold, dac resting in each state |
| C1, C2 | model_blocks.sp, one MIM unit of each at 10 MHz, times the units of the level |
| OTA gain and swing, summing-node conductance | model_blocks.sp, open-loop and overdriven dc sweeps |
| dac and return path delay | model_blocks.sp, a short transient of the retiming flop, switches and quad gates, and the cell current's phase at 10 MHz |
| x1's kick at a dac step | model_kick.sp, the extracted int1 with its OTA and int2's load, dac lines toggling every cycle |
| k0 step, offset, sense | model_comparator.sp, two threshold ramps |
| noise | noise.sp at the tuned value, at the corner's temperature |

The model bench prints `sndr_db` from a Blackman-Harris FFT of 65536 bits with a -6 dBFS
tone on bin 123 (60.06 kHz), over bins 5 to 512 (250 kHz). The ones and sine benches run
the model at their own corner with their own block runs, at the tuned values of their own
transistor run and without noise (devices are silent in a transient), and print
model_delta and the swing comparisons.

## Logic

`rtl/waitune_logic.sv` holds the retiming flop on the falling clock edge, which drives
dout and the two dac line enables, and the dc self-test counter on the rising edge.
`make logic` synthesises it on sky130_fd_sc_hd at tt_025C_1v80 with the hierarchy kept
(4 cells for the flop, 124 for the counter) into build/logic and runs its two benches.
The flop's gates are committed as kit cells (`cells/wt_retime_flop.spice`, generated by
`scripts/gates_spice.py`, `make retime-cell`), which wt_retime places in front of its
hand-sized drivers, so every whole-modulator bench simulates the synthesised flop.

| port | direction | function |
|---|---|---|
| clk | in | modulator clock |
| rst | in | synchronous reset, active high |
| q | in | comparator decision, captured on the falling edge |
| start | in | taken on a rising edge while busy is low |
| dout, line_p, line_n | out | retimed bit and the two dac line enables (line_n = not line_p) |
| busy | out | high for exactly 288 cycles after start (32 settling, 256 counted) |
| count[8:0] | out | ones of dout over the counted cycles, held until the next window ends |

| bench | judges |
|---|---|
| logic_reset | RTL and gates from power-up, q unknown during reset: unknown_outputs |
| logic_bench | self-checking, around the model, RTL and gates: failures |
| ones (selftest_count) | the gate-level counter replayed in Icarus from the run's own clk and dout crossings, against the bench's own count: count_error |
| flow | the stock OpenROAD flow (`flow/run.py`, `make flow`), routed and timed at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate and the kit's max and min RC: setup_slack_ns, hold_slack_ns, violations |

The counter only observes clk and dout, so the ones bench replays them into it after the
transistor run rather than running it through d_cosim, which doubled the run's CPU time.
The counter is therefore not part of the transistor run.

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
| wt_int1 | the first integrator, drawn by `layout/wt_int1.py`; its schematic is what LVS matches |
| wt_int2, waitune | levels, included by the benches; wt_int2 holds the start-up pull on its summing nodes |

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

Set-up on a fresh machine needs ngspice 45, Magic, netgen, KLayout, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`,
Python 3 with klayout.db (`$PYTHON_EXE` where set) and `signoff`; the make targets install
numpy, matplotlib and pytest with pip first, and `.ci/run` installs the klayout package
when no Python at hand has it, and Icarus from Debian's packages when it is missing.

| command | what it does |
|---|---|
| `make` | the whole modulator on transistors at typical: ones and sine; a row that `signoff/pending` lists as not built does not stop it, any other open row or a failed run does |
| `make layout` | build/gds/wt_int1.gds from `layout/wt_int1.py` |
| `make test` | what CI runs: the layout, the logic, the measurement tests, `signoff/pending`, then `signoff run` on `signoff/wt_int1.toml` and on `signoff/waitune.toml` |
| `make model` | the comparator and model benches at tt (`CORNER=ss_cold` and so on for others) |
| `make logic`, `make flow` | synthesis, the reset test and the logic bench; the OpenROAD flow into build/flow |
| `make crossings` | each block's shortest bench at the crossings of `benches/crossings.toml` |
| `make vth`, `make plot`, `make layout-plot` | the headroom thresholds; doc/sine_tt.png from the last sign-off; doc/wt_int1.png from the GDS |
| `make datasheet` | doc/datasheet.md and its plots (scripts/datasheet.py, prose in doc/datasheet_template.md) from the whole sign-off in build/signoff/waitune, or from `SIGNOFF_RUN=folder` |

`.ci/run` (so `make test`) ran on a clean clone of commit e3b5975 with an empty HOME, on a
quiet machine with eight cores: 31.8 min of wall time and 123.8 CPU-minutes (user 7395 s,
system 34 s, /usr/bin/time), exit 0, SIGNOFF PASS for wt_int1 and SIGNOFF OPEN for the
modulator. That is within the sign-off's budget of 150 CPU-minutes; on a 2-core machine
the same work takes about an hour. The sign-off runs at most four simulations at a time.
The run before it, of commit 6a3a858 with eight at a time and the same figures, took
23.6 min and 156.1 CPU-minutes (user 9320 s, system 47 s), over the budget: eight runs at
a time cost each run about 14 % more CPU (design notes, simulation cost).

CPU time of each bench in the sign-off of e3b5975, from the start and end of each run's
files (signoff runs one ngspice per run, on one thread):

| bench | runs | CPU-minutes a run | CPU-minutes |
|---|---|---|---|
| gm_lin | 36 | 0.88 | 31.7 |
| ugf | 20 | 1.21 | 24.2 |
| ones | 4 | 5.50 | 22.0 |
| startup | 4 | 5.32 | 21.3 |
| sine | 1 | 4.86 | 4.9 |
| tune_loop | 4 | 0.88 | 3.5 |
| ota_loop | 4 | 0.69 | 2.8 |
| dead_state | 2 | 1.21 | 2.4 |
| noise, cm_loop | 4 each | 0.55 | 4.4 |
| drain_loop | 4 | 0.49 | 2.0 |
| dac_settle | 4 | 0.30 | 1.2 |
| cmfb_loop, vc_buffer | 4 each | under 0.02 | under 0.1 |

The benches that instantiate the drawn wt_int1 cost more than on the schematic, because
its extracted netlist has 105 transistors where the schematic evaluated about 55: ones
took 5.5 CPU-minutes a run, against 4.3 in the last sign-off on the schematic. The planted
faults, wt_int1's configuration, the layout and the tests take the rest. `make` (ones and sine at tt) ran to completion on a clean
clone of commit 459cd91 (the cells of 8481168) with an empty HOME in 4.6 min (8.8
CPU-minutes), leaving the rows not built yet open and exiting 0; it was not rerun on the
drawn cell.

## Open items

`signoff/pending` lists every row not met yet with its best figure, every crossing
finding, and every row, cell and planted fault not built yet. CI prints it.
