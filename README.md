# amitrimref

amitrimref is a trimmed 1.000 V nanopower voltage reference for the power-management unit of a battery chip, on SKY130 with 1.8 V devices. It runs from 1.5 V to 1.95 V over 0 C to 70 C, draws about 0.7 uA, and stays on in sleep to feed the PMU's LDO error amplifier and brown-out comparator. A power-down input takes it to under 1 nA at the typical corner, and a power-good output tells the PMU when vref can be trusted.

Its core is a resistorless threshold-voltage reference of subthreshold MOSFETs with MOS resistors (Ueno, Hirose, Asai and Amemiya, "CMOS Voltage Reference Based on the Threshold Voltage of a MOSFET", SSDM 2007, section II). The core settles near 0.75 V, the threshold voltage of the nfet extrapolated to 0 K. A class-AB buffer lifts it to 1.000 V through a 32-tap res_xhigh_po ladder, and one production trim at 27 C and 1.8 V removes the process shift of the core and the buffer's offset.

```
          vdd
           |
 +---------+----------+                  +-----------------+
 | refcore            |  vcore           | buffer          |  vref
 |  startup           |----------------->|+ Miller OTA     |-----+----> 1.000 V, 20 pF, 0 to 5 uA
 |  bmult   (MR1)     |  ibias (4 IP)    |- class-AB out   |     |
 |  tlbias  (MR2)     |----------------->|                 |     |
 +--------------------+                  +--------^--------+     |
                                                  | fb           |
                                         +--------+--------------+--+
                                         | ladder: res_xhigh_po     |
                          t4..t0 ------->|  32 taps, 5-level tree   |
                              en ------->|  NAND2 per code pin      |
                                         +--------------------------+
   en -----> refcore, buffer, ladder           refcore -----> vref_ok
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.5 V to 1.95 V |
| vss | ground | substrate and return |
| vref | output | 1.000 V after trim, sources 0 to 5 uA into 20 pF |
| t4 to t0 | input | static trim code at CMOS levels of vdd, 31 gives the highest output; an open pin reads as the mid-scale code 16 |
| en | input | high for on, low for power-down, at CMOS levels of vdd; it has no pull and must be driven (tie it to vdd for always on) |
| vref_ok | output | power-good flag at CMOS levels of vdd: high once the reference has started and settled, low in power-down, during start-up and while the supply is below the supply-low sense's trip |

Drive the code pins and en from logic on vdd, the code pins with edges under 1 us. A code that changes slowly lets both halves of the switch tree conduct for a while, and the first circuit's vref then rose by 38 mV for 24 us. Treat vref_ok low as a brown-out. The flag comes from the core, so it cannot see a load step, a supply step or a dip that stays above the sense's trip, which move vref without touching the core; doc/datasheet.md gives their size.

## Results

Every figure below comes from one `.ci/run` on a clean clone of commit 162a1e8 (2026-12-25) with an empty HOME, which ran `signoff run` on all five configurations in signoff/, and each ended SIGNOFF PASS. pytest passed 110 tests, and the run took 18 minutes 58 seconds on eight cores with nothing else running, 96 CPU minutes. In every bench of signoff/amitrimref.toml the core, the buffer and the ladder are simulated from their drawn layouts, extracted with their wiring capacitance, and the wires between them carry the capacitance of the top's own extraction (benches/wires.inc). "Extracted" in the tables means exactly that. Each row is the worst value over the corners and mismatch samples that the row names, after the production trim. Corners are tt (1.8 V, 27 C), slow (ss with high resistor and capacitor corners, 1.5 V, 0 C) and fast (ff with low ones, 1.95 V, 70 C). Mismatch rows take 20 fixed-seed samples at each corner they name. doc/datasheet.md gives the same run as a datasheet, with its curves.

| Figure | Limit | Worst | Where | From |
|---|---|---|---|---|
| Trimmed output, tt, 27 C, 1.8 V | 0.990 V to 1.010 V | 1.0032 V | tt | extracted |
| Trimmed output, every corner | 0.990 V to 1.010 V | 1.0032 V (0.9981 V to 1.0032 V) | tt | extracted |
| Trimmed output, each mismatch sample | 0.990 V to 1.010 V | 1.0037 V (0.9967 V to 1.0037 V) | slow, sample 6 | extracted |
| Untrimmed output (code 16), reported | none | 0.963 V to 1.027 V | all samples | extracted |
| Trim range above code 16 | at least 10% | 11.88% | slow | extracted |
| Trim range below code 16 | at least 10% | 11.30% | slow | extracted |
| Drift, box method, 0 to 70 C | at most 150 ppm/C | 9.7 ppm/C | fast | extracted |
| Drift, each mismatch sample (stretch) | at most 100 ppm/C | 18.2 ppm/C (7.7 to 18.2) | tt, sample 1 | extracted |
| Output change, 1.5 V to 1.95 V, 27 C | at most 1% | 0.290% | fast | extracted |
| Supply current, tt, 27 C, 1.8 V, no load | at most 1.0 uA | 0.689 uA | tt | extracted |
| Phase margin, 20 pF, 0 and 5 uA | at least 45 deg | 77.7 deg | fast, no load | extracted |
| Settling after a 0 to 5 uA step, slow, 0 C | at most 100 us | 32.8 us | slow | extracted |
| Settling after a 100 us supply ramp | at most 1000 us | 406 us | slow | extracted |
| Model against transistors, trimmed output at 27 C and 1.8 V | at most 2 mV | 0.017 mV | fast | model and extracted blocks |

The project adds rows of its own. The settled levels catch an output that settles at a wrong level, which a settling time measured against the run's own final value would pass. The others hold the start-up, brown-out, code-pin, headroom, temperature, power-down and vref_ok behaviour of the macro:

| Figure | Limit | Worst | Where | From |
|---|---|---|---|---|
| Settled output after the 100 us ramp | 0.97 V to 1.03 V | 1.0032 V | tt | extracted |
| Settled output after the load step | 0.97 V to 1.03 V | 0.9966 V | slow, 0 C | extracted |
| Output 20 ms after a 100 ms ramp, against its trimmed level | -1% to 1% | 0.0002% | tt | extracted |
| Peak during the 100 us ramp, against the trimmed level | at most 1.05 | 1.0006 | tt | extracted |
| Peak during the 100 ms ramp, against the trimmed level | at most 1.05 | 1.0011 | slow | extracted |
| Peak within 1.2 ms after the return from each dip of the brownout deck (50 us and 5 us dips, 0 V to 1.4 V, 2 us supply edges) or a forced partial state, against the trimmed level | at most 1.05 | 1.038 | tt | extracted |
| Back within 1% after a dip (0 V to 1.4 V) or a forced partial state | at most 1000 us | 461 us | slow | extracted |
| Drift, box method, 0 to 70 C, with the curve's vertex near mid-range | at most 12 ppm/C | 9.7 ppm/C | fast | extracted |
| Output with every code pin open, against code 16 | at most 1 mV | 0.0002 mV | slow | extracted |
| Supply current with every code pin open, tt | at most 1.0 uA | 0.689 uA | tt | extracted |
| Supply current at codes 15 and 16, tt | at most 1.0 uA | 0.690 uA | code 15 | extracted |
| Headroom at 1.5 V beyond 0.1 V (class-AB pMOS, nMOS, tail, core), worst of 0, 27 and 70 C | at least 0 mV | 340, 319, 211, 35 mV | slow | extracted |
| vds/vdsat of the MOS resistors' top units, 0 C and 70 C | at most 0.1 | 0.025 | slow | extracted |
| Buffer offset without mismatch, from the model bench's fit | -3 mV to 3 mV | 0.686 mV | fast | extracted buffer, block simulation |
| Largest output step between neighbouring codes | at most 1% | 0.798% | fast | extracted ladder, block simulation |
| Model's supply current against the transistors', at the trimmed code | -5% to 5% | -0.25% | fast | model and extracted blocks |
| Supply current 1 ms after en falls, pins driven and open, tt | at most 10 nA | 0.70 nA | tt, pins driven | extracted |
| Wake-up after en low for 0.2 us to 10 ms from the settled macro (core current within 10%, fb within 5 mV of vcore, vref within 1%) | at most 1000 us | 333 us | slow | extracted |
| The same after en low for 0.2 us to 1 ms during a start-up | at most 1000 us | 334 us | slow | extracted |
| Peak within 1.2 ms after en rises, from the settled macro and during a start-up | at most 1.05 | 1.0006 | tt | extracted |
| Time with vref_ok high and vref outside 1%: en pulses, dips more than 50 mV under the corner's trip once the flag has fallen, the 100 us, 1 us and 100 ms ramps and the sense bench's ramp | at most 0 us | 0 us | every corner | extracted |
| From en falling to vref_ok low | at most 5 us | 0.014 us | slow | extracted |
| From the supply falling through the trip to vref_ok low, 0.5 V/ms | at most 5 us | 0.21 us | fast | extracted |
| Release of the supply-low sense, each mismatch sample at slow | at most 1.48 V | 1.450 V (1.403 V to 1.450 V) | slow, sample 1 | extracted |
| Hysteresis of the sense | 20 mV to 30 mV | 27.4 mV | every corner | extracted |
| Trip above the lowest supply at which vcore stays within 1% | at least 0 mV | 91 mV | fast | extracted |

A faster return fails the row of the peak after a dip: at the fast corner a 5 us dip to 0.9 V whose supply returns in 1 us peaks above 1.05 of the trimmed level.

The startup bench also prints the peak of a 1 us ramp from zero (peak_ratio_1us), which no row limits: at most 1.000 of the trimmed level in the same run, since ready holds the buffer until the core has settled.

The supply-low sense trips, on a ramp of 0.5 V/ms, at 1.268 V at tt, 1.408 V at slow and 1.108 V at fast, and lets go 27 mV higher. Over the 20 samples of the slow corner it trips between 1.375 V and 1.425 V. vcore stays within 1% of its level down to 1.075 V at tt, 1.104 V at slow and 1.017 V at fast, so the sense trips 91 to 304 mV above the core's dropout. vref_ok rises 117 to 285 us after vref has entered its 1% band (startup and sense benches). In power-down the macro draws 0.70 nA at tt, 0.49 nA at slow and 6.1 nA at fast (openpins bench, worse of pins driven and open). The flag cannot see a supply step or a dip that stays above the trip, and on the brownout deck's 50 us dip to 1.1 V at fast, 3 mV under that corner's trip, vref fell by 34% with vref_ok high; doc/datasheet.md lists every dip with vref's excursion and the flag's state.

`make crossings`, run once outside CI at the same commit (doc/crossings.md), ran every block's shortest deck, the trimmed macro and the brownout deck at seven crossings of the ranges, sf and fs among them, and met every bounded figure. The brownout deck, on the extracted blocks, peaked at 1.034 of the trimmed level at sf and 1.033 at fs, with vref_ok never high while vref was outside 1%.

Each drawn block and the macro pass their own configurations in the same run, with DRC clean in KLayout and Magic, an LVS match, a capacitance extraction, one row on the block alone and a planted layout fault that LVS catches:

| Configuration | Size | LVS | Wiring | Own row | Planted fault |
|---|---|---|---|---|---|
| refcore.toml | 164.3 um by 92.2 um, 15,172 um2 | 126 devices, 7 ports | 1.87 pF | vcore drift of the core alone at most 100 ppm/C: 8.5 to 11.5 ppm/C | M7's source drawn to s1 |
| buffer.toml | 142.1 um by 121.9 um, 17,327 um2 | 68 devices, 8 ports | 1.51 pF | offset as a ladder follower within 1.5 mV: -0.54 to -0.16 mV | a unit of Mpair_n drawn to drain_p; the sheet's Mout_n[49:0] typo |
| ladder.toml | 174.4 um by 71.3 um, 12,447 um2 | 197 devices, 11 ports | 1.49 pF | largest step between codes at most 1%: 0.798% | the snakes' end contacts left out |
| macro.toml | 537.4 um by 150.6 um, 80,932 um2 | 391 devices, 10 ports | 5.32 pF | supply current of the extracted macro at tt at most 1.0 uA: 0.689 uA | vcore wired to the buffer's inn |

The macro's abstract (build/layout/amitrimref.lef, written by Magic) passes signoff's LEF check: its size, every pin on its own net's metal and the obstructions over the rest. doc/amitrimref_layout.png shows the macro and doc/refcore_layout.png the core.

## Blocks

| Block | Ports | Source |
|---|---|---|
| refcore | vdd vss vcore ibias ready en vref_ok | cells/refcore: startup, bmult and tlbias as xschem sheets, refcore.spice above them; drawn by layout/refcore.tcl |
| buffer | vdd vss inp inn out ibias ready en | cells/buffer/buffer.sch; drawn by layout/buffer.tcl |
| ladder | vdd vss top fb t0 t1 t2 t3 t4 ibias en | cells/ladder: tgate, nand2 and pulls sheets, ladder.spice typed out by ladder_gen.py; drawn by layout/ladder.tcl |
| amitrimref | vdd vss vref t0 t1 t2 t3 t4 en vref_ok | cells/amitrimref.spice, instances only; placed and wired by layout/amitrimref.tcl, which also writes the LEF |

The core runs five branches of IP (about 19 nA at tt and 27 C) and sinks 4 IP from the buffer's bias pin. Every device but the MOS resistors is in weak inversion. MR1 and MR2 are stacks of five equal nfet_01v8 (W 1.2 um, L 10 um) in deep triode with their gates at vcore, in the same model bin as M4. The buffer is a two-stage Miller OTA with an nMOS input pair and a Monticelli class-AB output whose pMOS side is all pfet_01v8_lvt. The ladder steps the output by 0.75% a code, so it spans 11.9% above and 11.3% below the mid-scale code 16. Matched units are xschem instance arrays, so each unit draws its own mismatch.

### Start-up and brown-out

The zero-current state of the core is stable too, so the start-up injects current into the pMOS mirror gate while a node called kick is high. Kick is released only while two things hold at once: vcore is near its level (an nfet with its gate on vcore, which tracks the core's threshold) and IP really flows (a mirror of M1). Either sense alone misses some state left by a supply dip, where vcore or the mirror gate still holds charge. A pull-up of four long pfets with their gates on vcore fights the two senses, and a 0.4 pF capacitor from vdd makes kick follow a supply ramp and the return from a deep dip. The start-up also drives ready, which is cleared while kick is high and charges from a weak copy of IP into 0.8 pF. Until ready is high the buffer's output pMOS is held off, so vref does not follow the supply up a ramp while ibias is still zero, and the buffer is released only after vcore has settled from the injection.

The start-up drives ready, squared up by an inverter pair from a node that charges from a weak copy of IP into 0.8 pF and is cleared while kick is high. Until ready is high the buffer's output pMOS is held off and its output nMOS is held off too, so vref does not follow the supply up a ramp while ibias is still zero, and a held buffer lets vref decay through the ladder instead of pulling it to zero. ready rises through a copy of IP into 0.8 pF, about 10 mV/us, and falls at once. A supply that returns fast from a dip therefore leaves ready under vdd for a few microseconds, and the buffer's lvt hold clamps the output pMOS's gate while the loop recovers its headroom.

A supply-low sense clears ready during a dip. An lvt pfet from vdd with its gate at vcore must source three copies of IP, which it can only while vdd stays above vcore plus its VSG, and an inverter behind it pulls ready down once it cannot. Once it has tripped a fourth sink unit joins, so it lets go about 25 mV higher than it trips. It trips near 1.41 V at the slow corner, 1.27 V at tt and 1.11 V at fast, so every dip in which the buffer would drop out holds the buffer off, and the returning supply finds its output pMOS closed when the supply returns in 2 us or more. Its release stays under 1.48 V in every mismatch sample of the slow corner, so a 1.5 V supply with a little ripple always lets it go. A dip that stays above the sense level leaves core and buffer running, and its return is an ordinary supply step. The three sink units slew the sense node fast enough for a 5 us dip at sf, and the sense's gate is kept small because its channel sits at vdd and would carry every supply edge into vcore.

### Power-down and vref_ok

With en low, a pfet takes kick to vdd, ready is cleared directly, a series nfet on en stops the injection, and the core's mirror gates go to their rails, so IP and every copy of it stop. The buffer then pulls vref to vss, which it does only when en and ready are both low, never for a supply sag. Each code pin's inverter is a NAND2 of the pin and en, so no pin level, an open pin included, draws current. When en rises kick is already high and the injector starts the core as on a supply ramp, whatever the length of the pulse.

vref_ok rises a fixed delay after ready: a node charged by about IP/30 (an IP/10 copy turned round by a pMOS pair, a third of it in three units in series) into a 1.2 pF gate capacitor reaches an inverter's threshold, which came 117 to 285 us after vref had entered its 1% band in the quoted run. A NOR of that node's inverter, en's complement, the sense's output and a long inverter on ready drives the pin, so the flag falls within tens of nanoseconds of en or of the sense, a supply ramping from zero starts it low, and a supply returning from a dip deep enough to discharge ready finds it low.

### Code pins

Each code pin has a pull of about 2 nA, t4 up and t0 to t3 down, so an open pin reads as code 16. The pulls are mirrors of the buffer's bias diode on ibias, zero until the core runs and in power-down, and cost 2 nA at codes 16 to 31 and 4 nA at codes 0 to 15. The amitrimref architecture (Ladder and trim) asks for about 1 nA, which would only just hold a pin that leaks through 1 GOhm to mid-rail. At 2 nA the open pins of the openpins bench, each leaking through 1 GOhm to 0.9 V, sat within 26 mV of their rails at every corner (run at 5eae15f, with the core extracted and the buffer and ladder as schematics).

## Trim

The trim reads the output at codes 8 and 24, takes the ratio per code, picks the code nearest 1.000 V, reads one code either side and keeps the nearest. A die whose best code leaves the output outside 0.990 V to 1.010 V (edges included) is rejected: the command prints the best code and its reading, says that the die is outside the window, and exits non-zero. The trim bench that signoff runs prints the same reject as the figure `rejected` and exits zero, so a rejected mismatch sample fails the trimmed-output rows with its reading. The trim runs on the transistor circuit (`make trim`) or from tester readings (`make trim-tester`). A readings file holds one `code,volts` pair a line, with an optional `code,volts` header. A missing, garbled, out-of-range or non-monotonic file is refused with the line at fault, and a file that lacks a code the search needs is answered with the codes to measure next:

```
$ make trim-tester CSV=tests/cases/tester_first_pass.csv
tests/cases/tester_first_pass.csv: readings needed at code 19, 20, 21; measure them and add them to the file
```

## Model

model/amitrimref.va is a Verilog-A model of the macro with the ports of its power-down mode, so a deck can swap it for the transistors. OpenVAF compiles it for ngspice (`make osdi`, into build/model/amitrimref.osdi).

| Port | Direction | In the model |
|---|---|---|
| vdd, vss | supply | draws the fitted idd while en is high and the leakage while it is low |
| vref | output | the buffer's equation below while en is high, 0 V while it is low, through the same output resistance |
| t4 to t0 | input | the code, each pin read against vdd / 2; the pins draw no current |
| en | input | high (above vdd / 2) runs the model, low powers it down; draws no current |
| vref_ok | output | driven to vdd while en is high and to vss while it is low, through rout_ok (10 kOhm) |

It follows the design's equations rather than its devices:

| Part | Equation | Parameters |
|---|---|---|
| core | vcore = vth0 + slope T + curvature (T - tnom)^2 + line (vdd - vnom) | vth0 (the threshold voltage extrapolated to 0 K), slope, curvature, line |
| ladder | gain = vref / fb at the code on t4 to t0 | gain0 to gain31 |
| buffer | vref = en gain (vcore + offset) / (1 + gain / loop_gain), through rout / (1 + loop_gain / gain) | offset, loop_gain, rout |
| supply | idd = iq + iq_line (vdd - vnom) with en high, leakage with en low | iq, iq_line, leakage |
| flag | vref_ok = en vdd, through rout_ok | rout_ok |

The model is a static function of its pins. OpenVAF compiles cross, timer, transition, idtmod and absdelay but gets them wrong, so the model has no start-up, no delays and no dynamics. vref_ok therefore follows en at once and knows nothing of the macro's start-up, its delay after ready or the supply-low sense, and vref and idd switch with en at once. A load on vref or vref_ok returns through vss, so idd leaves it out. `make model` fits neither leakage nor rout_ok, since the block simulations never power down, and the cards keep their defaults (1 nA and 10 kOhm).

`make model` fits the other parameters at tt, slow and fast, each at 27 C and 1.8 V, from three block simulations of the drawn blocks, extracted (the cards in model/corners were fitted at 162a1e8):

- refcore alone on the buffer's bias diode, stepped over 0 to 70 C and over 1.5 V to 1.95 V,
- the ladder at all 32 codes with its top held at 1 V,
- the buffer closing its loop through the ladder at codes 8, 16 and 24, with and without 5 uA of load, fed into ibias the current that the core simulation sinks.

The loop gain and the offset come from the error between inp and fb, which is vref / loop_gain - offset, at two codes. iq is the core's supply current plus the buffer's and the ladder's without the fed ibias, each the average over the last 100 us of a 400 us transient from the operating point. We never read a supply current from an operating point, because where ngspice refuses a Newton point and falls back to its transient op, the point it reports carries the right node voltages and the wrong branch currents. At commit 7176431 that made the buffer simulation read 1.005 uA at fast where a transient from the same point drew 0.582 uA, so the fit gave iq = 1.115 uA against 0.695 uA of the transistors. The cards go to model/corners/, where model/example.sp reads them.

The model bench of the sign-off repeats the fit in its own run folder at each corner, runs the production trim on the transistors, reads the model at the code that the trim chose and prints the difference as `error_mv`, with the model's own trim code beside it. Near a half step the two searches can part by a code, 7.5 mV apart, which is a difference of codes and not an error of the model (tests/cases/model_half_step.csv holds such a die). At the trimmed code the bench also takes the transistor macro's supply current from a settled transient, as the idd bench does, and prints it as `supply_ua` beside the model's (`model_supply_ua`) and their difference against the transistors (`supply_error_pct`, model minus transistors). From the same transient it reads the buffer's bias nodes (bias_p, bias_n, gate_p and gate_n). When any of them lies more than 5 mV from the buffer simulation's at code 16 (`buffer_state_mv` is the largest difference), the buffer simulation has settled in a state that the macro does not reach, and the bench stops with an error instead of printing a fit. The output gates move by about 3 mV from code 8 to code 24, which sets that margin.

The same bench prints the fitted parameters, and three of its figures are rows of the project's own: the buffer's offset without mismatch (within 3 mV, since an offset set by a current imbalance is PTAT and 3 mV moves by 0.7 mV over 0 to 70 C), the largest step between codes (at most 1%) and the model's supply current against the transistors' (within 5%). `make model` at 162a1e8 gave:

| Corner | Trimmed code | Transistors | Model (iq) | Difference | Bias nodes, largest difference |
|---|---|---|---|---|---|
| tt | 17 | 0.6892 uA | 0.6886 uA | -0.08% | 0.17 mV |
| slow | 14 | 0.6297 uA | 0.6288 uA | -0.15% | -0.33 mV |
| fast | 19 | 0.7561 uA | 0.7542 uA | -0.25% | 0.52 mV |

## Trim yield

`make yield` runs the production trim on 4000 samples of the model at each corner. The samples are drawn from the spread of each block's fitted parameters over the blocks' own mismatch runs (seeds 1 to 20, the seeds of the sign-off's mismatch rows), so the figures come from the model and not from the transistors. In the recorded run (doc/yield.md, at 162a1e8, a clean checkout, 12.9 minutes, while `make crossings` shared the machine) every sample trims into 0.990 V to 1.010 V at every corner, the chosen code spans 10 to 24 over the three corners with a sigma of about 1.2 codes, and the worst trimmed drift is 25.8 ppm/C (tt, at 1.8 V), against the stretch row's 100 ppm/C. The model's untrimmed spread (sigma 0.85% to 0.87%) lies inside the 95% interval of a sigma taken from the 20 transistor samples at each corner (0.69% to 0.70%), though above it at every corner, so the model errs on the wide side.

## Using it

On a fresh machine of this kind (the SKY130 kit in `$PDK_ROOT`, ngspice, xschem, Magic, Netgen, KLayout and signoff installed), two commands set everything up:

```
python3 -m pip install -r requirements.txt && make sim
make test
```

| Command | What it does |
|---|---|
| `make sim CORNER=ss TEMP=0 VDD=1.5` | trims at 27 C and 1.8 V on that process corner, then prints vref, vcore and the supply current at the asked temperature and supply (defaults tt, 27, 1.8); `PASSIVES=low` or `high` sets the resistor and capacitor corner apart from the process |
| `make trim CORNER=ff` | the production trim on the transistor circuit: readings, code and trimmed output |
| `make trim-tester CSV=meas.csv` | the same from tester readings |
| `make test` | the project's tests, then `signoff run` on every configuration in signoff/ |
| `make netlist` | xschem netlists of every sheet, into build/netlist |
| `make ladder` | types out cells/ladder/ladder.spice again |
| `make layout` | draws the core, the buffer and the ladder with Magic, then the top that places them, into build/layout (GDS, and build/layout/amitrimref.lef) |
| `make pex` | draws every block, runs `signoff run` on signoff/refcore.toml, buffer.toml, ladder.toml and macro.toml (DRC in KLayout and Magic, LVS, extraction, the abstract, each block's own row and layout fault), then trims the macro on the extracted blocks at tt |
| `make crossings` | each block's shortest deck, the trimmed macro and the sign-off's brownout deck (extracted) at the crossings of the ranges, written to doc/crossings.md; `JOBS=N` runs N at once |
| `make extracted` | the drawn blocks' extracted netlists, as the sign-off simulates them, into build/extracted |
| `make osdi` | compiles model/amitrimref.va with OpenVAF into build/model/amitrimref.osdi |
| `make model` | fits the model at tt, slow and fast from block simulations of the extracted blocks, writes model/corners/, and prints each corner's model against the transistor trim |
| `make yield` | the production trim on 4000 model samples a corner, with sigmas from the blocks' own mismatch runs, against the 20 transistor samples of the sign-off; writes doc/yield.md and doc/yield.csv |
| `make datasheet` | doc/datasheet.md and its plots, from the last whole sign-off run (build/signoff/amitrimref), the recorded yield and curve runs of its own |

Corners for `make sim` and `make trim` are tt, ss, ff, sf and fs; ss takes the kit's high resistor and capacitor corner and ff the low one. `make model` and `make datasheet` need the drawn blocks, which `make extracted` builds first, and `make yield` took 7.5 minutes on three cores in the recorded run.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`). `make test` runs `signoff run` on every configuration in signoff/: amitrimref.toml simulates every bench at the specification's corners and mismatch samples on the extracted blocks and holds each figure to the locked limits in signoff/amitrimref.limits.toml, and refcore.toml, buffer.toml, ladder.toml and macro.toml judge each drawn block and the drawn macro. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on the items in signoff/pending, which CI prints, and nothing is released while a binding row stands there. signoff/pending now lists the parts of the plan that are not built yet (the supply-rejection and noise deck, and the integration bench that places, powers and routes the macro's abstract in a sky130hd flow), neither of which is a row of the specification.

