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

**gm_lin judged the tuned control voltage alone.** The row covers the tuning range that
the loop reaches at the corner, but the bench swept the cell only at the dVC its tuning
transient found. It now sweeps at three values of dVC: 15 % below the tuned value, the
tuned value, and the lesser of 15 % above it and the 320 mV clamp. error_pct is the worst
of the three, and the bench also prints the tuned dVC, each sweep's figure and the same
figure for a quad alone with its drains held at vdd - 0.55 V (error_quad_pct). With the
first-cut cell the new bench reads 4.21 % at tt (4.20 % at the tuned value alone),
4.38 % at ss_cold, 2.64 % at ss_hot and 4.79 % at ff_cold, with the quad alone at 2.79,
3.79, 0.55 and 4.21 %. The sweeps step 20 mV instead of 10 mV, which moves the tt figure
by 0.0002 points.

**The fold compresses the cell by 1.5 points.** With the quad's drains on the cascodes,
the cell reads 4.21 % at tt where the quad alone reads 2.79 %. The signal current at
zero input is 93 % of the quad's alone (tt), 81 to 84 % at ss_cold, 88 % at ff_cold and
94 % at ss_hot. The rest flows into the output conductance on the drains (the l=0.5 top
sources and the quads), and that share follows the cascodes' 1/gm, which moves with the
signal. This part grows with dVC (1.0, 1.3 and 1.5 points at the three sweeps at tt),
while the correction of a fixed degeneration falls with dVC, so the two cannot cancel
over the whole range.

**A resistor in the VC2 leg (attempt 1).** Every quad now has a res_high_po between the
node its two VC2-side sources share and its vc2 pin. Its current grows with the square of
the input, so the drop raises the devices' dVC with the signal and cancels the mobility
compression. The width follows w/l, so int2's w=2 quads get about eight times the
resistance. Swept on the int1 cell at w=16 (gm_lin, schematic, replica at 50 ohm), worst
error over the three sweeps:

| R | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 40 ohm | 2.82 % | 2.31 % | 1.68 % | 2.51 % |
| 50 ohm | 2.45 % | 1.73 % | 1.43 % | 1.94 % |
| 60 ohm | 2.07 % | 1.16 % | 1.18 % | 1.37 % |
| 70 ohm | 1.70 % | 0.60 % | 0.94 % | 0.83 % |

The ss_hot column is from the two sweeps below the clamp. The quad alone reaches 0.38 % at
tt with 70 ohm, so what is left is the fold. The cell is compressive at every corner and
more so at the higher dVC.

**A cross-coupled pair on the quad drains (attempt 2).** Two nfet_01v8_lvt devices, each
with its drain on one quad drain and its gate on the other, share a poly tail to vss.
They give a negative conductance for the differential signal only, which cancels most of
the output conductance on the drains, so the drain loop still sets the common mode. Both
the devices and the tail scale with the fold's wt. Swept with the tail current (kx, 1.0
is about 8 uA at wt=537) and the VC2-leg resistor together, worst error over the three
sweeps (gm_lin, schematic, replica pair at kx 1.0, ss_hot as above):

| kx, R | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.7, 50 ohm | 1.68 % | 0.54 % | 0.87 % | 0.75 % |
| 0.7, 60 ohm | 1.30 % | 1.05 % | 0.62 % | 1.04 % |
| 0.7, 70 ohm | 0.94 % | 1.74 % | 0.37 % | 1.71 % |
| 1.0, 50 ohm | 1.39 % | 0.73 % | 0.68 % | 0.74 % |
| 1.0, 60 ohm | 1.01 % | 1.45 % | 0.43 % | 1.44 % |
| 1.0, 70 ohm | 0.65 % | 2.13 % | 0.32 % | 2.10 % |
| 1.4, 50 ohm | 0.98 % | | 0.41 % | |
| 1.4, 70 ohm | 0.47 % | | | 2.61 % |

The pair brings the signal share at tt from 93 to about 97 %, and there the cell meets the
row with 70 ohm. Cold, the pair overcompensates, because its weak-inversion gm per uA is
higher and its tail carries more current (0.83 V across the tail at ff_cold, 0.72 V at
tt). The cell turns expansive there, most of all at the low end of the dVC range, so the
cold corners want less resistance and the warm ones more. The values kept, kx 1.2 and 50 ohm in every fold and every quad, balance the two.
Because the replica carries the same pair, G1 at the tuned dVC stays where it was (g0
9.71e-5 S at tt with the pair at kx 1.0 in both, against 9.71e-5 S for the first cut).
The pairs and the lower tuned dVC raise the gm_lin bench's vdd current by 18 to 35 uA
over the corners (27 uA at tt, 2.030 to 2.057 mA). Figures with the first pair size (gm_lin,
schematic):

| corner | tuned dVC | -15 % | tuned | high end | quad alone |
|---|---|---|---|---|---|
| tt | 0.196 V | 0.60 % | 0.93 % | 1.16 % | 0.60 % |
| ss_cold | 0.187 V | 1.05 % | 0.58 % | 0.31 % | 0.70 % |
| ss_hot | 0.302 V | 0.43 % | 0.45 % | 0.79 % (0.32 V) | 1.59 % |
| ff_cold | 0.129 V | 1.06 % | 0.41 % | 0.10 % | 1.21 % |

Over the eight fixed-seed samples at tt the cell reads 1.02 to 1.60 % (first cut 3.80 to
6.16 %), and at ff_cold 0.62 to 2.22 % (gm_lin, schematic). The quad alone moves by less
than 0.05 points between the tt samples, so the spread comes from the fold.

**A VC2-leg resistance that follows temperature (attempt 3).** Because the warm corners
want more resistance, the resistor was replaced by two triode nfet_01v8_lvt devices in
parallel, gated by gx and by gy, so that their conductance sees the input common mode
only and falls with mobility. At kx 1.2 and about 35 ohm at tt (a 3.5 mV drop at zero
input) the cell read 1.46 % at tt and 0.93 % at ff_cold, and the drop at ff_cold was
3.8 mV against 3.5 mV at tt. Vt rises with mobility when cold, so the device tracks
temperature no better than the resistor, and it adds gate area on the input and dac
lines. It was dropped, and the resistor of attempt 2 is kept.

**The pair was made longer against flicker.** Its noise current lands on the quad drains
like the signal's, and at wt/54 by 1 um its devices had less than a tenth of a quad
device's area. They are now wt/13.5 by 4 um, at the same W/L and current. gm_lin then reads 1.14 % at
tt, 1.02 % at ss_cold, 0.69 % at ss_hot and 0.94 % at ff_cold (schematic), and the bench's
vdd current rises by 7 to 25 uA over the first cut (15 uA at tt). Over the eight samples
at ff_cold it reads 0.62 to 2.12 %, against 0.62 to 2.22 % with the short pair. The tt
samples above are from the short pair, and the noise bench has run with neither.

The row stays open at 1.14 % (tt). What is left moves with temperature in opposite
directions in the quad and in the fold, so a servo that sets the degeneration from a
replica measurement, or top sources with a much lower output conductance, is the next
step. The pair and the resistor must be swept again with gm_lin once the top sources
change, because the pair is sized against their output conductance.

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

