# Design failures

Each failure met while designing, with its cause and the fix. Block figures come from the block decks in benches/blocks, whole-macro figures from the benches that signoff runs.

## Core

- **Line change of 1.7% with the circuit as first drawn.** The nfet's drain conductance in weak inversion moves its current 7 to 11% per volt even at L = 20 um, and M2, M3 and M5 all saw the supply. M3 and M5 now drain into node a, and M2 has an upper part on its own gate. Line change 0.28% at every corner (line bench).
- **A swapped beta multiplier latched at 85 uA.** A pMOS diode over M1 was tried to cancel the drain effect, but its running point is unstable. Dropped.
- **Mismatch sigma of 27 mV on vcore** with M3 and M5 as diodes at their own gates, because each pair current became a chain of differences between mirror currents. With both drains into node a and larger mirror units it is 7.5 mV over 20 draws at tt (refcore_op deck).
- **Start-up took 1.2 to 1.5 ms**, because about 4.5 pF of MOS-resistor gate sat on vcore (W 2 um, L 19 um devices) and the injector let go at vcore near 0.5 V. The resistor devices are now W 1.2 um, L 10 um, and the core settles in about 140 us.
- **The 100 ms ramp at ff, 70 C, 1.5 V started the core only near 1.45 V.** The startup's pull-down was a full copy of IP and matched the picoamp pull-up, so the injector never fired while IP crept at 30 pA. A weaker pull-down and a wider pull-up start it at 0.9 V.

## Buffer

- **DC loop gain of 60.8 dB at tt in the first cut.** The lvt nMOS in weak inversion keeps a drain conductance near 4 nS whatever its length. Cascodes on the pair and a standard pfet bias mirror raised the gain above 70 dB on the block.
- **Gain fell to 62.5 dB at ff, 70 C**, where the lvt output pMOS needs only 0.2 V of VSG and starves the devices on its gate. Floating current halved, output units cut from 10 to 5 at the same quiescent current.
- **Widening the bias mirror to W = 8 doubled its drain conductance**, since that width sits in another model bin. Back to W = 4.
- **The pair had only 0.14 V of VDS at ff, 70 C** with the cascode gates on the nMOS stack bias. The cascode gates moved to the mirror node.
- **Phase margin of 49.6 degrees** with a fast, 130 nA core and a 5 MOhm tap, from the pair's gate capacitance on the tap. Smaller pair and 1.6 pF Miller capacitors, 57 degrees on the block.

## Ladder

- **The feedback pole sat near 100 kHz**, from string, tree junction and wire capacitance, far below the plan's 0.8 MHz. Switches cut to W = 1 um and a 1 pF feedforward capacitor added from top to tap 16.
- **Switch on-resistance of 4.9 MOhm** at a 0.85 V tap at ss, 0 C, 1.5 V, with both devices at L = 0.5 um. The pfet is now at L = 0.15 um, 470 kOhm at most.
- **fb read 0.048% off at one code** under the default reltol at a high-impedance node. The ladder deck runs with tight tolerances.

## Simulation of the whole macro

- **One trim took 52 s**, almost all of it in the kit's behavioural res_xhigh_po, which needs hundreds of Newton iterations per operating point. The string was 233 unit instances. Each piece of the string is now one instance drawn to the length of its units, 33 in all, and an operating point takes about 1 s.
- **Plain operating points landed in false states** at a few codes and corners (for example code 17 at tt: fb at -0.58 V and vref at the supply). In them a short string piece carries over 100 V, where the kit's field term turns its resistance negative. ngspice reports such a point as converged. Every operating point is now refused unless the core runs and fb is within 10 mV of vcore, and is then taken again by ngspice's transient operating point (optran) from zero, which follows the macro's real power-up.
- **A dc sweep of temperature gave false states at 4 of 29 points**, since each point of a temperature sweep is solved again from zero. The drift bench steps the temperature as a loop of checked operating points, and the line bench does the same for the supply.
- **The startup benches could not take the trim's operating points** while their supply was a ramp from zero, because optran starts the supply at its ramp's first value. The supply is flat at vdd while the trim runs and starts from zero only for the ramp.
- **A drift run at the slow corner took 148 s.** After one refused point, the optran setting stayed on for the rest of the temperature loop, so every later step became a 2 ms transient. The drift and line loops now turn ngspice's default back on after each checked point (74 s at slow).
- **Deck slips in ngspice's control language.** A `>` inside `let` is taken as an output redirect and wrote stray files, so comparisons use `gt` and `lt`. A `reset` between the two injections of the Tian probe dropped the first AC plot, so the probe's sources are switched with `alter` on their AC magnitudes instead. `meas` does not accept `vdb()` of a computed vector, so the loop gain in dB is a vector of its own.