The quoted run took 18 minutes 58 seconds of wall time on eight cores for all five configurations, with the build (netlists, the four layouts and the model's compilation): 657 s for the rows of the models configuration and about 7 minutes for its three circuit faults, and 7 to 13 s for each drawn configuration with its DRC, LVS, extraction, row and fault. It used 96 CPU minutes (user and system time of the whole script, by the shell's time). The table gives the wall time of each bench's runs, read from the run folders' file times:

| Bench | Runs | Minutes, all runs | Longest run |
|---|---|---|---|
| drift | 23 | 23.8 | 103 s |
| trim | 63 | 23.7 | 57 s |
| brownout | 3 | 9.8 | 201 s |
| sense | 23 | 9.2 | 48 s |
| startup | 3 | 4.1 | 91 s |
| loop | 6 | 2.2 | 31 s |
| startup_slow | 3 | 2.0 | 52 s |
| line | 3 | 2.0 | 46 s |
| model | 3 | 1.7 | 42 s |
| openpins | 4 | 1.5 | 32 s |
| idd | 1 | 1.0 | 61 s |
| loadstep | 1 | 0.5 | 31 s |

On two cores the same work would take about 50 minutes, over the 30 minutes that CI aims at. The brownout and sense benches, new with the power-down mode, take a fifth of it.