**The start-up check took the tuning clamp at its nominal thresholds.** It failed any
run whose final vc2 - vc1 came within 10 mV of 60 or 320 mV, and so failed ss_hot, where
the loop ends at 0.3175 V. The clamp's thresholds are 2.5 uA across two poly resistors
over vc1, and they move with the resistor corner and temperature: at ss_hot the upper one
sits at 354 mV and the lower at 68 mV (operating point of the tuning cell, schematic).
With vc2ref forced and swept at ss_hot (DC, schematic), the current into the forcing
source stays between 4 and 12 nA up to 345 mV over vc1, then reaches 86 nA at 350 mV and
0.7 uA at 355 mV, so at 0.3175 V the loop was never on it. The start-up deck now
records both thresholds, and the check uses them. With it the startup row reads 4.72 us at tt, 19.9 us at ss_cold, 9.97 us at ss_hot and
4.66 us at ff_cold (startup, schematic, signoff sim), the slowest quantity at each
being int2's summing-node common mode.

**Tuning loop margin.** The project row tune_loop_pm judges the master loop from its
response to a 4 % step of the clock period, with the switched capacitor clocked: the
loop retunes to a G 3.8 % lower, and a second-order fit to the two-period means of
vc2 - vc1 gives the damping and so the margin. On the first cut's tuning cell it reads
73.5 degrees at tt, 73.8 at ss_cold, 77.9 at ss_hot and 61.7 at ff_cold (tune_loop,
schematic), where the tuned dVC is lowest and the loop fastest (906 kHz natural frequency
against 610 kHz at tt).

**A search for the tuned dVC missed the loop by about 3 %.** To spare the tuning
transient in gm_lin, noise, cm_loop and drain_loop, a search on each sample's own replica
was tried, with a bench comparing it against the transient at each corner (tune_compare,
not kept). The DC form holds the replica's fold outputs at vsum and its chopper in each
state, and matches the odd part of the replica current to G = 2 fs Cs, with Cs read from
the instance: -3.00 % at tt and -2.86 % at ss_hot against the loop. A clocked form opens
the loop at the tuning amplifier's inputs, holds sp and sn at vsum, and nulls the mean
current into the holds at two dVC: +2.86 % at tt (+2.91 % over a window twice as long)
and +3.47 % at ss_cold. In the running loop sp - sn rests at -10 mV and their mean 16 mV
below vsum (tt), which the tuning amplifier sets and neither form reproduces. The search
would also have saved little: a gm_lin run at the ss_cold_1v9 crossing took 68 s of CPU,
of which its 4.5 us transient took 25 s and its three DC sweeps of 53 points the rest. The
benches keep the tuning transient.

**The +13.3 % at ss_hot came from the dac state the ugf bench rested in.** The bench
held the dac lines on the references in one state, with bench sources returning the
nominal dac current. At ss_hot the first integrator then read +13.3 %; with the lines and
the bench sources the other way round it read -2.2 %, and with the lines idle at vcm and
no bench sources +3.3 %, all at the same tuned dVC of 0.3125 V (ugf, schematic). gm_lin
at ss_hot agrees with the idle case: the cell's g0 is 107.8 uS at the tuned 0.3137 V
against 2 fs Cs = 104.4 uS (Cs 1.631 pF, cap high), +3.3 %, so the tuning loop itself
is within a few percent there. The spread comes from the fold: the cascodes carry about
100 uA a side by design, and a resting dac cell at full scale shifts the two sides by
about 56 uA each in opposite directions (a w=16 quad with its gates on the references
puts 101.7 and 157.7 uA on its drains at ss_hot, DC, schematic), so the two cascodes'
1/gm differ and the cell's incremental gm depends
on the dac state and on the input's sign. With the dac quads on the references and the
summing nodes held (gm_lin's cell, schematic) g reads 93.6, 99.6, 102.9, 104.8 and
106.1 uS at -0.2, -0.1, 0, +0.1 and +0.2 V at ss_hot, and at tt the error over +-0.5 V
is 18 to 59 % across the tuning range against 4.2 % with the dac idle. gm_lin idles the
dac, so its row does not see this; the modulator always has the dac at one state or the
other, so the cell's linearity in operation is worse than the row reports (gm_linearity
stays open). More cascode current is the fix; 40 uA a side more in int1 was estimated at
0.14 mW of the 0.28 mW left under the power row, with the cm loop and the top sources
(noise) following it. It went in with the third ugf_mismatch attempt below (0.19 mW
measured); gm_lin with the dac resting was not rerun on it.

**The ugf bench now toggles the dac.** As the modulator does, a 1010 pattern through the
retiming flop and the dac switches on the shared, decoupled references; each window holds
whole patterns, so the dac ripple and both dac states average out, and the references
carry the dac's charge as they do in operation. On the first cut's cells it reads +3.86 %
at tt, -2.80 % at ss_cold, +3.26 % at ss_hot and +3.37 % at ff_cold (ugf, schematic),
about 2 points higher than the resting bench at tt, which is the references' share. A run
costs about 61 s of CPU against 47 s for the resting bench.

**ugf's spread over mismatch is the tuning amplifier's offset (attempt 1 at
ugf_mismatch).** In the fixed-seed run with the dac toggling, each sample's ugf error
follows its tuned dVC: at tt, sample 6 tunes to 200.6 mV and reads -1.26 %, sample 4 to
218.2 mV and reads +7.66 %, an 8.4 % spread in dVC against 8.9 % in ugf (ugf, schematic).
So the tuning path, not int1, sets the spread. The chopper swaps the replica's ends ahead
of sp and sn, but the tuning amplifier sits after them, and its offset is not chopped: an
offset of 1 mV at sp - sn shifts the capacitor's current by fs Cs x 1 mV = 46 nA against
about 23 uA a side, 0.2 % of G1. Its mirrors were w=1 l=2 (pfet) and w=4 l=1 (nfet).
Sizes tried, ugf over the fixed-seed run at tt and ff_cold and tune_loop_pm at ff_cold
(schematic):

| mirrors | ugf_mismatch | samples outside 4 % | tune_loop_pm, ff_cold |
|---|---|---|---|
| first cut (pfet w=1 l=2, nfet w=4 l=1) | -1.72 to +7.66 % | 10 of 16 | 61.7 deg |
| 16x area (pfet w=4 l=8, nfet w=16 l=4) | +2.08 to +4.59 % at tt | (ff_cold samples not run) | 47.4 deg |
| pfet 16x, nfet 4x (w=8 l=2) | | | 50.3 deg |
| pfet w=3 l=6, nfet w=8 l=2 | | | 55.4 deg |
| 4x area (pfet w=2 l=4, nfet w=8 l=2) | +0.57 to +5.70 % | 3 of 16 | 58.9 deg |

The larger gates lower the mirror poles, so the margin sets the size. The 4x mirrors are
kept: ugf reads +2.92 % at tt, -3.04 % at ss_cold, +2.96 % at ss_hot and +2.85 % at
ff_cold. What is left of the spread rides on a nominal near +3 % at tt and ff_cold, while
ss_cold sits at -3 %, so no change of Cs centres both. A larger output capacitor on
vc2ref, which would allow larger mirrors at the same margin, slows every tuning
transient; an offset-free tuning amplifier (chopped, or auto-zeroed in the capacitor's
idle phase) is the step left.

