# Design failures

Each failure met while designing, with its cause and the fix. Block figures come from the block decks in benches/blocks, whole-macro figures from the benches that signoff runs.

## Core

- **Line change of 1.7% with the circuit as first drawn.** The nfet's drain conductance in weak inversion moves its current 7 to 11% per volt even at L = 20 um, and M2, M3 and M5 all saw the supply. M3 and M5 now drain into node a, and M2 has an upper part on its own gate. Line change 0.28% at every corner (line bench).
- **A swapped beta multiplier latched at 85 uA.** A pMOS diode over M1 was tried to cancel the drain effect, but its running point is unstable. Dropped.
- **Mismatch sigma of 27 mV on vcore** with M3 and M5 as diodes at their own gates, because each pair current became a chain of differences between mirror currents. With both drains into node a and larger mirror units it is 7.5 mV over 20 draws at tt (refcore_op deck).
- **Start-up took 1.2 to 1.5 ms**, because about 4.5 pF of MOS-resistor gate sat on vcore (W 2 um, L 19 um devices) and the injector let go at vcore near 0.5 V. The resistor devices are now W 1.2 um, L 10 um, and the core settles in about 140 us.
- **The 100 ms ramp at ff, 70 C, 1.5 V started the core only near 1.45 V.** The startup's pull-down was a full copy of IP and matched the picoamp pull-up, so the injector never fired while IP crept at 30 pA. A weaker pull-down and a wider pull-up start it at 0.9 V.
- **A supply dip to 0.3 V left the core idle for milliseconds.** The first start-up sensed the core's current against a fraction of IP, and a pull-up of one pfet under a pMOS diode that gave picoamps at ss, 0 C, 1.5 V. After the dip vcore sat near 0.32 V with the injector released, and vref came back after 19 ms. The start-up now releases kick only while vcore is near its level (MSV, gate on vcore) and IP really flows (MSD, a mirror of M1), in series, against a pull-up of four long pfets with their gates on vcore. Recovery from dips and forced states is 0.15 to 0.53 ms on the schematic core (brownout bench).
- **A pull-up of one 0.42/20 pfet gave the core a second operating point at ff, 70 C.** It sourced some 100 nA once the core ran, more than MSD could sink, so kick settled part way up and the injector held the core at 0.84 uA. Four such pfets in series give 22 nA there and 5 nA at tt.
- **An injector of W 0.42, L 20 gave no operating point at zero supply at ss.** The transient that starts the startup benches failed at t = 0. W 0.5 is in the same bin family and solves.
- **Kick stayed low during a 100 us supply ramp**, because the pull-up carries only picoamps below 1 V of supply, so ready was high and did not hold the buffer. A 200 fF MIM capacitor from vdd to kick makes kick follow any fast ramp.
- **ready rose 20 us after the injector let go**, while vcore was still 4% high from the injection, and vref peaked at 1.06 (tt) and 1.10 (fast) times its trimmed level on the 100 us ramp. ready now charges from a weak copy of IP into a 0.8 pF gate capacitor, so the buffer is released once vcore has settled (peaks 1.007 to 1.014).
- **The extracted core recovered from a 0.5 V dip in 948 us against 1,023 us at first**, where the schematic took 523 us. The wiring on kick (56 fF) and ready (55 fF) slowed the start-up. The start-up got its own row with kick's devices beside the buses (kick 47 fF, ready 23 fF).
- **vref peaked at 1.10 times its trimmed level after a 5 us dip to 0.9 V (tt).** The core ran on through the dip, but the buffer dropped out: with vdd near vref the loop drove the output pMOS fully on, and the returning supply found it wide open. A dip that stops the core leaves ready high as well, since only kick clears it and kick rises only on the supply's return. A supply-low sense now clears ready during the dip itself: an lvt pfet from vdd with its gate at vcore must source a copy of IP, which it does only above about 1.43 V at ss, 0 C, 1.28 V at tt and 1.11 V at ff, 70 C, so the buffer is held through every dip deep enough for it to drop out. Peaks after 5 us dips to 0.5 V to 1.4 V are 1.00 to 1.02 (schematic core, dip decks at tt, slow and fast).
- **The first sense device, W 1 um by L 20 um, coupled vcore to the supply.** Its gate sits on vcore and its channel at vdd, so 170 fF of gate carried each supply edge into vcore, and a 50 us dip to 1.4 V then peaked at 1.054 (tt), above the 1.05 of the new brownout_peak row. At W 0.42 um, L 8 um (3.4 um2 of gate) the same dip peaks at 1.029, with the same trip points within 10 mV.
- **The trimmed output's drift curve had its vertex near 20 C** at every corner, so its box drift was 15 to 17 ppm/C where the same curvature centred gives about 9. A slightly wider M4 lowers the PTAT part of its VGS. W 2.2 um overshot to a vertex near 48 C (17.4 ppm/C on vcore at tt), W 2.1 um puts it at 33 to 35 C and the trimmed output at 9.4 to 9.5 ppm/C (drift bench, every corner, schematic core).
- **The drawn sense node carried 70 fF of wiring**, 26 fF of it beside supply_low and 16 fF beside vcore, because its devices sat at the far ends of three rows from the bus field. At 0.9 V of supply the sink's few nanoamps could not pull it down within a 5 us dip, so the sense never tripped and vref came back at 1.072 times its trimmed level (tt, extracted core). The sink moved from the sinks row to the start-up row, and every sense device now sits at the bus field's end of its row: 23 fF, and a peak of 1.035 after the same dip.