In the same run all three planted circuit faults were caught. The two in the buffer change its sheet and its layout script alike, since the buffer is simulated from its drawing. The output pMOS units typed with L=0.5 for L=2.5 raised the supply current to 3.15 uA against the limit of 1.0 uA. The buffer's supply-rise mirror drawn at half the width of its diode (Mrise_out W=4 for W=8) gave the buffer a systematic offset of 15.0 mV to 15.5 mV in the model bench's fit, against the model_offset row's 3 mV. The trim absorbs that offset, so no row on the transistor output would have seen it. The start-up's kick pull-up in power-down typed with L=20 for L=1, in the sheet and the core's layout script alike, left kick at about 0.3 V after a short en pulse at the slow corner, so the core stayed off and the wakeup row read the bench's mark for a run that never woke (1,001,200 us) against 1000 us. The layout faults of the drawn configurations are listed with them under Results.

## Layout of the project

| Folder | Contents |
|---|---|
| cells | the circuits |
| benches | the whole-macro testbenches that signoff runs (benches/command.py runs the trim and the model benches), block decks in benches/blocks, and the datasheet's curve decks in benches/curves |
| amitrim | the trim search, the tester readings, the ngspice driver behind `make sim` and `make trim`, the model's fit, the yield and the datasheet generator |
| layout | the Magic scripts that draw the core, the buffer, the ladder and the top, and the KLayout script behind the layout pictures in doc |
| signoff | the sign-off configurations (the macro's rows on the extracted blocks, each drawn block, and the drawn macro), their locked limits and the pending list |
| model | the Verilog-A model, the block decks of its fit, the fitted cards of each corner (generated by `make model`) and an example deck |
| tests | pytest tests of the trim search, the ladder script, the core's model bins, the model's fit, the yield and the datasheet, with their cases and the planted faults |
| doc | the datasheet and its plots, the trim yield, the design review, design failures, the crossings and the layout pictures (the datasheet, its plots, the yield and the crossings are generated) |