**A single-mirror tuning amplifier (attempt 2 at ugf_mismatch).** A pmos pair (w=1 l=20)
into one nmos mirror (w=16 l=4) has fewer devices that add offset and one pole near the
crossover. Its margin rose to 72.6 degrees at ff_cold, but the pmos pair's lower gm slowed
the loop (natural frequency 140 kHz at ss_cold, 257 kHz at tt), so the benches' 4 us of
tuning no longer settled at ss_hot (ugf -7.2 % with the loop still moving 6.5 mV across
the window) and the tt samples still read -0.51 to +6.09 % (ugf, schematic). Dropped.

**More cascode current in int1, with Cs centred (attempt 3 at ugf_mismatch).** With the
tuning amplifier's offset down, the spread that remains comes from int1 itself: at tt,
samples with the same tuned dVC read up to 4.5 points apart. The fold's cascodes carried
100 uA a side against the 56 uA a side that the resting dac cell moves between them. With
40 uA more a side (top sources wt 537 to 571, cascodes wc 91 to 127 at the same density,
the cm loop's sinks s 3.3 to 5.0), every corner moved up and together: ugf +6.16 % at tt,
+4.33 % at ss_cold, +5.13 % at ss_hot and +6.52 % at ff_cold, samples +3.46 to +8.50 %
(ugf, schematic). The ss_cold corner, which had read -3.0 %, gained most: its cascodes
had lost the largest share of the signal. With the corners within 2.2 points of each
other, Cs was made 5.4 % smaller (w=l=26.07 um), and the loop now tunes int1 to its
design value:

| row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| ugf | +0.75 % | +1.09 % | +0.09 % | +1.08 % |
| ugf_mismatch, samples | -1.83 to +2.60 % | | | -1.83 to +2.98 % |
| tune_loop_pm | 70.7 deg | 71.4 | 77.0 | 57.6 |

The ugf bench at the five crossings reads +0.41 to +1.73 %. The cost is power and noise.
With the cascode current alone, the ones bench read 5.31 mW at tt and the noise bench
115.9 uVrms at tt and 144.0 at ff_cold, 85 C, against 113.3 and 138.7, from the wider top
sources and the larger sinks. The lower Cs lowers the tuned dVC and G1 with it, so the
input-referred noise rises again: the sign-off of 8481168 reads 5.34 mW, and 123.0 uVrms
at tt and 153.4 at ff_cold (schematic). Start-up reads 13.9 us at ss_cold and 6.6 us at
ss_hot, dead_state 1.97 us at ff_cold, sine_gain +0.13 dB. Kept: it closes ugf and
ugf_mismatch, while noise was open by a factor of two before it.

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
at ff_cold settles with int1 on its rails (x1p 0 V, x1n 1.89 V) and int2's summing nodes
and outputs at ground. With x1 on a rail the int2 quads draw more than their top sources
give, the cascodes starve, and the base sinks hold the summing nodes at ground with the OTA
pair off, so no bit reaches the dac. Released from that state, the unchanged circuit was
still there 3 us later (dead_state, ff_cold). Each int2 summing node now has a follower
from vdd with its gate on vcm, which sources current only below about 0.65 V and sits
0.2 V under threshold at the operating point. From the same state the modulator now
recovers in 1.1 us at ss_cold and ss_hot (dead_state, schematic), and the project row
dead_state_recovery (at most 3 us) holds it.

**int2's summing-node common mode wanders with the bit pattern.** After start-up, the
cycle-averaged common mode of the int2 summing nodes moves by up to 16 mV around its final
value at ss_cold, with the x1 swing and the dac pattern. The start-up figure at ss_cold
(about 15 us) is therefore the time of the last excursion past 10 mV, not a slow start.
More low-frequency gain in int2's cm loop is the fix; it is not made yet.

## Noise

Figures in this section are from the noise bench at 85 C, the row's temperature, unless
another bench or temperature is named. At 85 C the ss_cold and ss_hot runs share process
and supply, so they give the same figure. The bench prints each block's share of the
input-referred noise, summed in power over the devices of ngspice's noise2 plot, and it
fails if the shares miss the total by more than 1 % in power.

**The first cut read 95 to 138 uVrms.** The split of the first cut, in uVrms:

| corner | total | input quad | dac quads | top sources | cm sinks | VC buffers | rest |
|---|---|---|---|---|---|---|---|
| tt | 112.9 | 41.8 | 71.8 | 54.8 | 44.3 | 15.3 | 24.9 |
| ss_hot, ss_cold | 95.4 | 35.4 | 58.8 | 44.7 | 34.8 | 13.2 | 31.2 |
| ff_cold | 138.0 | 51.4 | 87.6 | 68.9 | 57.2 | 18.2 | 18.9 |

The cascodes and the OTA were under 6 uV. Flicker led in the quads, in the top sources
(l=0.5 with 0.18 V across the poly) and in the sinks, whose gm R was near 1. The quads'
thermal noise (39 uV at tt, 47 uV at ff_cold) does not fall with area at a fixed W/L, so
it is a floor for every attempt below.

**Attempt 1: 4x quad area, longer top sources, degenerated sinks.** Every int1 quad and the
replica went to w=32 l=16. Each top source became two w=wt l=1 devices over 0.29 V of
poly. The base sinks went to l=8 at the diode's W/L, and the trim sinks to w=6s with about
0.4 V of poly at ff_cold. The bench read 71.3 uVrms at tt and 85.1 at ff_cold. At ff_cold
the quads gave 62.7, the top sources 41.5 (35 of it poly thermal noise), the sinks 32.4,
the VC buffers 15.8 and the rest 16.9. pm_cm at ss_hot fell from 68.3 to 61.3 degrees
(cm_loop), because the trim gates and their degeneration put a slower pole on vtrim, so
the trim sinks were not made any larger.

**Attempt 2: 0.39 V across the top-source poly.** The top sources fell to 28.3 uV at tt,
but the total rose to 130.5 uVrms at tt and 107.8 at ff_cold. The rest grew to 113 uV
(bias core, vbn and vgc references). One int1 top device was left with 0.21 V at tt. The
likely cause is that the two sides then no longer had the same gain from vtop, so noise
on vtop reached the input as a differential signal. The drain loop read 27 dB at DC (drain_loop, tt). The poly went
back to l=8.4.

**Attempt 3: 6.25x quad area.** Every int1 quad and the replica went to w=40 l=20 (the
kit's bin ends at l=20.2 um), with the rest as in attempt 1:

| corner | total | input quad | dac quads | top sources | cm sinks | VC buffers | rest |
|---|---|---|---|---|---|---|---|
| tt | 61.8 | 24.1 | 36.3 | 30.7 | 23.1 | 11.5 | 17.6 |
| ss_hot, ss_cold | 52.3 | 20.6 | 30.4 | 25.4 | 18.3 | 10.1 | 17.3 |
| ff_cold | 75.6 | 29.2 | 44.9 | 38.9 | 30.5 | 14.0 | 14.0 |

The row was met at tt, ss_hot and ss_cold and still missed at ff_cold. The quads' thermal
noise (about 43 uV) and the top-source poly (about 35 uV) were left there, and neither
falls with area. This was the third attempt, so the row stays open.

**The top-source poly left no headroom at ss_cold.** The noise bench run at ss_cold, -20 C
(not the row's temperature) showed 0.36 V across the poly and only 0.025 and 0.048 V across
the int1 top devices, against 0.24 V and 0.14 and 0.21 V in the first cut. At ss_cold the
drain loop holds the drains only 0.43 V below vdd, and the poly's resistance is at its
highest. The drain loop pulled vtop down to 0.33 V and the top devices of int1 and the
replica went into triode. A poly of l=5.5 still left 0.10 V, so the poly went back to the
first cut's l=4.4 (0.17 V at 85 C), and the top devices keep 0.14 and 0.22 V at ss_cold,
-20 C, as on the first cut. This is a headroom fix, not an attempt on the noise row. The
circuit as committed reads:

| corner | total | input quad | dac quads | top sources | cm sinks | VC buffers | rest |
|---|---|---|---|---|---|---|---|
| tt | 64.1 | 24.2 | 36.5 | 38.6 | 23.2 | 11.4 | 6.7 |
| ss_hot, ss_cold | 66.3 | 20.4 | 29.9 | 31.5 | 17.9 | 10.0 | 40.9 |
| ff_cold | 80.1 | 29.2 | 44.9 | 48.8 | 30.6 | 13.9 | 3.9 |

At ss_hot the rest (bias core, vbn and vgc references) rose from 17 to 41 uV when the poly
went back, which is not traced, and that corner keeps only 3.7 uV of margin. The remedies
left at ff_cold are chopping the int1 quads and a lower quad current for the same G. A
top-source degeneration that follows the drain headroom over temperature would bring back
the figures of attempt 3.

**Bias noise dominates the noise bench at -20 C.** At ss_cold, -20 C the bench reads 491
uVrms on the first cut, 715 uVrms with l=5.5 poly and 409 uVrms as committed. Nearly all
of it comes from the bias core (xbias.xm1 alone gave 479 uV with l=5.5 poly) and from the
vbn and vgc references. The path by which this noise, common to both sides, reaches the
input has not been traced. The row is judged at 85 C.

**Longer quads lower K.** At a fixed W/L the tuned dVC rose with the quad length, from 0.278
to 0.292 V (l=16) and 0.311 V (l=20) at tt. At ss_hot it reached 0.349 V, past
the 320 mV clamp. The planned 30 % rise in K moves the tuned range back down.

**VC buffer margin with the larger quads.** The 6.25x quads put several times the source
capacitance on the VC lines, and the VC2 buffer's margin fell to 44 degrees at ff_cold
(vc_buffer). The feedback capacitor went from 2.5 to 3.6 pF, which gives 60.4 to 75.0
degrees over the corners. The output impedance at 1 MHz is 4.2 to 12.2 ohm.

**Supply current of the sizing steps.** The noise bench's vdd current (bias, VC buffers,
tuning loop and int1) at tt, 85 C:

| circuit | vdd current |
|---|---|
| first cut | 2147.5 uA |
| attempt 1 | 2104.8 uA |
| attempt 2 | 2104.7 uA |
| attempt 3 | 2072.8 uA |
| as committed | 2070.9 uA |

At tt, 27 C the committed circuit draws 2286.9 uA against 2343.9 uA on the first cut, 57 uA
less. The saving has not been split by block. The larger dac switches and drivers add
about 39 uA at a bit activity of one half (dac_settle). The ones, sine and start-up runs
were not repeated.

## Integration

The linearity, noise and tuning changes were first measured apart, then together. These
are the failures the merged circuit showed. None of these changes is in the circuit now
(see the entry on the merged tuning cell below).

**The larger quads broke the power row.** With every int1 quad and the replica at w=44.8
l=20 (7x the area, W/L 2.24 to keep the tuned dVC under the clamp), the ones bench read
6.20 mW at tt: 5.71 mW from vdd and 0.48 mW from vrefp (ones, tt, schematic), against
5.4 mW. The larger dac-line charge, the wider dac switches and line drivers, and the
buffers the replica's chopper needed for its larger gates take most of it. The quads went
back to w=16 l=8 with the first cut's dac switches and drivers, and the noise row lost
the area: 136.9 uVrms at ff_cold, 85 C (noise, schematic), against 102.8 uVrms with the
large quads and 80.1 before the drain pair was added. Meeting both rows needs the quads'
flicker removed without their area, for example by chopping the int1 quads.

**The drain pair and the quad area each moved the tuning by about 4 %.** After the merge
ugf read +8.3 % at tt and +10.8 % at ss_hot (ugf, schematic). Taking out the drain pair
alone gave +4.0 % at tt, and going back to w=16 l=8 alone gave +4.1 %. Both change how
much of its signal each fold loses to the output conductance on its quad drains, and the
replica's fold is not a scaled copy of int1's. The drain pair strength of the replica's
fold is now a parameter of wt_fold. A sweep at tt with w=16 quads read +2.4, +1.1 and
-0.1 % at 2, 2.5 and 3 times the fold's own scale, so the replica's pair is as strong as
int1's.

**The merged tuning cell made the sign-off too slow to run.** A whole sign-off of the merged
circuit (quads at w=16 l=8, the drain pair, the own tuning references with coarse and fine
charging, the chopper in the quiet gap) was started on a clean clone and stopped after
20 minutes. Its gm_lin runs took 10 to 18 min each against 1.6 min on the first cut's
tuning cell, and its noise runs 6 min: the gated phases and their logic put many more
time points into every tuning transient. At that rate the 36 gm_lin and 20 ugf runs alone
need several CPU-hours, which no CI run can hold. The circuit was therefore taken back to
the first cut's cells (with the start-up pull and the int2 OTA change), and the merged
cells stay in the history as the record of these attempts. Taken back are the VC2-leg
resistor and the drain pair (input cell), the larger quads, the two-device top sources,
the degenerated sinks and the VC buffer capacitor (noise), and the own references, the
coarse and fine charging and the chopper timing (tuning loop). Entries above that say
"now" of these parts describe the circuit they were measured on. Kept from that work are the
gm_lin sweep over the tuning range, the noise split and the dac settling bench with its
row. Before the linearity, noise and tuning changes can come back, every tuning transient
must cost less: a faster tuning loop that settles in about 1 us, or a DC search on the
replica with a bench that compares it with the tuning transient. (The first cut's own
benches turned out to fit the budget; see simulation cost.)

**Linearity cells on the first-cut tuning cell (attempt 4 at gm_linearity).** The VC2-leg
resistor (50 ohm at w=16 l=8) and the drain pair (tail 10 uA at wx=537) were put back alone,
on the first cut's tuning cell, with the replica's pair as strong as int1's (signoff sim,
one bench and one corner a run, schematic; ugf from the bench of that time, with the dac
resting, and startup from the check that still took the clamp at 320 mV):

| row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| gm_linearity | 1.07 % | 1.13 % | 0.72 % | 1.24 % |
| ugf | +10.9 % | +12.0 % | +41.7 % | +0.9 % |
| startup | 6.19 us | not settled at 20 us | tunes onto the clamp (0.336 V) | 8.72 us |
| noise (85 C) | 106.7 uVrms | 86.6 | 86.6 | 136.4 |
| power | 5.19 mW | | | |

Every margin row held (pm_ota 60.1 to 67.6, pm_cm 68.3 to 74.9, pm_cmfb 76.5 to 83.6,
pm_vc_buffer 64.3 to 73.8, drain_loop_pm 85.2 to 87.0, tune_loop_pm 61.5 to 77.3 degrees),
ones fractions and dead_state held, sine_gain read +0.026 dB. The tuning did not follow:
int1 gains signal from its pair while the replica, whose drains swing with the chopped
full-scale signal, does not. One knob, the replica pair's wx, swept with ugf (tt, ss_hot):
20: +9.3, +20.4 %; 192: +9.2, +24.9 %; 537: +10.9, +41.7 %; 800: +14.1, +46.8 %;
1100: +20.4, +26.0 %; 1600: +43.0, +25.7 %. No value brings either corner inside 4 %, so
the cells stay the first cut's. A replica that sees int1's small-signal drain condition
(its own unchopped pair, or the pair's strength set by the replica's drain swing) is the
step this leaves.

**The drain pair adds noise.** Its two devices put their noise current on the quad drains:
12.4 uVrms at ff_cold, 85 C with the large quads (noise, split by block).

## Benches

**Unity-feedback benches latched.** The ugf, noise and cm_loop benches close x1 back onto
the input through the bench. Unlimited, that loop has a second DC solution with x1 on a
rail and the input cell overdriven, and the operating point landed in it. The bench
feedback is limited to +-0.4 V.

**Open integrators railed in the start-up run.** With a toggling dac drive and no
quantiser, int2 integrated the offset of x1 and railed within 5 us, which pulled the
second summing node 150 mV off. The start-up bench runs the whole modulator instead.

**Every DC point of gm_lin fell back on gmin stepping.** Each of the 105 points of the
old sweep needed it, which made one sweep cost 40 to 75 s, and `.options itl2=200` did not
avoid it. The bench now runs three sweeps of 53 points, about 1.5 times the old DC cost,
on top of the same 4.5 us tuning transient.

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

**Power was counted from vdd alone.** The dac lines and Cs take their charge from vrefp
and return it to vrefn, so the ones bench now reads every source the IP draws on. At tt
it read 5.184 mW from vdd, 0.154 mW from vrefp, 0 from vcm, and vrefn absorbed 0.101 mW
(ones, tt, schematic), 5.34 mW in all against 5.4 mW. A source that absorbs power counts
as zero. int2's OTA had int1's 100 uA output sinks, though its peak current through C2
is about 24 uA. Its sinks are now 40 uA a side, which saves 0.22 mW, and its loop still
has 80 to 87 degrees of margin (ota_loop, int2 load, four corners).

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

**The dac lines were too slow for the larger quads.** At 6.25x the quad area a dac line carries
about 19 pF. On the first cut (w=100 switches) the lines settled with 0.20 to 0.28 ns and
crossed within 46 to 60 ps (dac_settle, tt and ss_cold). With a 4x quad load and the same
switches the time constant was 0.99 ns at ss_cold. The int1 switches went to w=400 and the
line drivers to wp=192 wn=96, which gives 0.24 to 0.41 ns over the corners (0.41 ns at
ss_cold). With the predrivers scaled by 4 as well, the line edges crossed 210 ps apart at
ss_cold, because the falling line lagged. The skew passed through zero as the predriver
pmos went from 8 to 24 um (238, 32 and 137 ps), so the pmos is 16 um, and the lines cross
within 14 to 32 ps at every corner. The flop, drivers and switches draw 110 uA from vdd at
tt with a new bit every cycle, against 31 uA on the first cut.

**The references cannot deliver the dac charge.** With the modulator benches' 50 ohm in
each reference and the chip's 7.2 pF of decoupling a line, the lines settle with 1.65 to
1.84 ns (tau_ref_ns of dac_settle), against 0.68 to 0.76 ns on the first cut. Each edge
takes about 9.5 pC from a reference, which the decoupling cannot hold. The judged figure
holds the references stiff, so that it rates the switches and drivers. The reference path
is not sized yet.

**ngspice time step.** A second `tran` with a smaller step than the first failed on a clock
edge with "timestep too small". Every `tran` of a deck uses the same step.

## Model

The model (model/waitune_model.sv) is the loop as designed, with every block figure taken
from runs of the leaf cells at the corner (benches/model.py): each integrator's cell
current as a cubic in its input for each resting dac state, C1 and C2 from one MIM unit,
each OTA's gain and saturated swing, the summing-node conductance, the comparator's
thresholds in both dac states, the dac path delay from the falling clock edge to the
line crossing plus the return path's delay (the phase of the cell current at 10 MHz), and
the input-referred noise of the noise bench's .noise at the corner's temperature. The
levels' wiring, unit counts and signs are the model's own, so a slip in wt_int1, wt_int2
or waitune shows as a disagreement with the transistor runs.

**The cell is far less linear with the dac resting.** The fit to dI/dV over +-0.5 V with
the dac cell in either state reads 8.7 % (ff_cold), 9.1 % (tt), 14.7 % (ss_hot) and 25 %
(ss_cold) against the gain at zero input, where gm_lin (dac idle) reads 2 to 4.7 %. The
resting dac cell moves 56 uA a side between the cascodes, and the input adds to it or
takes from it. The model's SNDR is 43.2 dB at ss_cold, 48.2 at ff_cold, 51.6 at tt and
55.8 at ss_hot (model bench, schematic cells). At tt the model reads 51.7 dB without
noise, 65.6 dB with the cubic terms set to zero and 70.4 dB with neither (same parameters
otherwise), so the cell's linearity with the dac resting sets the SNDR row. This is the
same cause as the gm_linearity rows; nothing was changed in the circuit for it here.

**Noise is higher when cold.** The .noise estimate of the model bench, at each corner's
own temperature, reads 429 uVrms at ss_cold and 310 at ff_cold (-20 C), 155 at tt (27 C)
and 101.5 at ss_hot (85 C, the noise bench's figure). The noise row is judged at 85 C only.
The cause was not traced.

**KLU slowed the cell sweeps.** With KLU the dc sweeps of the cells with the dac resting
needed gmin stepping at most points and one operating point fell back to a transient one;
without it the same sweeps took a third of the time with no stepping. model_blocks.sp
runs without KLU, and both dac states are one nested sweep, because each `reset` after an
`alterparam` cost more than the analyses.

**The tuning cell dominated the cell sweeps.** With wt_tune in model_blocks.sp for vtop and
vgc, every point of the cell sweeps also solved the replica, its switched capacitor and
its drain loop. The tuning run now prints vtop and vgc with the tuned control voltage, the
ones and sine runs take all three from their own transient, and the block decks hold them
with sources. The drain loop sets vtop from the replica alone, so a held vtop is what the
cells see in the modulator.

**The comparator flickers at its threshold.** Over a slow ramp the decision turned over,
back and over again within one 3 mV step. The threshold is taken as the middle of the
span between the last decision of one kind and the first of the other, which must be
narrower than 10 mV.

**Wrong loops keep the fraction of ones.** With the tt parameters and +0.25 FS in the
model, reversing k0 leaves the fraction at 0.629 (0.621 designed) but takes the x2 peak
from 0.60 to 1.38 V and its rms from 0.21 to 0.61 V; int2 at twice its gain gives x2 rms
0.58 V. The ones and sine runs therefore compare the x1 and x2 peak and rms swings with the
model's at the same corner and input (rows model_swing_ones and model_swing_sine, at most
10 %), and the comparator bench judges the k0 step itself (row comparator_k0).

**The transistor x1 kicks the wrong way at each dac step.** For about 5 ns after each
dac transition x1 moves 60 to 90 mV away from where the step takes it, because the current
step first flows through C1 into the OTA's output before its second stage responds. With
an ideal integrator the model's x1 peak read 0.44 V against 0.52 V on the transistors at
tt (15 %), and 0.51 against 0.63 V in the tone run (18.7 %), while the rms swings agreed
within 7 %. The model now adds the kick to x1: model_kick.sp toggles the dac lines of the
extracted int1 every cycle, with int2's quads as x1's load, and the kick's peak above the
new slope (79 mV at tt) and the time constant that keeps its area (2.4 ns) go into the
model, where int2 sees it too. The worst swing error at tt is then 5.7 % in the ones run
and 9.1 % in the tone run (x1 peak, rerun of the post scripts on the same transistor runs).

## Logic

**Synthesis could not check its own netlist.** After mapping, `check -assert` reported
every output of every kit cell as undriven, because yosys knew the cells only by name.
The synthesis script now reads the typical Liberty as a cell library before the RTL.

**The flop's reset went onto a power-domain cell.** ABC mapped the synchronous reset in
front of the retiming flop onto lpflow_isobufsrc_1, an isolation buffer meant for
switched supplies. The lpflow and probe cells are excluded in dfflibmap and ABC, as the
kit's own flow excludes them, and the reset is now a nor2b_1.

**One counter cannot count both ones windows.** The ones bench's windows abut: the
negative window settles from the edge after the positive window's last counted edge.
The counter needs an idle edge to take start, so a second window on the same counter
would begin one cycle late and end after the run. The ones bench's counter replay runs
two copies of the synthesised counter, and each takes start on the edge before its window.

**The counter in the ones run doubled its cost.** Run through d_cosim inside the ones
deck, the synthesised counter took the whole ones run at tt from 5.5 to 11.2 CPU-minutes
(the same deck in ngspice alone, 104,937 against 188,539 points), about 23 CPU-minutes
more over a sign-off at four corners. The cost is XSPICE's coupling of analog nodes to
event nodes (simulation cost). The counter only observes clk and dout, and nothing of it
feeds back into the analog circuit, so the ones deck is the plain transistor run again
and the post script replays the run into the same gate-level counter afterwards. The
replay runs in Icarus with the kit's cell models at 1 ps resolution. Its inputs are:

- dout, at its crossings of vdd/2 in the run's own ones.txt, interpolated between time points
- clk, at the mid-ramp of the bench's clock source (50 ps after each period starts for
  the rising edge, 15.675 ns after it for the falling edge)
