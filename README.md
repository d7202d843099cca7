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
nothing is drawn or extracted yet. All come from the whole sign-off of commit 8ece3a9
(`.ci/run` on a clean clone, SIGNOFF OPEN), whose cells and benches this commit keeps;
"run" names the bench of `signoff/waitune.toml`. The dead_state figures at the crossings
are from `make crossings` runs (see Crossings).

| row | limit | worst figure | at | range over corners or samples | run | status |
|---|---|---|---|---|---|---|
| sine_gain | -0.5 to +0.5 dB | -0.014 dB | tt | | sine | met |
| ones_fraction | 0.61 to 0.64 | 0.621 | ss_cold | 0.621 to 0.625 | ones | met |
| ones_fraction_neg | 0.36 to 0.39 | 0.371 | tt | 0.371 to 0.375 | ones | met |
| power | at most 5.4 mW | 5.12 mW | tt | vdd 4.97, vrefp 0.15, vcm 0.00 mW; vrefn absorbs 0.10 | ones | met |
| pm_ota | at least 55 deg | 60.1 deg | ff_cold | 60.1 to 67.6 | ota_loop | met |
| pm_cm | at least 55 deg | 68.3 deg | ss_hot | 68.3 to 73.6 | cm_loop | met |
| pm_cmfb | at least 55 deg | 76.5 deg | ff_cold | 76.5 to 83.6 | cmfb_loop | met |
| pm_vc_buffer | at least 55 deg | 64.4 deg | ff_cold | 64.4 to 73.9 | vc_buffer | met |
| drain_loop_pm (project row) | at least 55 deg | 87.2 deg | ss_hot | 87.2 to 87.7 | drain_loop | met |
| tune_loop_pm (project row) | at least 55 deg | 61.7 deg | ff_cold | 61.7 to 77.9 | tune_loop | met |
| dac_settle_tau (project row) | at most 0.5 ns | 0.275 ns | ss_cold | 0.163 to 0.275 | dac_settle | met |
| dead_state_recovery (project row) | at most 3 us | 1.31 us | ff_cold | 1.19 at ss_cold; 0.75 to 1.50 at the five crossings | dead_state | met |
| startup | at most 50 us | 18.4 us | ss_cold | 4.28 to 18.4 | startup | met |
| ugf | -4 to +4 % | +3.86 % | tt | -2.80 to +3.86, dac toggling | ugf | met |
| ugf_mismatch | -4 to +4 % | +7.66 % | tt sample 4 | -1.72 to +7.66 (16 samples, 10 outside) | ugf | open |
| gm_linearity | at most 0.5 % | 4.79 % | ff_cold | 2.64 to 4.79, dac idle | gm_lin | open |
| gm_linearity_mismatch | at most 0.5 % | 8.82 % | ss_cold sample 8 | 2.32 to 8.82 (32 samples) | gm_lin | open |
| noise | at most 70 uVrms | 138 uVrms | ff_cold, 85 C | 95.4 to 138; 112.9 at tt | noise | open |
| sndr, model_agreement | | | | | | not built (model) |
| logic_bench, logic_reset, flow_* | | | | | | not built (logic) |

