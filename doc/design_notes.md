# Design notes

Each entry is a design failure met while building the first cut: what was seen, the
cause, and the fix. Figures are from `signoff sim` on the schematic at the corner named.

## Input cell

**Quad linearity misses the 0.5 % row by a factor of six.** A plain nfet_01v8_lvt quad
swept over +-0.5 V differential at tt compresses its incremental transconductance by
2.9 % (w=16, l=8, VC1 80 mV, dVC 0.2 V). The kit's mobility terms add a cubic term that
the square-law cancellation does not remove, and its relative size depends little on
the operating point. Three attempts were recorded with the quad alone, drains held at
1.0 to 1.2 V:

| attempt | swept | worst error over the tuning range |
|---|---|---|
| operating point | VC1 0 to 0.3 V, dVC 0.1 and 0.2 V, l 1 to 15 um | 2.2 % at best (l=4, VC1 0.2 V, dVC 0.1 V), 3.5 % at dVC 0.2 V there |
| overdrive against dVC | dVC 0.12, 0.2, 0.28 V | 3.4, 2.9, 2.4 % (tt, l=3 to 5) |
| length and width | l 1 to 15 um, w 7 to 40 um | 2.4 to 4.0 %, no geometry below 2.2 % |

With its folded return path the cell reads 4.5 % (gm_lin, tt), because the quad drains
now move with the signal current. The row stays open. The remedy left is an input
attenuator ahead of more units, which costs power and noise, or a second quad that
cancels the cubic term.

**A resting dac cell starved the input cell in the gm_lin bench.** With the dac lines
held at vrefp and vrefn the dac cell draws G1 x 1 V from one cascode, and the sweep read
55 % error at vd = -0.5 V. The switching dac never does this, so the bench idles the dac
lines at vcm.

## Return path

**Level-shifted mirror replaced by a folded cascode.** Hand analysis of the planned int1
mirror (11 pF gate lines, 20 uA followers) gives a loop through follower and mirror that
crosses near 29 MHz with about 11 degrees of margin. Fixing it costs follower current the
power budget does not hold. The quad drains now feed the summing nodes through PMOS
cascodes, with degenerated top sources supplying the quad current. No quad current is
copied, so there is no mirror gain error and no local loop.

**Regular PMOS top sources could not deliver.** sky130 pfet_01v8 shows a threshold near
1.0 V, so at 0.9 V of gate drive the top source gave 0.4 uA and the quad drains fell to
0.13 V. The top sources and cascodes are pfet_01v8_lvt.

**Top sources ran out of drive at ss_cold.** With 0.2 V across the degeneration the drain
loop's output reached only 0.64 V, leaving 0.1 V of overdrive on the top devices. The drain
loop amplifier now has symmetric mirrors (output down to 0.2 V) and the top devices were
doubled in width.

**Replica cascode starved at ss_hot.** The replica's signal is G x 0.25 V a side, 26 uA at
ss_hot, against a cascode current of 35 uA, so one cascode nearly turned off (2 uA). The
replica cascodes were widened to carry 45 uA.

**The drain loop sensed only the higher replica drain.** The first drain loop put one
w=2 l=1 device on each replica drain, sharing a drain against the vat device. The two
replica drains sit about 80 mV apart with the replica's signal current, which switches a
pair at 5 uA over, so the loop held the higher drain at vat instead of the average. The
broken loop read +15 dB with 180 degrees of phase at DC (drain_loop, tt), and with
mismatch at ss_cold one gm_lin sample tuned dVC to 0.30 V and read 120 % error. Two
100 k poly resistors averaging the drains into one device were tried first: they drew
0.4 uA of the replica's signal and moved ugf by +1.6 % at tt. The amplifier (wt_dloop)
now has one pair per drain against vat, with their outputs summed; it reads +35 to +41 dB
at DC and 87 degrees of margin at every corner (drain_loop).

**vgc and vat closed a second loop.** Every cascode's gate-source capacitance (about
0.8 pF in all) couples its drain into vgc, and vat, the drain loop's reference, hangs on
vgc through the cascode replica and 110 k of poly. Undecoupled, the broken drain loop
showed a right-half-plane pole pair near 400 kHz, peaking at +55 dB. 5 pF on vgc and 1.8 pF
on vat, both to vdd, move it into the left half plane near 95 kHz, well inside the loop's
gain (drain_loop, tt).

## Tuning loop

