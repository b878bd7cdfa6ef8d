# amitrimref

amitrimref is a trimmed 1.000 V nanopower voltage reference for the power-management unit of a battery chip, on SKY130 with 1.8 V devices. It runs from 1.5 V to 1.95 V over 0 C to 70 C, draws about 0.6 uA, and stays on in sleep to feed the PMU's LDO error amplifier and brown-out comparator.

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
                                         +--------------------------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.5 V to 1.95 V |
| vss | ground | substrate and return |
| vref | output | 1.000 V after trim, sources 0 to 5 uA into 20 pF |
| t4 to t0 | input | static trim code at CMOS levels of vdd, 31 gives the highest output; an open pin reads as the mid-scale code 16 |

Drive the code pins from logic on vdd with edges under 1 us. A code that changes slowly lets both halves of the switch tree conduct for a while, and the first circuit's vref then rose by 38 mV for 24 us.

## Results

Every figure below comes from one whole sign-off run (`signoff run signoff/amitrimref.toml` on a clean clone of commit 7176431, 2026-12-24), which ended SIGNOFF PASS. `.ci/run` on a clean clone of fe65c39, which differs from 7176431 in documents, generated files and the Python behind the trim, model, yield and datasheet (one shared checked operating point, no change to a circuit, bench or limit), with an empty HOME, ended SIGNOFF PASS on both configurations with the same figures in every row, in 21 minutes 23 seconds on eight cores with nothing else running. In every bench the core is the drawn refcore, extracted with its wiring capacitance, and the buffer and the ladder are their schematics with estimated wire loads, so "extracted core" in the table means that mix. Each row is the worst value over the corners and mismatch samples that the row names, after the production trim. Corners are tt (1.8 V, 27 C), slow (ss with high resistor and capacitor corners, 1.5 V, 0 C) and fast (ff with low ones, 1.95 V, 70 C). Mismatch rows take 20 fixed-seed samples at each corner they name. doc/datasheet.md gives the same run as a datasheet, with its curves.

| Figure | Limit | Worst | Where | From |
|---|---|---|---|---|
| Trimmed output, tt, 27 C, 1.8 V | 0.990 V to 1.010 V | 1.0003 V | tt | extracted core |
| Trimmed output, every corner | 0.990 V to 1.010 V | 0.9974 V | slow | extracted core |
| Trimmed output, each mismatch sample | 0.990 V to 1.010 V | 0.9966 V (0.9966 V to 1.0033 V) | fast, sample 1 | extracted core |
| Untrimmed output (code 16), reported | none | 0.958 V to 1.031 V | all samples | extracted core |
| Trim range above code 16 | at least 10% | 11.87% | slow | extracted core |
| Trim range below code 16 | at least 10% | 11.29% | tt | extracted core |
| Drift, box method, 0 to 70 C | at most 150 ppm/C | 17.4 ppm/C | fast | extracted core |
| Drift, each mismatch sample (stretch) | at most 100 ppm/C | 31.9 ppm/C | tt, sample 14 | extracted core |
| Output change, 1.5 V to 1.95 V, 27 C | at most 1% | 0.286% | fast | extracted core |
| Supply current, tt, 27 C, 1.8 V, no load | at most 1.0 uA | 0.632 uA | tt | extracted core |
| Phase margin, 20 pF, 0 and 5 uA | at least 45 deg | 77.8 deg | fast, no load | extracted core |
| Settling after a 0 to 5 uA step, slow, 0 C | at most 100 us | 29.6 us | slow | extracted core |
| Settling after a 100 us supply ramp | at most 1000 us | 423 us | fast | extracted core |
| Model against transistors, trimmed output at 27 C and 1.8 V | at most 2 mV | 0.0158 mV | fast | model and extracted core |

The untrimmed spread and the trimmed samples per corner, over the 20 samples of each:

| Corner | Untrimmed mean | Untrimmed 3 sigma | Trimmed, worst sample |
|---|---|---|---|
| tt | 1.0004 V | 2.56% | 0.9968 V |
| slow | 1.0196 V | 2.53% | 0.9966 V |
| fast | 0.9810 V | 2.59% | 0.9966 V |

The project adds rows of its own. The settled levels catch an output that settles at a wrong level, which a settling time measured against the run's own final value would pass. The others hold the start-up, brown-out, code-pin and headroom behaviour of the macro:

