{{generated}}

# Waitune

Waitune is a second-order, 1-bit, continuous-time delta-sigma modulator on SKY130 for the
baseband of a low-IF receiver. It samples at 32 MHz for a 250 kHz band (OSR 64) and is
not trimmed. Every loop resistor is a floating transconductor, a cross-coupled
nfet_01v8_lvt quad whose transconductance is 2K(VC2 - VC1). A master tuning loop servoes
VC2 until a replica quad matches a switched-capacitor resistor, so the first integrator's
unity-gain frequency rests on a capacitor ratio and the clock.

The first integrator (wt_int1) is drawn, and every bench that contains it simulates its
extracted netlist. The other cells are simulated from their schematics with the kit's
models. The modulator's SNDR comes from a real-number SystemVerilog model whose parameters
are taken from block runs at each corner. The retiming and self-test logic is synthesised
from RTL and routed on sky130hd.

## Block diagram

```
                int1 (drawn)                               int2
 inp, inn ─►[input quad]─►(S1)─[OTA, C1]─► x1 ─►[2 quads]─►(S2)─[OTA, C2]─► x2 ─►[StrongARM, k0 pair]◄─ clk
                            ▲                                ▲                          │
                  d1 ─►[2 dac quads]               d2 ─►[2 dac quads]                   ▼
                                                                           [retime, falling clk]─┬─► dout
 d1, d2 ◄─[dac switches onto vrefp, vrefn]◄──────────────────────────────────────────────────────┘
 phi1, phi2 ─►[tuning loop: replica quad against an SC resistor]─► VC2 buffer ─► every quad
 [constant-gm bias, start-up]─► bias currents, VC1 buffer, vsum, vcm2
```

Each summing node (S1, S2) is held by its own common-mode loop, and each OTA has a
resistive-sense CMFB. The comparator decides on the rising clk edge and the retiming flop
changes dout on the falling edge, so the excess loop delay is half a clock period. The
comparator's second pair, driven by the int2 dac lines, restores the noise transfer
function for that delay.

## Ports

{{ports}}

## Operating conditions

{{ranges}}

Every row is judged at the specification's four corners unless the row names fewer. Slow and cold sets the headroom, slow and hot the top of the tuning range,
and fast and cold its bottom.

{{corners}}

## Performance

{{rows}}

Each figure is from the sign-off named in the first line. The worst value is the one
nearest to its limit or furthest past it. A view of "extracted wt_int1" means that the
bench simulated the first integrator's extracted netlist (capacitance only, as Magic
extracts it) and every other cell from its schematic. Model figures come from the
real-number model, logic figures from Icarus on the RTL and on the synthesised gates, and
flow figures from the routed logic timed at the kit's slow and fast Liberty corners.
Stretch rows gate nothing. A row that is not met carries the reason that the pending list
gives for it, shortened.

The pm_cm row is the lower margin of the two summing-node common-mode loops, each cut at
its sense pair's gates in the running condition (dac resting on the references, tuning
settled). int1's loop is cut in its extracted netlist and int2's in its schematic.

{{cm_loops}}

## Plots

![Model output spectrum](datasheet_spectrum.png)

The model's output spectrum at {{spectrum_corner}}, the corner of the lowest SNDR
({{spectrum_sndr}} dB). It is the Blackman-Harris windowed spectrum of 65536 bits with a
-6 dBFS tone on bin 123 (60.06 kHz), and the dashed line marks the band edge.

![Input cell transconductance](datasheet_gm.png)

The input cell's incremental transconductance against the differential input, at the
tuned dVC of each corner (gm_lin, dac lines idle). The legend gives each curve's largest
deviation over +-0.5 V. The gm_linearity row takes the worst of three sweeps across the
tuning range, so it can read higher.

![Input-referred noise density](datasheet_noise.png)

The first integrator's input-referred noise density at 85 C, from the .noise run of the
noise bench at each corner. The legend gives each run's figure over 1 to 250 kHz.

![Bit stream against input](datasheet_sine.png)

256 clock cycles of the transistor modulator's bit stream from 2 us into the sine run,
against its -6 dBFS input at 62.5 kHz. The running mean shows the bit density following
the input.

## Layout

![wt_int1 layout]({{layout_picture}})

The drawn first integrator has three quad rows at the lower left, the fold and the cm loop
above them, the metal 3 spines in the middle, the OTA on the right and C1 at the upper
right.

## Findings at the crossings

The sign-off corners pair slow process with low supply and fast process with high supply
and cold. The crossings that the specification's ranges also allow are run outside the
sign-off, and these findings stay open:

{{crossings}}