**Switched-capacitor charge transfer was 56 %.** The switches between vrefn (0.95 V) and
the summing node (0.85 V) were regular nfet_01v8 and pfet_01v8. At these levels the NMOS
has 0.1 V of overdrive and the PMOS is off, so Cs did not settle within a phase and the
loop tuned G to 73 uS against 94 uS. Low-threshold switches move 95 % of the charge.

**Tuning amplifier offset of 16 mV.** Its output sits near 0.25 V, where the 1 um wide
output sink was in triode. Wide weak-inversion sinks restore the gain.

**Replica summing nodes sat 60 mV high.** The replica's cm loop could not sink its 45 uA of
cascode current, and the charge that Cs moves depends on that level. The replica's cm loop
was scaled by 1.5.

**Replica mismatch detuned every integrator.** The replica's 24 uA of signal rides on
230 uA of top-source current, so a 1 % mismatch of the top sources or sinks moves G1 by
about 10 %. ugf_mismatch at tt read -13.6 to +5.7 % (sigma 6.4 %). The replica unit is now
chopped at both ends at every rising edge of phi1, which brought sigma to 2.6 %. The row is
still open: the nominal moved to +4.2 %, and the remaining spread is not yet traced.

**The base-sink reference floated.** wt_tune exported vbn but its 5 uA diode sat on the
bias input pin, so every base sink's gate was an undriven node. ngspice reported a
singular matrix at vbn and the gm_lin runs took minutes on gmin stepping. The bias current
now enters on vbn itself.

**The switched capacitor loaded vsum.** In phi1 both summing-side plates went to vsum,
which is a 90 kohm divider. Whenever the replica's summing nodes sat off vsum, the common
mode charge pulled vsum from 0.85 V to 0.73 V at tt, and the loop tuned 15 to 20 % low at
the slow corners. The two plates are now shorted to each other in phi1, which moves the
same differential charge and none in common mode.

**Benches read the tuning loop before it had settled.** From an operating point the loop
starts on its lower clamp and takes 5 us to come within 1 % at ss_hot, so a ugf bench that
stepped at 2 us read -11 %. A tuning amplifier with a 5 uA tail and a long pair (w=0.5,
l=20) was tried for more slew and settled more slowly, because its pair no longer steered
its tail over the summing-node swing, so it was dropped. The benches now start vc2ref at
mid-range with `.ic` and read the loop after 4 us.

**The switched capacitor did not settle at the slow corners.** With w=4 and w=8 switches,
two in series moved Cs with a 4 ns time constant at ss_cold, and at the end of phi2 the
plates were still 19 mV (4 %) short of vrefn. The loop took the missing charge for a
larger resistor and tuned G1 low: ugf read -12.4 % at ss_cold (a trial of the bench with a
toggling dac). Switches three times wider (w=12 and w=24, 1.3 ns) and phase inverters four
times wider settle within 3 mV at ss_hot. ugf now reads +1.6 % at tt, -0.3 % at ss_cold
and -3.2 % at ff_cold, but +13.3 % at ss_hot (sign-off run, schematic), where a trial with
the narrow switches had read +3.6 %: their settling error had been hiding an error of
about +13 % at ss_hot. That error does not come from the VC2 clamp (a clamp at 410 mV gave
the same figure) and is not traced yet; the ugf row stays open.

**Quad-to-quad mismatch is larger than budgeted.** Two w=16 l=8 quads at dVC 0.2 V differ
in G by sigma 1.07 % (30 fixed-seed samples, tt), against the 0.5 mV (0.3 %) of the plan.
This alone takes most of the +-4 % ugf_mismatch row at 3 sigma.

**The ugf bench idled the dac lines at vcm.** Idle lines draw less quad current than lines
on the references, so about 60 uA a side of int1 top-source current was left for the
summing-node loop, which cannot sink it. The summing nodes sat at 1.17 V against vsum at
0.85 V, the cascodes were near triode, and one ss_cold mismatch sample read -38 %. In the
ones run the same nodes sit at 0.85 V. The ugf bench now rests the dac cell on the
references and returns its G1 x 1 V with bench sources, as the noise bench does.

