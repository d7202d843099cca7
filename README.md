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

Every figure below is from the schematic (transistors, kit models, estimated wire
loads); nothing is drawn or extracted yet. "Run" names the bench of
`signoff/waitune.toml`; the figures are from the whole sign-off (`make test`, SIGNOFF OPEN)
of 2026-12-25 at the corner given.

| row | limit | worst figure | at | range over corners or samples | run | status |
|---|---|---|---|---|---|---|
| sine_gain | -0.5 to +0.5 dB | -0.013 dB | tt | | sine | met |
| ones_fraction | 0.61 to 0.64 | 0.629 | tt | 0.621 to 0.629 | ones | met |
| ones_fraction_neg | 0.36 to 0.39 | 0.371 | tt | 0.371 to 0.379 | ones | met |
| power | at most 5.4 mW | 5.18 mW | tt | | ones | met |
| pm_ota | at least 55 deg | 60.1 deg | ff_cold | 60.1 to 67.6 | ota_loop | met |
| pm_cm | at least 55 deg | 68.3 deg | ss_hot | 68.3 to 73.6 | cm_loop | met |
| pm_cmfb | at least 55 deg | 76.5 deg | ff_cold | 76.5 to 83.6 | cmfb_loop | met |
| pm_vc_buffer | at least 55 deg | 64.4 deg | ff_cold | 64.4 to 73.9 | vc_buffer | met |
| drain_loop_pm (project row) | at least 55 deg | 87.2 deg | ss_hot | 87.2 to 87.7 | drain_loop | met |
| startup | at most 50 us | no value | ss_hot | 4.3 to 15.9 us at the other corners | startup | open: reference on the tuning clamp |
| ugf | -4 to +4 % | +13.3 % | ss_hot | -3.2 to +13.3 | ugf | open |
| ugf_mismatch | -4 to +4 % | -34.7 % | ff_cold sample 8 | -34.7 to +4.2 (16 samples) | ugf | open |
| gm_linearity | at most 0.5 % | 4.7 % | ff_cold | 2.5 to 4.7 | gm_lin | open |
| gm_linearity_mismatch | at most 0.5 % | 8.1 % | ff_cold sample 8 | 2.1 to 8.1 (32 samples) | gm_lin | open |
| noise | at most 70 uVrms | 138 uVrms | ff_cold, 85 C | 95 to 138 | noise | open |
| sndr, model_agreement | | | | | | not built (model) |
| logic_bench, logic_reset, flow_* | | | | | | not built (logic) |

doc/sine_tt.png, made by `make plot` (scripts/plot_sine.py) from the sine run of the last
sign-off, shows the states and a moving average of the bit stream against the input.

## Loop