- rst and the two starts, at the times of the sources that drove them when the counter
  ran inside the deck

The clock node sits behind 50 ohm, and its load, estimated from the gate widths on it, is
a few tens of femtofarads, so it lags the source by a few picoseconds. dout changes after
the falling edge, 16.1 to 16.2 ns after each rising edge at tt, so the counter samples
the same bits on the same edges as it would inside the run, and the replay is exact. A
dout crossing within 1 ns of a rising edge fails the run rather than guess the order.
Note that the counter is therefore not part of the transistor run. Its gates never load
dout or the clock, and their timing against the analog edges is not simulated.

At tt the replay read 160 and 95 ones, the bench's own counts (count_error 0), and the
whole run took 7.0 CPU-minutes on a shared machine, of which the post script with the
replay took 1.2 s. A counter whose window starts one edge early (settle 31 and window 257
cycles, in a copy of the RTL) read 161 and 96 on the same ones.txt, count_error 1. The
planted retiming-edge fault left count_error at 0, because the replay holds only the
counter. That fault is judged by logic_bench.

**Two ports on one net.** In the synthesised retiming flop dout and line_p are one net.
The SPICE generator keeps both ports and ties them with a 0 V source, so wt_retime
connects dout to a node of its own (tying both ports to one node would short the
source).