**The resting dac set the ss_hot ugf figure.** With the dac cell resting on the
references, int1's cascodes carried G1 x 0.5 V of dac current on top of their bias, and
the bench's fixed 47 uA return did not match the dac at corners where G1 is off nominal
(57 uA a side at ss_hot), so the input quad was measured about 0.17 V off centre. The ugf
bench now drives the dac lines through wt_dacsw from the kit flop with a 1010 pattern,
shares vrefp and vrefn (50 ohm, 7.2 pF a line, as at the top level) between the dac and
the tuning loop, and takes f_u1 from averages over whole patterns (62.5 ns), one and four
patterns after each step. With the tuning cell unchanged it read +3.9 % at tt and +3.5 %
at ss_hot, against +1.6 and +13.3 % with the resting dac. The loop tuned dVC to 0.318 V
at ss_hot in both benches, so most of the +13.3 % came from the bench.

**The replica's fold loses part of its signal.** We probed the replica at ss_hot after
the tuning transient (dac resting). Its quad has a chord G of 114.2 uS at dVC 0.314 V,
but only 53.6 uA of its 57.1 uA differential current reaches the switched capacitor. The
replica's cascodes carry 69 and 16 uA, so its drains sit 0.1 V apart, and the top sources
(32 kohm output resistance with their degeneration) take 3.1 uA of the signal. At ss_cold
the loss is 18 %, because vat is only 0.43 V below vdd there (0.59 V at ss_hot) and the
top sources sit at the edge of saturation (VSD 0.135 V against Vdsat 0.137 V). Int1's
fold loses a share of the same kind, so only the difference between the two reaches f_u1.
Cs also moves 2 % more charge than its MIM value alone (switch junctions).

**The replica read the references differently from Cs.** The replica integrates its gate
voltage continuously, while Cs samples the reference at the end of each phase, after the
dips have recovered. Every charge drawn through the reference's source resistance
therefore made the replica see a smaller reference than Cs did. Cs's own 47 uA, the
chopper's 22 uA and the dac's 45 uA a line come to about 2.3 % at 50 ohm, and every chop
edge lost another 2 tau/Ts of the replica's signal (1.7 %). A plain RC filter cannot
serve both, because Cs alone draws 47 uA of average current through it and its 0.74 pC
packets would need several hundred picofarads to keep the sawtooth error below 0.5 %.
The tuning cell now works as follows:
- The replica and Cs settle on their own references vrpt and vrnt, filtered from vrefp
  and vrefn (4 kohm and 20 pF a line, 80 ns).
- Each Cs plate takes its charge from the raw line for the first 3.7 ns of a phase
  (coarse, split off by an RC delay) and from the filtered line for the rest (fine), so
  the filter caps only supply the last few millivolts.
- The replica is chopped every second period, in the gap after phi2 where no dac edge
  falls. Its gates sit on the raw lines during that gap and on the filtered ones
  otherwise, so the chopper's gate charge does not reach the filter caps either.

These attempts were measured with the ugf bench (toggling dac, schematic). A third one
follows in the next entry.

| attempt | tuning cell | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|
| before | shared references, chop every period | +3.9 % | +3.5 % | | |
| 1 | own references, coarse and fine, chop every second period, w=100 gate switches, kit logic cells | +0.15 % | +0.11 % | -0.60 % | -5.9 % |
| 2 | as 1, w=50 gate switches, raw gate lines only in the chop gap, drawn logic | -0.19 % | -0.38 % | -0.71 % | -5.6 % |

Attempt 1 drew about 0.13 mA more from vdd by hand estimate, mostly to swing the wide
gate switches in every gap, and had over 190 extra devices in its kit cells. Attempt 2
keeps the w=50 switches (0.9 % chop loss) and swings them only in the gaps where the
chopper moves. The ugf bench's vdd current at tt rose from 2.389 to 2.421 mA (+32 uA,
0.06 mW). The tuned dVC at ss_hot fell from 318 to 306 mV, clear of the 320 mV clamp.

**ugf at ss_cold is still 5.6 % low.** We probed both folds at ss_cold with the dac
toggling (attempt 2). The top sources of both sit at VSD 0.18 V against Vdsat 0.13 V,
because vat is only 0.43 V below vdd there. With their degeneration their output
resistance falls to 7.4 kohm in the replica and 2.6 kohm in int1, against cascode inputs
of 2.2 and 0.94 kohm, so about 23 % of the replica's signal and 26 % of int1's is lost to
the top sources. The replica is not a scaled copy of int1's unit. Its cascodes carry
34 uA in w=40, against 79 uA in w=91 for int1's three quads, so int1 loses more. At the
other corners the top sources are saturated and both losses are small. Two fixes are
open: a replica fold scaled from int1's, and a vat that stays 0.55 V or more below vdd
at ss_cold without taking the quads out of saturation at ss_hot (at most 0.65 V there).