### Power-down, hysteresis and vref_ok

- **At sf a 5 us dip to 0.9 V returned with a peak of 1.057 times the trimmed level** (extracted core). The sense's single sink unit, its current already down to a fifth of IP at 0.9 V of supply, slewed supply_ok at 0.1 V/us, so the sense tripped only as the supply came back. Three sink units and a pfet of W 0.84 um slew it three times as fast, and the same dip peaks at 1.004 (dip deck at sf, extracted core).
- **Two hysteresis units on two sink units gave 61 mV of hysteresis** (schematic core, slow), since the sense pfet sits in moderate inversion at its trip, where its VSG moves more than n VT ln 2 for twice the current. One unit at L 15 gave 23 mV on the schematic and 28 to 32 mV extracted, and at L 18 it is 25 to 27 mV extracted (sense bench, every corner).
- **The flag's first delay was too short at every corner.** Four series pfets of W 0.42 um on pgate sit in the low-threshold bin and gave about 8 nA, so vref_ok rose 180 us after ready at the slow corner while the buffer needed 340 us to settle, 188 us with the flag high and vref outside 1 % (sense bench, schematic core). An nfet of W 1 um, L 20 um on ngate gives about IP/10 in the wide bin.
- **A delay node discharged from vdd read as settled on a supply ramp from zero**, where every node starts at zero, so vref_ok rose at 0.9 V of supply and stayed up for 0.1 to 1.1 us while vref was still rising (startup bench). The node now charges up from zero through a pMOS mirror of the nfet sink, three units in series, and a supply ramp starts it as not settled.
- **A gate capacitor to vdd on the delay node shortened the delay to a few tens of us**, since a pMOS gate capacitor is large only once the node is a threshold below vdd. It was meant to lift the node with a supply returning from a deep dip. Dropped, and the nfet gate capacitor to vss kept.
- **vref_ok came back high for 0.2 to 1 us on the return from a dip under 0.9 V**, before the ready chain had cleared the delay, because at that supply the chain's long inverters switch slowly (brownout deck, every corner). The flag's NOR takes supply_low as a third input, which is high through the dip and the return.
- **The squared-up ready lost a clamp that the slow one gave by accident.** The old hold pfet's gate sat on ready's 0.8 pF, which lagged a returning supply by about 0.5 V, so the hold clamped gate_p while the loop recovered. With a ready that follows vdd at once, a 50 us dip to 1.4 V at fast returned with a peak of 1.088. ready now rises through a copy of IP into 0.8 pF at about 10 mV/us and falls at once, and the same dip peaks at 1.034 (brownout deck at fast, extracted).
- **vref_ok rose for 0.2 us on the return from a 5 us dip to 0.3 V at fast**, once the supply was back above 1.0 V and before the start-up had cleared the delay, since the sense had not tripped in the dip (its sink's current collapses with the core) and the delay node kept its settled state. The flag's NOR takes a long inverter of ready as a fourth input: ready, which rises at 10 mV/us, is still under half the supply through that return (brownout deck at fast, extracted).
- **A device that held the flag low while ready lagged vdd let it rise again before vref.** On a 50 us dip to 1.1 V at fast, just under the ramp's trip, it took vref_ok low on the return and released it as ready caught up, 30 us before vref was back within 1 %. Dropped, and the flag is counted only once driven low.

## Buffer

- **DC loop gain of 60.8 dB at tt in the first cut.** The lvt nMOS in weak inversion keeps a drain conductance near 4 nS whatever its length. Cascodes on the pair and a standard pfet bias mirror raised the gain above 70 dB on the block.
- **Gain fell to 62.5 dB at ff, 70 C**, where the lvt output pMOS needs only 0.2 V of VSG and starves the devices on its gate. Floating current halved, output units cut from 10 to 5 at the same quiescent current.
- **Widening the bias mirror to W = 8 doubled its drain conductance**, since that width sits in another model bin. Back to W = 4.
- **The pair had only 0.14 V of VDS at ff, 70 C** with the cascode gates on the nMOS stack bias. The cascode gates moved to the mirror node.
- **Phase margin of 49.6 degrees** with a fast, 130 nA core and a 5 MOhm tap, from the pair's gate capacitance on the tap. Smaller pair and 1.6 pF Miller capacitors, 57 degrees on the block.
- **The hold device leaked into gate_p at ff, 70 C.** An lvt pMOS of W 0.42, L 1 at zero VSG leaked 633 pA with ready high, which moved the offset by 1.3 mV and the gain from 72.5 to 71.6 dB. At L 8 it leaks 42 pA and still holds gate_p within 3.4 mV of vdd from 0.6 V of supply at ss, 0 C.
- **A hold device of standard pfet let vref reach 0.6 V during the ramp at ss, 0 C**, because it needs 1.1 V of VSG there. The hold device is pfet_01v8_lvt.
- **A smaller rise capacitor looked like a cure for the peak after a dip.** With Crise at 10 by 10 um the 5 us dips at tt peaked at 1.00 to 1.02 instead of up to 1.10, and at 22 and 31 um they peaked higher still. With the supply-low sense in place the drawn 15.6 um gives the same peaks, so Crise stays as it was, and the supply-step response that it was sized for is unchanged.
- **The input pair could not be a common centroid** with one W 4 um device a side. Each side is an instance array of two W 2 um units in an A B B A row with dummies (offset without mismatch 0.16 to 0.54 mV on the buffer's own bench).
- **A planted slip in the output nMOS (L 0.6 um for 6 um) raised the supply current only to 0.78 uA**, below the 1.0 uA that the row could see, because the pMOS side of the class-AB loop sets the output pair's quiescent current and the wider nMOS only pulls gate_n down. The supply-current fault drops the digit in the output pMOS instead (L 0.5 um for 2.5 um), which draws 3.11 uA (idd at tt, run outside signoff's fault check).
- **A held buffer pulled vref to zero within 5 us** of ready falling, at every corner. With gate_p at vdd the class-AB floating pair lifted gate_n to near vdd and the output nMOS discharged vref, so a sag under the sense's trip blanked the reference. The output nMOS is now held off while ready is low and vref decays through the ladder (to 0.9 V in about 11 us and to 0.5 V in 126 to 166 us). Holding gate_n and the sinks alone let the output pMOS come on while gate_n recharged, and vref overshot to 1.28 times its level after a 5 us hold, so gate_p stays held after ready rises until the sinks' bias is back.

## Ladder

- **The feedback pole sat near 100 kHz**, from string, tree junction and wire capacitance, far below the plan's 0.8 MHz. Switches cut to W = 1 um and a 1 pF feedforward capacitor added from top to tap 16.
- **Switch on-resistance of 4.9 MOhm** at a 0.85 V tap at ss, 0 C, 1.5 V, with both devices at L = 0.5 um. The pfet is now at L = 0.15 um, 470 kOhm at most.
- **fb read 0.048% off at one code** under the default reltol at a high-impedance node. The ladder deck runs with tight tolerances.
- **A single pfet of W 1, L 20 on ibias gave a pull of 7.5 nA instead of 2.5 nA**, since its narrower model bin has a lower threshold than Mbias. The pull-up is seven pfets of W 4, L 19 in series, in Mbias's own bin (2.06 nA at every corner).
- **Pull-downs at 1:1 with their diode drew 2.39 nA at tt and 2.88 nA at fast** from a pin driven to vdd, through the drain voltage. They are L 12 against the diode's L 10 (2.01 and 2.42 nA).
- **The first drawing of the NAND2s shorted their stack nodes and t4b to vdd**, with the pMOS in line with the nMOS over one channel. LVS caught it, and the pMOS sit 0.65 um to the right of the nMOS.

## Simulation of the whole macro

- **One trim took 52 s**, almost all of it in the kit's behavioural res_xhigh_po, which needs hundreds of Newton iterations per operating point. The string was 233 unit instances. Each piece of the string is now one instance drawn to the length of its units, 33 in all, and an operating point takes about 1 s.
- **Plain operating points landed in false states** at a few codes and corners (for example code 17 at tt: fb at -0.58 V and vref at the supply). In them a short string piece carries over 100 V, where the kit's field term turns its resistance negative. ngspice reports such a point as converged. Every operating point is now refused unless the core runs and fb is within 10 mV of vcore, and is then taken again by ngspice's transient operating point (optran) from zero, which follows the macro's real power-up.
- **A dc sweep of temperature gave false states at 4 of 29 points**, since each point of a temperature sweep is solved again from zero. The drift bench steps the temperature as a loop of checked operating points, and the line bench does the same for the supply.
- **The startup benches could not take the trim's operating points** while their supply was a ramp from zero, because optran starts the supply at its ramp's first value. The supply is flat at vdd while the trim runs and starts from zero only for the ramp.
- **A drift run at the slow corner took 148 s.** After one refused point, the optran setting stayed on for the rest of the temperature loop, so every later step became a 2 ms transient. The drift and line loops now turn ngspice's default back on after each checked point (74 s at slow).
- **Deck slips in ngspice's control language.** A `>` inside `let` is taken as an output redirect and wrote stray files, so comparisons use `gt` and `lt`. A `reset` between the two injections of the Tian probe dropped the first AC plot, so the probe's sources are switched with `alter` on their AC magnitudes instead. `meas` does not accept `vdb()` of a computed vector, so the loop gain in dB is a vector of its own.
- **The MOS resistors' vds/vdsat could not be read from the extracted core**, whose devices are renumbered. The drift bench copies the node voltages of each stack's top unit onto a replica of the unit in the bench and reads its vds and vdsat. Nets that benches read inside the core (a, b, s1, s2, vr1, vr2, the stack nodes) are brought up to refcore's own level, where the schematic and the extracted core name them alike.
- **Magic's DRC found 106 n-diffusions more than 15 um from a p-tap** (LU.2), with only a ring around the nMOS region. The layout has tap strips between the rows, joined to the rings.
- **The centroid array's rows had different heights**, because rows holding M6 or M7 need one more track, so the pairs' centroids were off. Every row of a group has one channel height.
- **A let vector made in one analysis was missing in the next**, since every analysis opens a plot of its own. Values carried across analyses go in variables or the const plot (a string variable rounds to six digits).
- **ngspice's @ probe cannot name a device of an instance array**, since it ends the name at the first ], so array units are listed with show in the block decks.
- **The extracted ladder lost the tap nodesets** that ladder.spice held inside its subcircuit, so false operating points fell back to op.inc's 2 ms transient more often. The string now sits at the ladder's own level, where the extraction keeps the tap names, and the nodesets are deck includes typed out by ladder_gen.py (benches/ladder_nodeset.inc for the macro, ladder_nodeset_blocks.inc for decks that place the blocks). Refused operating points over trim, drift, line and idd at tt, slow and fast fell from 27 to 10, and the set's wall time from 101 s to 75 s (buffer and ladder extracted, schematic core).
- **The core's current, read as the branch current of a 0 V source under a probe pfet, alternated by 10 % from step to step**, the ringing of trap integration in source currents, and a wake-up judged on it never ended. The probe's drain goes into 1 MOhm and its voltage is read.
- **A supply source that cancelled the dip sequence by subtracting it through v(supply) broke every operating point of the brownout deck**, at the trim already. The dip levels are parameter expressions instead, which go flat with dips=0.
- **The brownout deck's en pulses started at tt from a state with vref at zero and the flag high**, once the top's wiring had been typed again: after a refused operating point the transient solved its own starting point with the forced levels of .ic and landed elsewhere. Each en transient now starts 1.3 ms after a supply ramp from zero, which leaves no operating point to choose.
- **The en pulses of the brownout deck ran into its dip sequence**, which starts 1.2 ms into every transient, so the short pulses never woke up in the window. Those transients run on a flat supply.

- **Two entries of ready close together on the top's trunk left a 0.05 um notch between their via pads** (m3.2 in KLayout and Magic) once the core grew. The trunks are drawn as wide as their via pads.

## Model

- **The buffer's block fit stopped at the fast corner**: the closed loop through the ladder landed in a false state (vref 1.80 V, inp - fb 706 mV) at code 8. Every block operating point of the fit is now refused unless the core runs, fb lies inside the string or the loop regulates, and is then taken again by a transient from zero, as in the trim.
- **A buffer with a 15 mV systematic offset was refused as out of regulation**, since the trim took fb within 10 mV of vcore as the sign of a true operating point. The window is now 50 mV, which still refuses every false state seen (they miss by hundreds of millivolts) and lets the model's offset row judge the offset.
- **A deck with an undefined parameter stopped ngspice at its y/n question** in pipe mode, and the session waited on it. The model deck lacked `.param code`, which the code-pin sources read.
- **The fit's supply current came out 1.115 uA at fast where the macro draws 0.695 uA.** When ngspice refuses a Newton point and falls back to its transient operating point, the point has the right node voltages but not the right branch currents: the buffer deck's op read 1.005 uA, and a transient from the same point drew 0.582 uA. Every supply current of the fit, and the bias fed to the buffer deck, is now the average of the last 100 us of a 400 us transient.