| Figure | Limit | Worst | Where | From |
|---|---|---|---|---|
| Settled output after the 100 us ramp | 0.97 V to 1.03 V | 0.9956 V | slow | extracted core |
| Settled output after the load step | 0.97 V to 1.03 V | 0.9929 V | slow, 0 C | extracted core |
| Output 20 ms after a 100 ms ramp, against its trimmed level | -1% to 1% | 0.0005% | fast | extracted core |
| Peak during the 100 us ramp, against the trimmed level | at most 1.05 | 1.017 | slow | extracted core |
| Peak during the 100 ms ramp, against the trimmed level | at most 1.05 | 1.0001 | fast | extracted core |
| Back within 1% after a dip (0 V to 1.4 V) or a forced partial state | at most 1000 us | 390 us | fast | extracted core |
| Output with every code pin open, against code 16 | at most 1 mV | 0.0001 mV | tt | extracted core |
| Supply current with every code pin open, tt | at most 1.0 uA | 0.633 uA | tt | extracted core |
| Supply current at codes 15 and 16, tt | at most 1.0 uA | 0.634 uA | code 15 | extracted core |
| Headroom at 1.5 V beyond 0.1 V (class-AB pMOS, nMOS, tail, core), worst of 0, 27 and 70 C | at least 0 mV | 338, 317, 221, 37 mV | slow | extracted core |
| vds/vdsat of the MOS resistors' top units, 0 C and 70 C | at most 0.1 | 0.024 | slow | extracted core |
| Buffer offset without mismatch, from the model bench's fit | -3 mV to 3 mV | 0.677 mV | fast | extracted core, block simulation |
| Largest output step between neighbouring codes | at most 1% | 0.797% | fast | ladder block simulation |

The drawn core passes its own configuration (`signoff run signoff/refcore.toml` on the same clone, SIGNOFF PASS): DRC clean in KLayout and Magic, LVS match of 85 devices and 5 ports, 24,847 um2 (151.5 um by 163.9 um, doc/refcore_layout.png), 1.35 pF of extracted wiring, and its own row, the drift of vcore alone over 0 to 70 C, at most 100 ppm/C (14.9 to 15.7 ppm/C, worst at slow). After each dip the brown-out bench also prints the peak of vref. Within 1.2 ms of a supply's return vref peaks at up to 1.063 times its trimmed level (fast, after the dip to 0.8 V), and at 1.070 over the whole run, dips included (brownout bench, run at 35c9e68). No row limits that peak. The startup bench prints the peak of a 1 us ramp from zero, peak_ratio_1us, which no row limits either: at most 1.030 (slow) in the same run.

## Blocks

| Block | Ports | Source |
|---|---|---|
| refcore | vdd vss vcore ibias ready | cells/refcore: startup, bmult and tlbias as xschem sheets, refcore.spice above them; drawn by layout/refcore.tcl |
| buffer | vdd vss inp inn out ibias ready | cells/buffer/buffer.sch; drawn by layout/buffer.tcl |
| ladder | vdd vss top fb t0 t1 t2 t3 t4 ibias | cells/ladder: tgate, inv and pulls sheets, ladder.spice typed out by ladder_gen.py; drawn by layout/ladder.tcl |
| amitrimref | vdd vss vref t0 t1 t2 t3 t4 | cells/amitrimref.spice, instances only; placed and wired by layout/amitrimref.tcl, which also writes the LEF |

The core runs five branches of IP (about 19 nA at tt and 27 C) and sinks 4 IP from the buffer's bias pin. Every device but the MOS resistors is in weak inversion. MR1 and MR2 are stacks of five equal nfet_01v8 (W 1.2 um, L 10 um) in deep triode with their gates at vcore, in the same model bin as M4. The buffer is a two-stage Miller OTA with an nMOS input pair and a Monticelli class-AB output whose pMOS side is all pfet_01v8_lvt. The ladder steps the output by 0.75% a code, so it spans 11.9% above and 11.3% below the mid-scale code 16. Matched units are xschem instance arrays, so each unit draws its own mismatch.

### Start-up and brown-out