A third attempt narrowed the replica's cascodes to int1's width per quad (w=30). It read
-6.6 % at ss_cold and +0.19 % at tt (5.5 us bench), and the bench's vdd current at tt fell
by 70 uA. The drain loop holds the replica drains at vat through vtop, which every top
source shares, so the narrower replica cascodes lowered the current of int1's top sources
and cascodes as well, and int1 lost more. It was taken back. The row stays open after
three attempts, best at ss_cold -5.6 % (attempt 2). The vat change, or a replica whose
fold is scaled from int1's in top sources and cascodes together, remains.

**The ugf bench got slower with the dac toggling.** The 7 us run took 35300 time points
with the dac toggling and the old tuning cell, 40200 with attempt 2, and about 25000
with the dac resting (scaled from a 5 us run). The bench now makes one rising step at
4 us and stops at 5.5 us. The ff_cold figure of attempt 2 comes from that bench. The
others come from the 7 us bench, where the rising and falling steps agreed within 0.5 %
and the figure is their mean. At ss_hot the 5.5 us bench reads -0.54 % for attempt 2, and
the drain loop still has 87.2 deg there (drain_loop). On the shared machine a run took 10 to 11 minutes either
way, against 8 minutes for the old tuning cell.

**Tuning loop stability.** The tune_loop bench lengthens the period of phi1 and phi2 from
31.25 to 32.5 ns at 4 us. The SC conductance falls by 3.8 %, so the loop retunes G by the
same amount, and dVC steps by about -8 mV. This is a step at the loop's own reference, so
dVC follows the closed-loop transfer. Its response, averaged over whole chopper cycles
(two periods), is fitted with a second-order step, and the fitted damping gives the phase
margin of the equivalent loop w^2/(s (s + 2 zeta w)). The project row tune_loop_pm asks
for at least 55 degrees.

| corner | dVC | step | overshoot | zeta | fn | phase margin |
|---|---|---|---|---|---|---|
| tt | 204.7 mV | -8.45 mV | 0.11 % | 0.86 | 613 kHz | 72.2 deg |
| ss_cold | 195.6 mV | -7.56 mV | 0.12 % | 0.87 | 577 kHz | 72.6 deg |
| ss_hot | 305.4 mV | -10.97 mV | 0.10 % | 1.08 | 355 kHz | 78.2 deg |
| ff_cold | 140.8 mV | -5.71 mV | 8.6 % | 0.60 | 918 kHz | 59.4 deg |

These are for attempt 2 of the tuning cell. Attempt 1 read 71.7 deg at tt and 72.1 deg at
ss_cold. The margin is least at ff_cold, where the quads' K, and with it the loop gain,
is highest.

The fit leaves an rms misfit of 0.7 to 1.4 % of the step, mostly a dead time of about one
chopper cycle at the start that a second-order step does not have.

## Common-mode loops

**Summing-node sinks sized against the wrong current.** With the dac lines idle the int1
cascodes carry about 130 uA, more than base and trim sinks could take (99 uA), and the
summing nodes sat at 0.98 V. Once vbn was driven, the base sinks were set to 8 uA a unit of
scale, so that base plus half-range trim equals the cascode current of each level (28 uA a
unit), and the sense pair was doubled in width for gain.

**cm_loop phase margin of 51 degrees at ss_hot.** The bench held VC2 at vc1 + 0.2 V, far
from the 0.29 V the loop reaches at ss_hot, so the resting dac cell's current no longer
matched the bench's return and the integrator sat on its limit. The bench now runs the
tuning loop first and holds its result; the margin is 67 degrees there.

**Sink flicker dominated the noise.** The first noise run read 325 uVrms at tt, 85 C, with
the trim sinks (l=1, undegenerated) giving 223 uV each. Long, degenerated sinks and a
degenerated vbn reference cut the total to 126 uVrms at 27 C. The quads' own flicker now
dominates (30 to 50 uV a device); the noise row stays open.

**int2's summing nodes sat 0.1 to 0.4 V high.** The int2 units carry about 7 % less current
than one eighth of an int1 unit (narrow-width threshold), so int2's cascodes carry more
than the 20 uA their cm loop was centred on, and the trim ran out of range. The int2 cm
loop was scaled from 0.7 to 1.2.