**The synthesised flop moved the line skew.** With the flop from synthesis (clkinv_1,
nor2b_1, dfxtp_1 and a clkinv_1 for line_n) in place of the hand-placed clkinv_1 and
dfxbp_1, dac_settle read the same tau_ns (0.199 ns at tt, 0.275 ns at ss_cold). The
crossing skew of the line drivers went from 45.6 to 58.5 ps at tt and from 59.9 to
80.0 ps at ss_cold. line_n now comes from a clkinv_1 on Q rather than from the flop's
own Q_N stage, the likely cause, which was not traced further. No row judges the skew.

## Layout

`layout/wt_int1.py` draws the first integrator from the kit's layers with klayout.db. The
devices sit in rows, each row on a common diffusion edge inside its own tap ring, with a
metal 2 channel above it for the source and drain strips and one below for the gates. Each
net with more than one track, and every port, has a metal 3 spine between the two stacks
of rows; tracks from the right stack reach the spines on metal 4, so they never meet those
from the left. C1 sits above the right stack. Figures here are from `signoff sim` on the
extracted netlist unless an entry says otherwise.

**Ring corners broke licon.1 and li.5.** The cut arrays of a tap ring's four sides met at
the corners, and the horizontal sides' end cuts had 0.04 um of li around them. The side
arrays now stop 0.3 um short of each corner and the li is 0.33 um wide.