The planted fault (the OTA's nulling resistor at a tenth) is caught by pm_ota at every
corner: 44.1 to 51.7 degrees in the same run. gm_lin judges the input cell with the dac
lines idle; with the dac cell resting on the references the cell is far less linear
(design notes, tuning loop). The best figures of the attempts that were taken back
(design notes, integration) were gm_linearity 0.69 to 1.14 % and noise 52 to 76 uVrms;
they broke the power row, the tuning accuracy or the sign-off's run time.

doc/sine_tt.png, made by `make plot` (scripts/plot_sine.py) from the sine run of that
sign-off, shows the states and a 64-sample average of the bit stream against the input.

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
below is from one such run (signoff sim, one corner a run, schematic) of this commit's
cells; tune_loop ran in a second run, dead_state in a third after int2's base sinks
changed (the only cell change since, and dead_state is the only one of these benches that
holds int2), and ugf in a fourth after the change of int1's cascode current and Cs.
The other rows of the table ran before those two changes: tune_loop_pm, dac_settle,
cm_loop, drain_loop and gm_lin see int1's or the tuning cell's new values and were not
rerun at the crossings.

| row | ss_cold_1v9 | ff_hot_1v7 | ss_cold_rc_low | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| process, vdd, temp | ss, 1.9 V, -20 C | ff, 1.7 V, 85 C | ss, 1.7 V, -20 C | ss, 1.7 V, 85 C | ff, 1.9 V, -20 C |
| res and cap | high | low | low | low | high |
| pm_ota, deg | 65.7 | 58.5 | 58.6 | 56.9 | 63.8 |
| pm_cm, deg | 75.0 | 69.0 | 64.7 | 66.0 | 77.7 |
| pm_cmfb, deg | 83.6 | 73.7 | 76.2 | 73.3 | 84.4 |
| pm_vc_buffer, deg | 74.5 | 61.5 | 59.1 | 57.2 | 77.4 |
| drain_loop_pm, deg | 88.2 | 86.3 | 87.7 | 87.5 | 89.0 |
| tune_loop_pm, deg | 72.2 | 77.9 | 66.8 | 78.3 | 71.3 |
| dac_settle_tau, ns | 0.30 | 0.17 | 0.27 | 0.24 | 0.16 |
| ugf, % (dac toggling) | +1.73 | +0.41 | +0.94 | +0.44 | +0.47 |
| gm_linearity, % | **4.06** | **5.14** | **5.74** | **3.02** | **5.87** |
| dead_state_recovery, us | 1.50 | 0.75 | 1.03 | 0.84 | 1.47 |

Bold figures miss their limits. Every margin row holds at every crossing, the least being
pm_ota at ss_hot_rc_low (56.9 degrees). One finding stays open in `signoff/pending`:

- gm_linearity, open at every sign-off corner (2.64 to 4.79 %), is worse at three
  crossings, up to 5.87 % at ff_cold_rc_high.

Two were mended. ugf read -5.68 % at ff_cold_rc_high with the earlier bench's resting
dac, and +4.49 and +4.77 % at ff_hot_1v7 and ss_hot_rc_low with the dac toggling, before
int1's cascode current and Cs changed (design notes, tuning loop). With the first cut's
int2 sinks, dead_state gave no value at ff_hot_1v7 and ss_hot_rc_low, because int2's
summing-node common mode rested 68 and 75 mV below vsum, outside the row's 50 mV window;
int2's base sinks now run at one fifth of their first-cut current (design notes,
crossings).

## Running

Set-up on a fresh machine needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3
and `signoff`; the make targets install numpy, matplotlib and pytest with pip first.

| command | what it does |
|---|---|
| `make` | the whole modulator on transistors at typical: ones and sine; a row that `signoff/pending` lists as not built does not stop it, any other open row or a failed run does |
| `make test` | what CI runs: the measurement tests, `signoff/pending`, then `signoff run` |
| `make crossings` | each block's shortest bench at the crossings of `benches/crossings.toml` |
| `make vth`, `make plot` | the headroom thresholds; doc/sine_tt.png from the last sign-off |

`.ci/run` (so `make test`) ran on a clean clone of commit 8ece3a9 with an empty HOME,
on a quiet machine with eight cores: 15.8 min of wall time and 112.8 CPU-minutes (user
6738 s, system 31 s, /usr/bin/time), exit 0, SIGNOFF OPEN. That is within the sign-off's
budget of 150 CPU-minutes; on a 2-core machine the same work takes about an hour. The
commits after it change only documents and `signoff/pending`'s wording.

Single runs at tt, timed eight at a time on the same machine with nothing else running
(signoff sim, one bench a run), and the sign-off's run count:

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
tt) ran to completion on a clean clone of commit 795bf3f with an empty HOME in 4.2 min
(8.1 CPU-minutes), leaving the rows not built yet open and exiting 0.

## Open items

`signoff/pending` lists every row not met yet with its best figure, and every row, cell
and planted fault not built yet. CI prints it.