**A dead operating point at ff_cold.** Started from an operating point, the whole modulator
at ff_cold settles with int2's summing nodes and outputs at ground and int1 on a rail.
From a 1 us supply ramp it starts normally. The start-up bench's reference run therefore
uses a slower ramp instead of an operating point. The state itself is not removed yet; a
start-up pull on the summing nodes is the likely fix.

**int2's summing-node common mode wanders with the bit pattern.** After start-up, the
cycle-averaged common mode of the int2 summing nodes moves by up to 16 mV around its final
value at ss_cold, with the x1 swing and the dac pattern. The start-up figure at ss_cold
(about 15 us) is therefore the time of the last excursion past 10 mV, not a slow start.
More low-frequency gain in int2's cm loop is the fix; it is not made yet.

## Benches

**Unity-feedback benches latched.** The ugf, noise and cm_loop benches close x1 back onto
the input through the bench. Unlimited, that loop has a second DC solution with x1 on a
rail and the input cell overdriven, and the operating point landed in it. The bench
feedback is limited to +-0.4 V.

**Open integrators railed in the start-up run.** With a toggling dac drive and no
quantiser, int2 integrated the offset of x1 and railed within 5 us, which pulled the
second summing node 150 mV off. The start-up bench runs the whole modulator instead.

**ngspice vectors do not survive a new analysis.** After `reset` and `dc` the loop in
gm_lin lost the tuned control voltage held in a vector of the transient plot. Values
carried across analyses are kept in `set` variables.

## OTA

**Misleading GBW.** A large Miller cap with a large series resistor flattened the open-loop
gain above 20 MHz. The 0 dB crossing said 86 MHz while the slope gave 38 MHz. The Miller
cap was cut to 0.7 pF and GBW is taken on the integrating slope.

**Regular PMOS in the CMFB.** pfet_01v8 needs 1.1 to 1.25 V of gate drive when cold, and
the CMFB pair went into triode at vocm 1.2 V. The diodes and loads are lvt.

**CMFB phase margin 55 degrees at ff_cold.** The large first-stage load gates put a pole
near 15 MHz on the CMFB diode node. Smaller loads, half of them on a fixed bias, fixed it.

**int1 swing.** A 60 um output driver lost gain above +0.28 V at ss_cold (0.21 V across the
driver). It was widened to 100 um and the compensation retuned.

**Latched state.** If the summing-node common mode follows the output common mode at DC,
the OTA has a stable state with outputs near 0 V and the input pair off. In the modulator
the summing nodes have their own cm loop.

## Quantiser and dac

**Latch hysteresis.** A NAND latch directly on the StrongARM outputs loaded them according
to its held state, giving +-9 mV of hysteresis. Reset-state inverters and a NOR latch
removed it (below 0.5 mV).

**k0 ratio drifting with temperature.** With regular-threshold main and k0 pairs the ratio
ran from 0.28 to 0.38 over the corners. An lvt main pair (8/0.5) tracks the k0 pair's
overdrive and gives 0.29 to 0.35.

**Regular PMOS switch at 0.95 V.** At ss_cold a regular pfet_01v8 is nearly off at 0.95 V
(48 kohm for 10 um). The vrefn switches are pfet_01v8_lvt.

**ngspice time step.** A second `tran` with a smaller step than the first failed on a clock
edge with "timestep too small". Every `tran` of a deck uses the same step.

## Simulation cost

**Whole-modulator runs cost 2.4 s of CPU a clock cycle.** The ones run at tt took 24.7 min
for its 608 cycles, against the plan's 1.5 s a cycle. In a 2 us trial, device evaluation
took 228 of 301 s, over 423 transistors; the kit's inv_8 predrivers, 16 parallel devices
each, made 64 of them. The predrivers are now two fingered devices each, and the maximum
step of the ones and sine runs is 0.5 ns instead of 0.25 ns (one bit in 256 moved at tt).
With a few other runs on the machine, the ones run then takes 17.1 min (1.7 s a cycle);
with all eight cores busy, 23 to 26 min. The start-up runs (28 us) ran past the 30-minute
time-out at 0.5 ns and now step at 1 ns, where only cycle averages are judged. The whole
sign-off still takes about an hour on eight cores, twice the plan's budget; the ugf and
gm_lin tuning transients take the first 20 minutes.