**Narrow resistors broke rpm.1a and psdm.1.** The 0.35 um resistors had 0.2 um of rpm on
each side (rpm must be 1.27 um wide), and the serpentine's segments, 1.95 um apart, each
had its own psdm. The rpm is now at least 1.27 um wide and one rpm and psdm cover a whole
serpentine.

**The top sources broke LU.3 in Magic.** 35.7 um fingers in a ring with no other tap put
their middle 17 um from an n tap. Shorter fingers (17.8 um) passed but made 64 transistors
of the two top sources. Each island of two fingers now has its own well tap on its left, so
the fingers are 71.4 um long and the two top sources are 16 transistors.

**Metal 3 and 4 spacing at the crossings.** A right-stack track turns up to metal 4 at
its left end, and that via pair sat 0.26 um from the first strap of a capacitor row. Tracks
now begin 2.2 um before their first strap.

**The capacitor row shorted four nets (LVS).** The MIM top plates rose through the channel
on metal 4 and met the right stack's metal 4 crossings: ota_zero_p, ota_zero_n and
ota_sense were joined to x1n. The top plate now drops to metal 3 just above its capacitor,
about 1.8 um clear of the bottom plate, and no metal 4 enters a channel.

**Dummies tied off to vss stayed in the netlist (LVS).** netgen drops only dummies whose
terminals are all on one net, so a dummy with its gate on vss and both ends on vc1 counted
as a fifth quad device. Every dummy is now shorted to the strip it sits on.

**Wide straps shorted vc1 to vss (LVS).** Straps 2 um wide over the outer strips of a quad
reached the ring's tie. Only inner strips get the wide strap.

