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
`signoff/waitune.toml`, run by `make test` (the whole sign-off), at the corner given.

RESULTS_TABLE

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
| wt_int1, wt_int2, waitune | levels, included by the benches |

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

## Running

Set-up on a fresh machine needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3
and `signoff`; both make targets install numpy, matplotlib and pytest with pip first.

| command | what it does |
|---|---|
| `make` | the whole modulator on transistors at typical: ones and sine benches |
| `make test` | what CI runs: the measurement tests, `signoff/pending`, then `signoff run` |

RUNTIME_TABLE

## Open items

`signoff/pending` lists every row not met yet with its best figure, and every row, cell
and planted fault not built yet. CI prints it.