| quantity | value |
|---|---|
| int1, input and dac | 0.216/Ts (G1 = 94 uS, C1 = 13.6 pF a side, f_u1 = 1.10 MHz) |
| int2, from x1 and from the dac | 0.75/Ts and 0.375/Ts (two w=2 quads each, C2 = 1.0 pF a side) |
| excess loop delay | Ts/2, fixed by the retiming flop on the falling clock edge |
| k0 (comparator second pair) | 0.16 V against a 0.5 V dac line swing (r = 0.32) |
| full scale | 1 V peak differential (dac cell: two quads on +-0.25 V gate lines) |
| Cs, tuning | 1.47 pF a side; G1 = 2 fs Cs |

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
| wt_quad | four nfet_01v8_lvt, w=16 l=8 in int1 and the replica, w=2 l=8 in int2, and a res_high_po in the VC2 leg (50 ohm at w=16 l=8, width following W/L) |
| wt_fold | degenerated PMOS top sources and PMOS cascodes from the quad drains to a summing node, and a cross-coupled pair on the quad drains that cancels most of their output conductance (its strength a parameter, int1's strength in the replica) |
| wt_cmloop | summing-node common-mode loop: sense pair, trimmed sinks, base sinks |
| wt_ota | two-stage Miller OTA, resistive-sense CMFB |
| wt_vcbuf | error amplifier and NMOS pass sink for VC1 and VC2 |
| wt_tune | chopped replica unit, own filtered references, SC resistor with coarse and fine charging, tuning amplifier, VC2 clamp |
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
vdd = 1.7 V at ss_cold. The PMOS top sources need about 0.2 V across their degeneration plus
their own saturation voltage inside that 0.55 V, which is why every PMOS in the signal
path is an lvt device.

## Crossings

The sign-off corners pair slow process with low supply and fast process with high supply
and cold. `make crossings` runs each block's shortest bench at the crossings that the
specification's ranges also allow (`benches/crossings.toml`), outside CI. The last run was
on the circuit of this sign-off (schematic), and it was cut short for time: the rows below
ran in full, gm_lin finished at ff_hot_1v7 only, and cm_loop, drain_loop, ugf and
dead_state were not run at any crossing.

| crossing | process, vdd, temp, res and cap | pm_ota | pm_cmfb | pm_vc_buffer | dac_settle_tau | gm_lin |
|---|---|---|---|---|---|---|
| ss_cold_1v9 | ss, 1.9 V, -20 C, high | 65.7 deg | 83.6 deg | 89.2 deg | 0.29 ns | not finished |
| ff_hot_1v7 | ff, 1.7 V, 85 C, low | 58.5 deg | 73.8 deg | 76.4 deg | 0.16 ns | 2.68 % |
| ss_cold_rc_low | ss, 1.7 V, -20 C, low | 58.6 deg | 76.2 deg | 74.5 deg | 0.27 ns | not finished |
| ss_hot_rc_low | ss, 1.7 V, 85 C, low | 56.9 deg | 73.3 deg | 72.6 deg | 0.23 ns | not finished |
| ff_cold_rc_high | ff, 1.9 V, -20 C, high | 63.8 deg | 84.4 deg | 91.5 deg | 0.16 ns | not finished |

No block stopped working at a crossing it reached. Every margin row holds there, the least
being pm_ota at ss_hot_rc_low (56.9 degrees). gm_lin at ff_hot_1v7 reads 2.68 %, worse than
at any sign-off corner, where the row is already open.

## Running

Set-up on a fresh machine needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3
and `signoff`; both make targets install numpy, matplotlib and pytest with pip first.

| command | what it does |
|---|---|
| `make` | the whole modulator on transistors at typical: ones and sine benches |
| `make test` | what CI runs: the measurement tests, `signoff/pending`, then `signoff run` |

Run times of the whole sign-off on eight cores (2026-12-25), all cores busy:

| bench | runs | minutes a run | note |
|---|---|---|---|
| gm_lin | 36 | 1.8 to 3.4 | 4.5 us tuning transient, then a DC sweep |
| ugf | 20 | 2.2 to 3.4 | 7 us transient, dac resting; now 5.5 us with the dac toggling, not yet timed in a sign-off |
| tune_loop | 4 | | 10 us transient, not yet timed in a sign-off |
| noise, cm_loop, drain_loop | 4 each | under 2.6 | tuning transient, then AC or noise |
| ota_loop, cmfb_loop, vc_buffer | 4 each | under 0.1 | AC |
| startup | 4 | 24.4 to 28.6 | whole modulator, 12 us reference and 16 us judged run, 1 ns step |
| ones | 4 | 22.9 to 26.2 | whole modulator, 19 us, 0.5 ns step |
| sine | 1 | 15.6 | whole modulator, 18 us, 0.5 ns step; starts last, with few cores busy |
| all of CI | | 59 | the plan allows 30 minutes; over budget |

A whole-modulator clock cycle costs 1.7 s of CPU with a few other runs on the machine and
about 2.5 s with all cores busy, against the plan's 1.5 s (design notes, simulation cost).

## Open items

`signoff/pending` lists every row not met yet with its best figure, and every row, cell
and planted fault not built yet. CI prints it.