**Extraction moved ugf by 4 %.** ugf read -3.36 % extracted against +0.75 % on the
schematic (tt). The extraction put 615 fF between s1n and x1p, 4.5 % of C1: Magic counts
metal 4 over metal 3 as wiring even where capm lies between them and shields it. The top
plates are now strapped by three 0.8 um metal 4 strips a unit instead of a full sheet,
which leaves 146 fF across C1 (1.1 %), and ugf reads -0.03 % (ugf, tt, extracted). The
rest is counted twice by the extraction and stays in every extracted figure.

**Extraction took pm_ota to 50 degrees.** With the real int1 around it the OTA loop had
59.3 degrees on the schematic at tt and 54.8 at ff_cold (ota_loop, the command bench that
cuts the loop inside wt_int1), and the extracted netlist read 50.8 at tt. Two causes:
- The input pair was drawn ABBA with its dummies on the outer strips, which are o1n, so
  both dummies loaded one first-stage output only. The pair is now AABBBBAA with the tail
  on the outer strips and the dummies shorted to it: 53.5 degrees at tt.
- C1's dummy columns had both plates on x1p, which put 130 fF more on x1p than on x1n.
  They are now on vss.
The compensation was then retuned for the drawn load, one sweep of Rz (1.0 to 6.0 um) and
Cc (18.5 to 22 um) on the extracted netlist at tt and ff_cold. Rz 2.0 um and Cc 19.5 um
give 57.9 to 66.6 degrees over the corners with GBW 69 MHz at ss_hot, above its 65 MHz
target; Cc 20 um would give 60 degrees at ff_cold but GBW 64 MHz at ss_cold. int2 keeps
its own values. The cmfb_loop bench now gives its int1 OTA these values and its int2 OTA
int2's eight output units, as the levels have them: pm_cmfb 76.2 to 82.2 degrees (schematic).

**The retuned compensation fails ugf at one crossing.** At ff_cold_rc_high (ff, 1.9 V,
-20 C, res and cap high) ugf reads -18.8 % (make crossings, extracted; -21.0 % on the
schematic), with x1 swinging 1 V peak to peak at the dac's 16 MHz and the summing nodes
0.45 V apart, where int2's values gave +0.3 %. The OTA no longer holds its summing nodes
through the dac's current steps there, and whether it recovers depends on Cc rather than
Rz. One sweep on the extracted netlist at that crossing: Cc 18.5 um reads -0.1 to +0.5 %
for Rz 2.0 to 2.75 um, Cc 18.75 um +0.2 % at Rz 2.75 but -66.5 % at Rz 2.0, and Cc 19 to
20 um -17.6 to -22.2 %. Cc 18.5 um gives pm_ota 53.3 degrees at ff_cold, a sign-off corner,
so Cc 19.5 um stays and the crossing is listed in `signoff/pending`. The cause to look at
is the class-A output stage: its sinks are twenty units of the constant-gm bias, which is
lowest at fast process with high resistance, against the tuned dac current of 94 uA a side
at every corner.

**The planted nulling-resistor fault is no longer caught.** It shortens wt_ota's default
Rz, which int1's OTA no longer takes (it is drawn, with its own values), and int2's OTA
keeps 68 degrees with it (ota_loop, tt, schematic). It stays in as a listed miss.

**The layout now takes the OTA's sizes from the schematic.** The drawn compensation was
typed into the layout script as numbers, so an edit of the schematic did not reach the
GDS, and the planted fault reached no drawn device. wt_ota's defaults are now int1's
values (Cc 19.5 um, Rz 2.0 um, 20 output units), which int1 takes, and int2 and the bench
OTAs state their own (int2: Cc 18.5 um, Rz 2.75 um, 8 units). Every instance keeps exactly
the values it had. The layout script reads cc_w, cc_l, rz_l and no from int1's xota line
over wt_ota's defaults, and stops with an error on a missing file, instance or parameter,
or a value that is not a plain number. The GDS drawn this way equals the one drawn before,
shape for shape on every layer, and the drawn block's own configuration still ends
SIGNOFF PASS.

The planted fault now cuts the default Rz to 0.2 um, which takes it from 2.85 to 0.95 kohm
at tt (the contact heads dominate), and its build redraws the layout. The drawn int1 then
carries the short resistor, which the extraction keeps (l = 0.2, LVS matches):

| pm_ota, extracted int1 | tt | ff_cold |
|---|---|---|
| as drawn | 61.4 deg at 85.8 MHz | 57.1 deg at 102.7 MHz |
| planted fault | 46.9 deg at 64.0 MHz | 44.3 deg at 79.0 MHz |