The zero-current state of the core is stable too, so the start-up injects current into the pMOS mirror gate while a node called kick is high. Kick is released only while two things hold at once: vcore is near its level (an nfet with its gate on vcore, which tracks the core's threshold) and IP really flows (a mirror of M1). Either sense alone misses some state left by a supply dip, where vcore or the mirror gate still holds charge. A pull-up of four long pfets with their gates on vcore fights the two senses, and a 0.4 pF capacitor from vdd makes kick follow a supply ramp and the return from a deep dip. The start-up also drives ready, which is cleared while kick is high and charges from a weak copy of IP into 0.8 pF. Until ready is high the buffer's output pMOS is held off, so vref does not follow the supply up a ramp while ibias is still zero, and the buffer is released only after vcore has settled from the injection.

A supply-low sense clears ready during a dip. An lvt pfet from vdd with its gate at vcore must source a copy of IP, which it can only while vdd stays above vcore plus its VSG, and an inverter behind it pulls ready down once it cannot. It trips near 1.43 V at the slow corner and 0 C, 1.28 V at tt and 1.11 V at fast, so every dip in which the buffer would drop out holds the buffer off, and the returning supply finds its output pMOS closed. Without it a 5 us dip to 0.9 V at tt brought vref back at 1.09 times its trimmed level, since the core ran on while the loop drove the output pMOS fully on. A dip that stays above the sense level leaves core and buffer running, and its return is an ordinary supply step. The sense costs one IP branch (about 20 nA), and its gate is kept small because its channel sits at vdd and would carry every supply edge into vcore.

### Code pins

Each code pin has a pull of about 2 nA, t4 up and t0 to t3 down, so an open pin reads as code 16. The pulls are mirrors of the buffer's bias diode on ibias, zero until the core runs, and cost 2 nA at codes 16 to 31 and 4 nA at codes 0 to 15. The amitrimref architecture (Ladder and trim) asks for about 1 nA, which would only just hold a pin that leaks through 1 GOhm to mid-rail. At 2 nA the open pins of the openpins bench, each leaking through 1 GOhm to 0.9 V, sat within 26 mV of their rails at every corner (run at 5eae15f, extracted core).

## Trim

The trim reads the output at codes 8 and 24, takes the ratio per code, picks the code nearest 1.000 V, reads one code either side and keeps the nearest. A die whose best code leaves the output outside 0.990 V to 1.010 V (edges included) is rejected: the command prints the best code and its reading, says that the die is outside the window, and exits non-zero. The trim bench that signoff runs prints the same reject as the figure `rejected` and exits zero, so a rejected mismatch sample fails the trimmed-output rows with its reading. The trim runs on the transistor circuit (`make trim`) or from tester readings (`make trim-tester`). A readings file holds one `code,volts` pair a line, with an optional `code,volts` header. A missing, garbled, out-of-range or non-monotonic file is refused with the line at fault, and a file that lacks a code the search needs is answered with the codes to measure next:

```
$ make trim-tester CSV=tests/cases/tester_first_pass.csv
tests/cases/tester_first_pass.csv: readings needed at code 19, 20, 21; measure them and add them to the file
```

## Model

model/amitrimref.va is a Verilog-A model of the macro with the macro's own ports (vdd vss vref t0 to t4), so a deck can swap it for the transistors. OpenVAF compiles it for ngspice (`make osdi`, into build/model/amitrimref.osdi). It follows the design's equations rather than its devices:

| Part | Equation | Parameters |
|---|---|---|
| core | vcore = vth0 + slope T + curvature (T - tnom)^2 + line (vdd - vnom) | vth0 (the threshold voltage extrapolated to 0 K), slope, curvature, line |
| ladder | gain = vref / fb at the code on t4 to t0 (threshold vdd / 2) | gain0 to gain31 |
| buffer | vref = gain (vcore + offset) / (1 + gain / loop_gain), through rout / (1 + loop_gain / gain) | offset, loop_gain, rout |
| supply | idd = iq + iq_line (vdd - vnom) | iq, iq_line |

The model is continuous-time only, since OpenVAF compiles cross, timer, transition, idtmod and absdelay but gets them wrong. It has no start-up, no dynamics and no load on vdd from vref.

`make model` fits the parameters at tt, slow and fast, each at 27 C and 1.8 V, from three block simulations with the drawn core, extracted:

- refcore alone on the buffer's bias diode, stepped over 0 to 70 C and over 1.5 V to 1.95 V,
- the ladder at all 32 codes with its top held at 1 V,
- the buffer closing its loop through the ladder at codes 8, 16 and 24, with and without 5 uA of load.

The loop gain and the offset come from the error between inp and fb, which is vref / loop_gain - offset, at two codes. The cards go to model/corners/, where model/example.sp reads them. The model bench of the sign-off repeats the fit in its own run folder at each corner, runs the production trim on the transistors, reads the model at the code that the trim chose and prints the difference as `error_mv`, with the model's own trim code beside it. Near a half step the two searches can part by a code, 7.5 mV apart, which is a difference of codes and not an error of the model (tests/cases/model_half_step.csv holds such a die). The same bench prints the fitted parameters, and two of them are rows of the project's own: the buffer's offset without mismatch (within 3 mV, since an offset set by a current imbalance is PTAT and 3 mV moves by 0.7 mV over 0 to 70 C) and the largest step between codes (at most 1%).

## Trim yield

`make yield` runs the production trim on 4000 samples of the model at each corner. The samples are drawn from the spread of each block's fitted parameters over the blocks' own mismatch runs (seeds 1 to 20, the seeds of the sign-off's mismatch rows), so the figures come from the model and not from the transistors. In the recorded run (doc/yield.md, at 9c5781a, a clean checkout; runs at 6b965ac and fd7ed29 gave the same figures, apart from the transistor sigmas in their sixth digit, which were then read from a log printed to 1 uV) every sample trims into 0.990 V to 1.010 V at every corner, the chosen code spans 9 to 25 over the three corners with a sigma of about 1.5 codes, and the worst trimmed drift is 45.8 ppm/C (fast), against the stretch row's 100 ppm/C. The model's untrimmed spread (sigma 1.05% to 1.06%) is about a quarter wider than that of the 20 transistor samples at each corner (0.84% to 0.86%), and it lies inside the 95% interval of a sigma taken from those 20 samples.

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
| `make crossings` | each block's shortest deck and the trimmed macro at the crossings of the ranges, written to doc/crossings.md |
| `make extracted` | the drawn blocks' extracted netlists, as the sign-off simulates them, into build/extracted |
| `make osdi` | compiles model/amitrimref.va with OpenVAF into build/model/amitrimref.osdi |
| `make model` | fits the model at tt, slow and fast from block simulations of the extracted blocks, writes model/corners/, and prints each corner's model against the transistor trim |
| `make yield` | the production trim on 4000 model samples a corner, with sigmas from the blocks' own mismatch runs, against the 20 transistor samples of the sign-off; writes doc/yield.md and doc/yield.csv |
| `make datasheet` | doc/datasheet.md and its plots, from the last whole sign-off run (build/signoff/amitrimref), the recorded yield and curve runs of its own |

Corners for `make sim` and `make trim` are tt, ss, ff, sf and fs; ss takes the kit's high resistor and capacitor corner and ff the low one. `make model` and `make datasheet` need the drawn blocks, which `make extracted` builds first, and `make yield` takes 22 to 24 minutes on three cores (30 minutes while a CI run shared the machine).

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`). `make test` runs `signoff run signoff/amitrimref.toml`, which simulates every bench at the specification's corners and mismatch samples and holds each figure to the locked limits in signoff/amitrimref.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on the items in signoff/pending, which CI prints, and nothing is released while a binding row stands there.

The sign-off run quoted under Results took 20 minutes 36 seconds of wall time on eight cores for the models configuration (1133 s for its rows, 102 s for the planted faults), while a `make model` ran beside it for its first four minutes, and about 15 s for the core's own configuration. ngspice and the benches used 142 CPU minutes (user time of the whole run, by /usr/bin/time), so on two cores the run would take over an hour, well above the 30 minutes that CI aims at. The times below are the wall time of each run, read from the run folders while all eight cores were busy, so they are upper bounds. They are about twice those of the previous whole run on this machine (trim 22 minutes, drift 32 minutes), although the benches are the same apart from the new model bench and the fault that reruns it. We have not found the cause:

| Bench | Runs | Minutes, all runs | Longest run |
|---|---|---|---|
| trim | 63 | 54.6 | 105 s |
| drift | 23 | 52.9 | 261 s |
| brownout | 3 | 7.6 | 158 s |
| startup | 3 | 5.3 | 127 s |
| startup_slow | 3 | 4.6 | 106 s |
| loop | 6 | 4.3 | 85 s |
| model | 3 | 4.2 | 119 s |
| line | 3 | 3.6 | 101 s |
| openpins | 4 | 2.9 | 55 s |
| loadstep | 1 | 1.6 | 93 s |
| idd | 1 | 0.7 | 44 s |

In the same run both planted circuit faults in tests/faults were caught. An extra digit in the buffer's output nMOS array (Mout_n[49:0] for Mout_n[4:0]) raised the supply current to 1.59 uA against the limit of 1.0 uA. The buffer's supply-rise mirror drawn at half the width of its diode (Mrise_out W=4 for W=8) gave the buffer a systematic offset of 14.8 mV to 15.3 mV in the model bench's fit, against the model_offset row's 3 mV. The trim absorbs that offset, so no row on the transistor output would have seen it. The planted layout fault (M7's source drawn to s1 instead of s2) was caught by LVS in the core's own configuration.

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