The figures are from `signoff sim` of ota_loop on a patched copy and on a clean one, each
with its own `make layout`. int2's loop reads 81.3 degrees at tt and 80.2 at ff_cold in
both. The whole sign-off has not been run with the fault. Note that at 0.2 um the two
contact heads of each Rz come 0.04 um apart on li and 0.10 um apart on metal 1, so the
faulted layout also breaks li.3 and m1.2 (two errors each in the kit's KLayout deck).

**The extracted netlist cost 43 to 90 % more simulation time.** A ugf run at tt took 110 s
against 59 s on the schematic, with 180 transistors in int1 against about 55 device
evaluations (the schematic's m=8 and m=20 devices are evaluated once). Longer fingers on the
top sources, cascodes, OTA sinks and drivers and the cm sinks brought int1 to 105
transistors and the run to 85 s. Of the rest, the ten shorted dummies cost about 9 s and
the parasitic capacitors about 5 s (one run each with them taken out of a copy of the netlist). The
dummies stay, because they keep the outer fingers' diffusion like the inner ones'. KLU,
which the ugf, gm_lin, tune_loop, ota_loop and cm_loop decks now use, took the ugf run
from 85 to 65 s with the same figure, and gave the same figures on the other four at tt.

**Not drawn.** The VC2-leg degeneration that the plan puts beside each quad is not in the
circuit (it was taken back, see integration), so it is not drawn. C1 has dummy columns at
both ends but no dummy rows, because each column's plates leave through its top and bottom
edges.

## Crossings

**int2's summing nodes rested low when hot at 1.7 V with low resistors.** At the crossings
ff_hot_1v7 and ss_hot_rc_low, dead_state gave no value with the first cut's int2 sinks: the loop leaves the stuck state
and toggles, but int2's summing-node common mode ends 68 and 75 mV below vsum, outside
the row's 50 mV window (make crossings, schematic). A probe of the same run at
ff_hot_1v7 (mean over 2.5 to 3 us) finds s2p and s2n at 0.770 V against vsum 0.836 V,
with 0.125 V across the trim sinks' poly and 0.254 V across the base sinks', so the trim
sinks still carry about 55 % of the sink current. The int2 fold delivers less cascode
current there than the base-plus-half-trim current its cm loop is centred on, and the
loop's proportional gain (a sense pair into a mirror) takes about 66 mV of error to cut
the trim that far.

The probe over the four corners and four crossings (3 us from the stuck state, means over
2.5 to 3 us, schematic) shows why: the sense pair's d1 branch carries 4.1 to 5.2 uA
everywhere, as the trim needs, while its tail follows the bias current from 9.9 uA at
ss_cold to 20.3 uA at ss_hot_rc_low, and so do the base sinks (7.5 to 16.2 uA). The
cascode current they all sink stays at 30 to 34 uA. Where the bias is high, the base
sinks leave little for the trim and the tail gives the vsum side most of its current, so
the pair must sit far off balance. The int2 summing-node error, s2 common mode less vsum,
for a few settings of the base sinks (kb, their share of the first cut's) and the trim
mirror (kt, its ratio to the sensed current):

| kb, kt | tt | ss_cold | ss_hot | ff_cold | ff_hot_1v7 | ss_hot_rc_low | ff_cold_rc_high | ss_cold_rc_low |
|---|---|---|---|---|---|---|---|---|
| 1, 4 (first cut) | -24 mV | +3 | -38 | -17 | -65 | -77 | +1 | -25 |
| 0.2, 4.6 | -9 | +15 | -15 | -3 | -36 | -44 | +13 | -8 |
| 0.2, 5.2 | -20 | +1 | -29 | -14 | -47 | -56 | -1 | -20 |
| 0.15, 5.0 | -14 | +7 | -24 | -10 | -42 | -51 | +4 | -15 |
| 0.2, 4 | +7 | +37 | +2 | +12 | -20 | -27 | +31 | +8 |
| 0.15, 4 | +11 | +40 | +6 | +14 | -18 | -22 | +32 | +10 |

A larger trim ratio moves every corner down, a smaller base share lifts the hot corners
most. int2's base sinks now run at one fifth (kb = 0.2, longer poly for the same 0.2 V)
with the trim ratio kept at 4, which brings the spread from -77..+3 mV to -27..+37 mV.
int1 and the replica keep kb = 1; int1's summing-node error reads -28 to +30 mV in the
same probe. With the change (signoff sim, schematic), dead_state recovers in 1.19 us at
ss_cold and 1.31 us at ff_cold, and in 0.75 to 1.50 us at all five crossings; startup
reads 4.28 us at tt, 18.4 at ss_cold, 9.06 at ss_hot and 9.72 at ff_cold (int2's
summing-node common mode is the slowest quantity at all but tt); the ones fractions and
the power at tt (5.12 mW) hold.

**int1's larger cm loop at ss_hot_rc_low.** After int1's cascodes went to 140 uA a side
and its cm loop from s 3.3 to 5.0 (tuning loop, attempt 3 at ugf_mismatch), the crossings
ran again on the cells of 8481168 (make crossings, schematic). pm_cm fell from 66.0 to
53.6 degrees at ss_hot_rc_low and from 69.0 to 57.5 at ff_hot_1v7: the sense pair and the
trim mirror scale with s, so the loop's gain rose by half. And dead_state gave no value at
ss_hot_rc_low: int1's summing-node common mode rests at 0.819 V against vsum 0.871 V, the
mechanism int2 showed, now that int1's base sinks are 1.5 times larger. Both stay open.
Carrying the extra cascode current in sinks that follow the top sources' current density
(a pmos copy on vtop into an nmos mirror) rather than the bias current would leave the
loop's gain and its base share where they were.

**ugf at the hot crossings.** With the ugf bench's dac resting in one state the first
integrator read -5.68 % at ff_cold_rc_high and met the other crossings; with the dac
toggling it reads +0.74 % at ss_cold_1v9, +4.49 % at ff_hot_1v7, +3.62 % at
ss_cold_rc_low, +4.77 % at ss_hot_rc_low and -2.49 % at ff_cold_rc_high (make crossings
bench set, schematic). The two hot crossings stay listed; not traced further.

## Simulation cost

**Whole-modulator runs cost 2.4 s of CPU a clock cycle.** The ones run at tt took 24.7 min
for its 608 cycles, against the plan's 1.5 s a cycle. In a 2 us trial, device evaluation
took 228 of 301 s, over 423 transistors; the kit's inv_8 predrivers, 16 parallel devices
each, made 64 of them. The predrivers are now two fingered devices each, and the maximum
step of the ones and sine runs is 0.5 ns instead of 0.25 ns (one bit in 256 moved at tt).
With a few other runs on the machine, the ones run then takes 17.1 min (1.7 s a cycle);
with all eight cores busy, 23 to 26 min. The start-up runs (28 us) ran past the 30-minute
time-out at 0.5 ns and now step at 1 ns, where only cycle averages are judged.

**The start-up bench ran the modulator twice.** A 12 us reference run with a slower ramp
gave the final values for the 16 us judged run, so the bench cost 28 us of whole-modulator
transient a corner, the largest share of the sign-off. It is now one 20 us run from the
1 us ramp. The final values are means over its last 64 cycles, and the run fails unless
they agree with the 64 cycles before them within half of each tolerance, so a loop still
moving at the end is caught without a second run. The clamp and design-window checks on
the final values stay. The whole-modulator decks use the KLU solver. On the ones bench at tt it gave the same
fractions as the default solver (0.625 and 0.371), and its bit stream left the default
solver's after about 80 cycles (68 of 576 bits differ), as a loop that amplifies rounding
differences must.

**A longer time step made the ones run slower.** With a 1 ns maximum step in place of
0.5 ns the ones run at tt had not finished after 15.6 min, against 12.4 min, so 0.5 ns
stays. The whole
sign-off still takes about an hour on eight cores, twice the plan's budget; the ugf and
gm_lin tuning transients take the first 20 minutes.

**The run-time estimate of 240 CPU-minutes was taken on a crowded machine.** Timed again
with eight single runs at a time on the eight cores and nothing else running (signoff sim,
one bench at tt a run, this commit's cells), a run costs: ones 4.3 min, startup 4.2,
sine 4.1, dead_state 1.2, gm_lin 1.1, ugf 0.8, tune_loop 1.0, noise, cm_loop and
drain_loop 0.5 each, dac_settle 0.35, the other benches under 0.1. Over the sign-off's
runs (four corners, the fixed-seed samples, the planted fault) that is about 110
CPU-minutes. The earlier figures came from runs that shared the machine with up to 30
other simulations. The whole sign-off's own figure is in the README.

**The drawn first integrator took the sign-off over its budget.** The first whole sign-off
with wt_int1 extracted (6a3a858, .ci/run on a clean clone, eight runs at a time) took
156.1 CPU-minutes against 150. The benches that instantiate int1 ran longer (ones 7.9
CPU-minutes a run there), and every run paid for sharing the machine: one gm_lin run at tt
took 52 s of CPU alone, 54 s with four at a time and 61 s with eight. The sign-off now runs
at most four at a time, and the same work took 123.8 CPU-minutes and 31.8 min (e3b5975),
with the same figures.

**The counter in Icarus doubled the cost of the ones run.** With the self-test counter
run through d_cosim, a 3 us cut of the ones deck at tt, run alone in ngspice, took
110.5 s of CPU against 55.8 s without it, and its time points went from 16,457 to 29,150.
A single adc_bridge with no Icarus behind it cost 87 to 94 s, on the clock or on dout
alike, so most of the cost is XSPICE's coupling of an analog node to an event node and
not the gate-level simulation. The extra points are small steps spread over the whole
cycle. Zero gate delays in Icarus (98.7 s) and 1 ps bridge delays, the least the bridge
takes (99.1 s), left the number of points unchanged. The whole run's figures are under
logic, where the counter is now replayed after the run. With the changed time steps the
positive window read 161 ones against 160, one bit of the loop's rounding.
