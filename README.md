# bhira-phase

bhira-phase is a self-calibrating first-order allpass phase shifter on SKY130 that holds 90 degrees, or 60 degrees with its input `target` high, at 2.000 MHz. It makes the quadrature reference for synchronous demodulation in an automotive inductive position sensor. One voltage differencing transconductance amplifier (VDTA) and a MIM capacitor of about 3.9 pF (6.6 pF at 60 degrees) form the allpass V0/Vin = (sC - gm1)/(sC + gm2), which gives 90 degrees where gm = 2 pi f C and 60 degrees where gm = 2 pi f C tan(30 degrees). At start-up a successive-approximation search sets the bias current of both transconductors through a 6-bit current DAC until a phase detector reads the target.

It comes as two products:

- **One section** (`bhira_phase` with the search logic `bhira_sar`): the quadrature reference, or a 60-degree output.
- **The multiphase reference** (`bhira_multiphase` with `bhira_multi_sar`): two whole sections in cascade from one input, with a unity-gain buffer between them. Each section calibrates to 90 or 60 degrees on its own, so the outputs give 0, 90 and 180 degrees, 0, 60 and 120 degrees (three receive coils at 120 degrees take the 60-degree output inverted as their third phase), or the mixed sets, from one input and one `clk` and `en`.

This is release 5. Every block exists on transistors, and the allpass cells (`apf`, and `apf_a` and `apf_b` of the two sections) are drawn in Magic and signed off on their own, so every bench simulates them from their extracted layouts. One section calibrates to either target at every corner with the search logic co-simulated, over eight mismatch samples on transistors at 90 degrees, and over 1000 draws in the model at both. The multiphase reference calibrates on transistors with both searches co-simulated, with A at 60 and B at 90 degrees at tt and both at 90 at slow_hot in CI, and at every other corner and target pair through `make multiphase-corners` (doc/crossings.rst); its model judges every corner and target pair over 1000 draws of each section. A Python model of errors and noise, built from block simulations at each corner, agrees with the transistors; the search logic decides only while the input is present and goes through the OpenROAD flow; and the datasheet (`doc/datasheet.md`) is generated from the sign-off run. With the input `track` high the detector keeps running after calibration and the code follows the phase as the die temperature moves, which the multiphase reference needs where its die can move far after start-up (Multiphase reference, below).

### At a glance

The main figures of one section at both targets, the range over the four corners (tt, slow_hot, slow_cold, fast_cold) on transistors with `apf` extracted, from the CI run of commit 8012534 (Results, below, gives every row at every corner):

| figure | limit | 90 degrees (`target` low) | 60 degrees (`target` high) |
|---|---|---|---|
| phase after calibration | 85 to 95 deg, or 55 to 65 deg (own) | 89.94 to 90.54 | 59.55 to 60.22 |
| phase after calibration, 8 mismatch samples at tt | 85 to 95 deg | 89.72 to 90.65 | not run |
| code after calibration | recorded | 14 to 47 | 12 to 41 |
| gain at the calibrated code | -1 to 1 dB | -0.01 to 0.14 | -0.02 to 0.06 |
| THD at 150 mV | at most 3 % | 0.19 to 1.87 | 0.18 to 0.89 |
| calibration time from `en` | at most 150 us | 124.0 | 124.0 |
| supply current at tt | at most 350 uA | 180.0 | 176.6 |
| PSRR at 1 MHz, no signal | at least 26 dB | 40.2 to 45.6 | 42.3 to 47.3 |
| phase at a held code, die at the far end of -40 to 125 C | 85 to 95 deg, or 55 to 65 deg (own) | 88.17 to 94.22 | 58.55 to 64.01 |
| model, calibrated draws within the target +/- 5 degrees | at least 99.9 % (own) | 100 at every corner | 100 at every corner |
| model, draws within the target +/- 5 degrees with the code held over -40 to 125 C | at least 99.9 % (own) | 100 at every corner | 99.9 to 100 |
| input-referred noise at tt, 10 kHz to 10 MHz | at most 200 uVrms | 163.9 | not run |
| phase margin of the `z`-node loop | at least 60 deg | 91.0 to 92.8 | not run |

The main figures of the multiphase reference from the same run, on transistors with `apf_a` and `apf_b` extracted (A at 60 and B at 90 degrees at tt, both at 90 at slow_hot), and from the model at every corner and target pair; `make multiphase-corners` calibrates the other twelve corner and target pairs on transistors (doc/crossings.rst):

| figure | limit (own) | value |
|---|---|---|
| phase of `vout_a` against `vin`, of `vout_b` against `vout_a` and of `vout_b` against `vin` | each target +/- 5 deg | 59.90, 89.50, 149.40 at tt; 90.48, 90.26, 180.75 at slow_hot |
| codes of A and B after calibration | B within 2 codes of A with the same target | 18, 20 at tt; 46, 46 at slow_hot |
| gain of `vout_b` against `vin` | -1 to 1 dB | 0.13 at tt, -0.06 at slow_hot |
| THD of `vout_b` at 150 mV | at most 3 % | 0.87 at tt, 0.16 at slow_hot; 0.17 to 2.26 at held codes, both at 90, every corner |
| calibration time from `en`, both sections | at most 150 us | 124.0 |
| supply current at tt, both sections and the buffer | at most 450 uA | 401.1 |
| PSRR at 1 MHz, both at 90 at held codes | at least 26 dB | `vout_a` 39.6 to 44.1; `vout_b` 44.1 to 67.9, the 67.9 at slow_hot in a notch where A's ripple carried through B cancels B's own (51.7 dB at 0.6 MHz, 50.1 at 1.4 MHz) |
| buffer lag into B's input, 90 and 60 degrees | at most 3 deg, within 0.5 of tt | 1.83 to 2.20, 1.86 to 2.27 |
| buffer output impedance at 2 MHz, phase margin, supply current at tt | about 150 Ohm, at least 60 deg, at most 60 uA | 68.4 to 74.6 Ohm, 66.2 to 81.2 deg, 45.3 uA |
| model, calibrated draws of each output within its target +/- 5 degrees | at least 99.9 % | 100 at every corner and pair |
| model, the same with both codes held over -40 to 125 C | at least 99.9 % | `vout_b`: 0 to 100, open (`signoff/pending`) |
| model, the same with `track` high on both sections | at least 99.9 % | 100, but 99.5 and 99.8 for `vout_b` at fast_cold (open) |

The whole of CI on a clean clone of commit 8012534 took 157.3 CPU-minutes and 23.8 minutes on 8 cores, with the multiphase reference in it, 156.2 and 23.4 for commit 1c7b867 and 154.6 and 23.2 for commit e86db49 with the same figures, against the budget of 200 CPU-minutes and 30 minutes (Building and testing; Testbench run times gives each bench's run time and its time-out).

## Block diagram

```
            +-------------------------- apf -----------------------------+
 vin ---+---|- C, 4 units -+-- z ----------------------------------------|--+-- vout
        |   |- 3 units, switched in by sel (60 degrees) -+               |  |
        |   |  gm1 (vin - vcm) -> z     gm2 (z - vcm) -> xm = z, xp = iout|  |
        |   +------------------------------^-----------------------------+  |
        |                                  | I_B = iref (1 + code/18)       |
        |                         cal_dac <-- iref                          |
        |                            ^ code[5:0]                            |
        |                            |                                      |
        |   bhira_sar <-- clk, en, track, target --> done, cal_error        |
        |        |                   ^ cmp                                  |
        |        | target_held  strongarm (filt against ref, clk low)       |
        |        |                   ^                                      |
        |        +---> sel, tap  phase_filter (two RC sections, tap 1/2 or 2/3)
        |        |                   ^                                      |
        |        +---> sense     phase_xor (XOR or XNOR)                    |
        |                       ^         ^                                 |
        +-------- squarer (vin) |         | squarer (vout) -----------------+
```

The XOR of the two squared signals has a duty cycle of phase/180 degrees. The filtered duty cycle is compared with a divider near VDD/2 behind an identical RC ladder, once per 16 us clock period, and the search clears a trial bit when the phase is above 90 degrees. At 60 degrees three more capacitor units are switched in, so the same range of gm gives 60 degrees, the detector takes the XNOR, whose duty of 1 - phase/180 is 2/3 at 60 degrees, against a tap near 2/3 of VDD, and the search clears a trial bit when `filt` is below `ref`. After six decisions `done` rises, the code holds, and the XOR and StrongARM stop (`cal_enable` gates them). The squarers' input pairs stay biased, so the load on `vout` does not step. With `track` high the detector keeps running after `done`, and the code follows the phase one LSB at a time (tracking mode, below).

| cell | file | function |
|---|---|---|
| apf | `circuit/apf.spice`, drawn by `layout/apf.tcl` | VDTA: three degenerated nfet_01v8_lvt pairs (gm1, gm2 to x- and gm2 to x+), each with a tail on each source, a res_high_po between the sources, and one drain into the output and the other into a mirror to it; the x+ sources on a bias of their own; four cap_mim_m3_1 units from `vin` (bottom plate) to `z`, and three more joined to `vin` by pfet_01v8_lvt switches when `sel` is high |
| cal_dac | `circuit/cal_dac.spice` (written by `scripts/gen_cal_dac.py`) | PMOS array: 1 x iref base plus 63 units of iref/18, steered to `ib` or dumped |
| squarer | `circuit/squarer.spice` | limiting comparator with a cascoded 10.5 um2 input pair (offset 1.7 mV sigma); `en` low parks the output low and keeps the input pair biased |
| phase_xor | `circuit/phase_xor.spice` | XOR (`sense` low) or XNOR (`sense` high) with matched pull-up and pull-down |
| phase_filter | `circuit/phase_filter.spice` | two RC sections of 1.5 us to `filt`, identical ladder from a divider to `ref`; with `tap` low the divider ratio of 0.50311 trips the detector 0.56 degree above 90, with `tap` high a second divider of 0.66533 trips it 0.24 degree above 60, to centre the landing |
| strongarm | `circuit/strongarm.spice` | clocked comparator with SR latch, evaluates while `clk` is low |
| cal_enable | `circuit/cal_enable.spice` | `en` and (not `done` or `track`), which runs the detector |
| bhira_phase | `circuit/bhira_phase.spice` | analog top |
| bhira_sar | `rtl/bhira_sar.sv` | search logic, co-simulated in ngspice through `rtl/bhira_sar_cosim.v`; holds the target of each calibration and drives it to the analog cells as `target_held` |
| apf_a, apf_b | `circuit/apf_a.spice`, `circuit/apf_b.spice` (written by `scripts/gen_apf_cells.py`), drawn by `layout/apf.tcl` | `apf` with the capacitor units of section A (20.92 and 20.93 um) and of section B (20.60 and 20.45 um) |
| phase_buffer | `circuit/phase_buffer.spice` | unity-gain two-stage buffer from A's output to B's allpass input, biased from a PMOS copy of A's reference node |
| bhira_phase_a, bhira_phase_b | `circuit/bhira_phase_a.spice`, `circuit/bhira_phase_b.spice` (written by `scripts/gen_apf_cells.py`) | `bhira_phase` with `apf_a` or `apf_b` |
| bhira_multiphase | `circuit/bhira_multiphase.spice` | analog top of the multiphase reference: the two sections and the buffer |
| bhira_multi_sar | `rtl/bhira_multi_sar.sv` | the two searches, `done` of both and `cal_error` of either, co-simulated through `rtl/bhira_multi_sar_cosim.v` |

The multiphase reference:

```
              +---------------------------- bhira_multiphase -----------------------------+
 vin ---------|---> section A (bhira_phase_a, apf_a) ----------+----------------------------|--> vout_a
              |     input squarer on vin, iref_a             |                            |
              |          |                                   v                            |
              |          +-- PMOS copy of iref_a's node --> phase_buffer                  |
              |                                              | vin_b                      |
              |                                              v                            |
              |     section B (bhira_phase_b, apf_b) <-------+                            |
              |     input squarer on vout_a (vsense), iref_b -----------------------------|--> vout_b
              +---------------------------------------------------------------------------+
 bhira_multi_sar: two bhira_sar on one clk and en; done = done_a and done_b, cal_error = cal_error_a or cal_error_b
```

## Interface

| port | direction | value on the testbench |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin | input | 2.000 MHz, 150 mV amplitude on 1.0 V, through 1 kOhm |
| vcm | input | 1.0 V through 1 kOhm; it feeds gates only and is decoupled by 2 pF inside |
| vout | output | loaded with 50 fF |
| iout | output | x+ copy of gm2 (z - vcm), into 10 kOhm to its own 1.0 V source |
| iref | input | PTAT, 5 uA x T / 300.15 K drawn to vss (3.88 uA at -40 C, 6.63 uA at 125 C), source impedance 10 MOhm parallel 1 pF; every bench prints the value it used (`iref_ua`) |
| clk | input | 62.5 kHz, low for the last 1 us of each period, 5 ns edges, through 1 kOhm |
| en | input | low resets the search; low across at least one `clk` edge after power-up |
| track | input | high: the code follows the phase after `done`; low: it holds. A static level through 1 kOhm, low on every bench but cal_track |
| target | input of `bhira_sar` | low: 90 degrees; high: 60 degrees. A static level through 1 kOhm, taken by the next calibration; low on every bench but cal60 and the 60-degree runs of psrr and tuning |
| vsense | input of the analog top | what the input squarer senses: tied to `vin` in one section, and to A's output ahead of the buffer in section B of the multiphase reference |
| code0 to code5, target_held, done, cmp, sq_in, sq_out | logic | between the analog top and `bhira_sar` (`target_held` is the target of the calibration under way or last done, `sq_in` and `sq_out` are the squarer outputs, 2.000 MHz, parked low while the detector is off) |
| cal_error | output of `bhira_sar` | high with `done` when the final code is 0 or 63, or when the search ends for lack of input; with `track` high, high while tracking holds the code at 0 or 63 |

The multiphase reference has the same supplies, `vin`, `vcm`, `clk`, `en` and `track` as one section, on the same testbench values, and these pins of its own:

| port | direction | value on the testbench |
|---|---|---|
| vout_a, vout_b | output | A's output (A's target against `vin`) and B's (the sum of the targets against `vin`), each loaded with 50 fF |
| iout_a, iout_b | output | x+ copy of each section's gm2, each into 10 kOhm to its own 1.0 V source |
| iref_a, iref_b | input | one PTAT source for each section, as `iref` of one section; the buffer's bias is a copy of `iref_a`'s node and draws no DC from it |
| target_a, target_b | input of `bhira_multi_sar` | each section's target, low 90 and high 60 degrees, static levels through 1 kOhm taken by the next calibration |
| done, cal_error | output of `bhira_multi_sar` | `done` when both sections are done, `cal_error` when either has its flag |
| done_a, done_b, cal_error_a, cal_error_b | output of `bhira_multi_sar` | each section's own |
| code_a0 to code_a5, code_b0 to code_b5, target_held_a, target_held_b, cmp_a, cmp_b, sq_in_a, sq_out_a, sq_in_b, sq_out_b | logic | between the analog top and `bhira_multi_sar`, as for one section |

## Design

### Allpass core

Each transconductor of the VDTA is one cell: two nfet_01v8_lvt devices, each source with its own NMOS tail mirrored from `ib`, and a res_high_po resistor between the two sources (10.8 kOhm for gm1, 11.7 kOhm for gm2, gm R/2 near 0.4). The resistor carries no DC and lowers the overdrive that the pair needs for its gm, which keeps the tails above saturation at the `vin` trough at slow_hot and THD under 2 % at fast_cold. The input device drains into the output node, which also has a PMOS current source from `vdd`. The reference device drains into an NMOS mirror diode, which takes an equal PMOS source, and the mirror output sinks from the output node. Each PMOS source carries 1.05 times its stage's whole tail, so the mirror never starves, and neither node has a cascode: both PMOS sources then see `vdd` against a node near 1 V, and supply ripple on them cancels at the output. gm2 is built twice, one cell for x- (tied to `z`) and one for x+ (`iout`), so the `iout` load and that copy's noise stay off `z`. In the x+ cell the `z`-gated device drains into the mirror diode, so that diode is W/L 2/4 to keep the device in saturation at the `z` crest at ff, 1.62 V and 125 C, and its two PMOS sources are twice as wide on a bias diode of their own, which keeps them above saturation at slow_hot with the taller diode. gm1/gm2 is near 1.1 by the pair ratio, which centres the gain.

The capacitor is four cap_mim_m3_1 units of 21.04 x 21.04 um from `vin` (bottom plate) to `z` (top plate). The model gives 0.90 pF a unit, and extraction adds edge capacitance and wiring, so the allpass sees about 3.9 pF as drawn (3.95 pF at tt in the model bench of the CI run of commit bf822e1, `apf` extracted).

### Phase target

60 degrees at the same gm needs 1.732 times the capacitance, so `apf` has three more units of 21.05 x 21.05 um, each with its top plate on `z` and its bottom plate on a node of its own. With `sel` high (`target_held` high) a pfet_01v8_lvt of 20 um, gated to `vss`, joins each plate to `vin`. Its n-well rides on `vin`, so it has no body effect at the `vin` trough: R_on x C of one unit is 1.12 ns at slow_cold with `vin` at 0.85 V (limit 1.5 ns, bench `switch` in the CI run of commit bf822e1, `apf` extracted), against 2.19 ns with the well on `vdd` (the planted fault of the same run). With `sel` low a small nfet keeper holds each plate at the DC of `z`, so a disabled unit only loads `z` with its plate's parasitics. The gate of the switches is driven from `sel` by an inverter whose pull-up is about 2 MOhm and whose output carries a 2 pF nfet capacitor, a pole near 40 kHz, so the ripple of `vdd` stays off the off gates and out of `z`.

The four fixed units are 2.4 % smaller in area than in release 3, which pays for what the disabled units add at `z`: at slow_hot C x sqrt(1 + C*/C) keeps its built value within 0.1 %, and the disabled units add 1.6 % of C to C* and 0.02 % of gm2 to G* (AC runs at 2 MHz of `apf` alone, extracted, with and without the switched units, made once while the units were sized and not kept as a bench). The seven units give about 1.70 C, so a 60-degree landing needs about 2.4 % less gm than a 90-degree one at the same corner, and sits one to three codes lower.

The detector compares the XNOR of the squared signals at 60 degrees (`sense` high), whose duty falls from 2/3 as the phase rises, with a second divider of ratio 0.66533 (`tap` high), which trips it at 180 x (1 - 0.66533) = 60.24 degrees, centred on the 60-degree landings; the detector60 bench finds its zero at 60.00 to 60.24 degrees over the corners (CI run of commit bf822e1). The divider is chosen by switches at its rail ends, where they carry only its DC, so neither ladder has a switch in it, and `filt` and `ref` sit between 1/2 and 2/3 of VDD at both targets. `target` reaches the analog cells only through the search logic, as `target_held`, so a change of `target` takes effect at the next calibration and cannot turn the sense of a search or of tracking under way.

### Multiphase reference

`bhira_multiphase` cascades two whole sections from one input: section A (`bhira_phase_a`, with `apf_a`) on `vin`, and section B (`bhira_phase_b`, with `apf_b`) on A's output through the unity-gain buffer `phase_buffer`. Each section has its own DAC, detector and search, and its own `iref` pin, so each calibrates its own phase, and both calibrate at once from the same `clk` and `en`. B's input squarer senses A's output ahead of the buffer (the section's port `vsense`, which a single section ties to `vin`), so the buffer's lag L is inside B's loop, B's allpass makes its target plus L, and the phase of `vout_b` against `vout_a` is B's target. With A and B at 90 degrees the outputs are at 0, 90 and 180 degrees, with A at 60 and B at 90 at 0, 60 and 150, and with both at 60 at 0, 60 and 120 (three receive coils at 120 degrees take the 60-degree output inverted as their third phase). The two searches sit in `bhira_multi_sar`, which makes `done` of both and `cal_error` of either, and which is co-simulated in ngspice through one input and one output vector (`rtl/bhira_multi_sar_cosim.v`).

A's output is the high-impedance node `z` (about 20 kOhm), and B's allpass input is a floating capacitor of about 3.8 pF (the model of the same run) whose far plate swings in quadrature, so the buffer is a two-stage amplifier in unity feedback with a low output impedance at 2 MHz. Its input pair is nfet_01v8_lvt in weak inversion, biased from a PMOS copy of A's reference node (nine units of the DAC diode, gates on `iref_a`, so no DC is drawn from the pin), so its gm follows the PTAT current and the loop's crossover holds over temperature (57.6 to 70.7 MHz at 90 degrees over the corners, buffer bench, CI run of commit 8012534). The output stage is a PMOS driver and an NMOS sink whose gate is coupled to the first stage through 0.52 pF, so both give gm at 2 MHz, with Miller compensation of 0.30 pF and a 10 kOhm nulling resistor. A zero-volt source in the feedback path is where the buffer bench breaks the loop to read its margin.

B's capacitor units are smaller than A's (20.60 um for the fixed units and 20.45 um for the switched ones, against 21.04 and 21.05 um in `apf`), near tan(T/2)/tan((T + L)/2) for the buffer's lag of about 2 degrees (1.97 at tt, buffer bench of the same run) with the edge capacitance that does not scale with area, so that B lands near A's code. A's units are 20.92 and 20.93 um, 1.1 % smaller in area than `apf`'s, which pays for what B's input squarer and the buffer's input add at A's `z`: 58 to 68 fF over the corners in the model, of which the buffer's input is 26.7 to 28.4 fF (buffer bench), both from the CI run of commit 8012534. `apf_a` and `apf_b` are written from `apf` by `scripts/gen_apf_cells.py`, which also writes the two sections from `bhira_phase`, and `layout/apf.tcl` draws all three cells, reading the unit sizes from each schematic.

Each section drifts at a held code as one section does, and in `vout_b` against `vin` the two drifts add. With both codes held while the die moves over -40 to 125 C after calibration, the model (CI run of commit 8012534) keeps every section within its own target +/- 5 degrees in all but a few draws, but `vout_b` against `vin` leaves the sum of the targets +/- 5 degrees at slow_hot and fast_cold in most draws (model rows `model_multi_<AB>_held_yield_b`, which stand in `signoff/pending` with their figures). Where the die can move far after start-up, the multiphase reference runs with `track` high, so that each section follows its own phase, or is calibrated again by taking `en` low and high. With `track` high on both sections the model keeps every draw within the limits at every corner and target pair but a few at fast_cold, where each section rests and probes about one LSB (1.15 degrees in the model of the same run) above its trip point and `vout_b` against `vin` stays within 180 +/- 5 degrees in 99.5 % of the draws with both at 90 (rows `model_multi_<AB>_tracked_yield_b`, also in `signoff/pending`).

### Reference current and drift

The reference current is PTAT, 5 uA x T / 300.15 K, from the chip's bandgap. At a held code gm falls with mobility as the die warms, and a reference that rises with temperature holds it: with a fixed reference the phase at a held code drifted by about -0.1 degree per kelvin (80.3 and 97.4 degrees at 125 C and -40 C after calibrating at 27 C, first release). The DAC then covers the process and capacitor spread only. The part is calibrated once at start-up, and at the four corners the phase stays within 90 +/- 5 degrees while the die moves anywhere in -40 to 125 C (rows held_code_hot, held_code_cold, held_code_far and model_held_yield). At ff and 1.62 V, calibrated at 125 C and cooled to -40 C, a held code reads 82.7 degrees (tuning bench at the crossing, `apf` extracted, doc/crossings.rst), so a part whose die can cool far after start-up runs with `track` high, or is recalibrated by taking `en` low and high again.

### Search logic

`bhira_sar` takes each decision at a rising edge of `clk` from `cmp`, which the StrongARM latched while `clk` was low. `en` passes a two-flop synchronizer first. A decision is taken only when both squarer outputs have toggled in the period that ends at the edge and in the period before it, so the filter has seen the input for at least 15 us before the strobe. At any other edge after the synchronizer the search waits, and the code and step stay as they are. The eighth waited period ends the search with `done` and `cal_error` high and the code held. Waited periods are counted over the whole search, not only in a row.

`target` is taken by the register `target_taken` at every rising edge of `clk` while `en` has not passed the first synchronizer flop, and `target_held` follows the pin until then and `target_taken` from then on, until `en` falls. Each decision reads `cmp` exclusive-or `target_held`: at 60 degrees `cmp` high (`filt` above `ref`) means the phase is below the trip point, and the bit is kept. Tracking after `done` reads its decisions the same way.

| register | clocked by | function |
|---|---|---|
| `request` | `clk` rising | toggles on every edge |
| `in_seen`, `out_seen` | `sq_in`, `sq_out` rising | copy `request` |
| `in_sampled`, `out_sampled` | `clk` falling | first synchronizer stage, with the 1 us low phase to resolve |
| `matched_before`, `active_before` | `clk` rising | match and activity of the period before |
| `waited` | `clk` rising | waited periods, 0 to 7 |
| `target_taken` | `clk` rising | `target`, loaded until `en` has passed the first synchronizer flop |

A period matches when both samples equal `request`, that is when each squarer has risen at least once between the rising edge that began the period and the falling edge. A squarer that has stopped keeps its copy, which matches the toggling request in every other period. A period is therefore active only when it matches and the period before it matched too, and a decision needs two active periods in a row. Every register is reset asynchronously by `en` low and loads its reset state again on every clock edge while `en` stays low. The reset state is all zeros and is not active, which also holds for a co-simulated model that starts at zero without a reset edge.

With the input present from `en`, the first decision comes at the first edge after the synchronizer and `done` rises six periods later (124 us after `en` on the cal bench, at every corner in the CI run of commit bf822e1; the late-input and no-input times below come from the same run). An input that starts later is used from the second or third rising edge after the first falling edge that follows its start, depending on the parity of `request`. On the cal_late_input bench the input starts 70 us after `en` and `done` rises 188 us after `en`. With no input `done` and `cal_error` rise at the tenth edge after `en` (156 us on the cal_noinput bench). The worst case from `en` to `done` is 2 periods of synchronizer and 13 periods of search (seven waits and six decisions, or eight waits and five decisions), 15 periods or 240 us. The input must be continuous from its start until `done`: a gap of a period or more is waited out, but a gap that starts after the squarers' first edges in a period and ends before its strobe is not seen (design review, R23).

### Tracking mode

With `track` high, `cal_enable` keeps the squarers, XOR and StrongARM running after `done`, and `bhira_sar` goes on taking decisions under the same activity rule. Four decisions in a row that read above the trip point step the code down by one LSB, and four that read below step it up by one. Steps up are held off for 60 decisions after `done` and after every step down, because the search ends on the highest code that reads below the trip point and the code above it read above when it was last tried. The code therefore rests where a new search would land, and tries the code above for four periods (64 us) about once a millisecond, coming back when it reads above. A step up that follows a step up is not held off, so the code follows a phase that falls or rises by one LSB every 64 us, thousands of times faster than the die temperature can move it.

| register | function |
|---|---|
| `track_sync` | two-flop synchronizer of `track` |
| `agreed`, `agreed_above` | decisions in a row that agree, 0 to 3, and their sense |
| `holdoff` | decisions left before a step up is allowed, 60 after `done` and after a step down, down to 0 |
| `probing` | the code was stepped up and no decision has yet read below there |
| `timed_out` | the search ended for lack of input; such a search is not tracked |

At code 0 or 63 `cal_error` stays high while the code stays there, and tracking goes on. While the input is missing no decision is taken, the code holds, and no flag rises. When `track` falls the detector stops at once and the logic stops at the second rising edge of `clk`; a decision in between reads the StrongARM's latch, which holds the previous decision, and a code stepped up but not yet confirmed goes back to the one below. The logic bench drives every one of these cases. On transistors the cal_track bench calibrates at tt with `track` high and then raises `iref` by 6 % (a transient cannot change the temperature): the phase at the held code rises from 89.87 to 91.39 degrees, and two steps down, the last 144 us after `done`, bring it back to 89.99 degrees (cal_track bench of the CI run of bf822e1, `apf` extracted). Steps up and the probe come about 1 ms after `done`, longer than a transistor run, and are shown in the logic bench and in the model only.

### Model of errors and noise

The model (`model/`, run as the command bench `model` at each corner) takes every parameter from block simulations that it runs itself through the corner's header and the configured netlists, so `apf` is its extracted layout. The allpass is the node equation at `z`,

    (C + C*) dz/dt = C dvin/dt - sink(vin, z)

where sink(vin, z) is the static current that `apf` draws from `z`, tabulated by DC sweeps of `vin` and of `z` at every fourth code and scaled so that its slopes are the 2 MHz conductances gm1 and gm2 + G*. C (from `vin` to `z`), C* and G* at `z` (with the 50 fF load and the parked output squarer) come from AC runs at 2 MHz, and alpha = gm1/I_B and beta = gm2/I_B are printed at the model's own code. Integrated at 150 mV, the equation gives the fundamental phase and gain that the cal bench fits, with the gm law at that amplitude, and the phase at the squarers' zero crossings that the detector sees. Its small-signal form is (sC - gm1)/(s(C + C*) + gm2 + G*).

| term | from | in the search |
|---|---|---|
| quantization | the codes themselves | six decisions on the edge phase at each trial code |
| gm law at 150 mV, harmonic bias | static curves of `apf` | edge phase decides, fundamental is reported |
| detector trip point and slope | transient of squarers, XOR and filter at 88 and 92 degrees | threshold |
| StrongARM offset | nominal search and 8 fixed-seed mismatch runs | threshold, per draw |
| squarer offsets and delays | 8 fixed-seed mismatch runs (ramp and tone) | edge phase, per draw |
| divider ratio | 8 fixed-seed mismatch runs | threshold, per draw |
| DAC unit currents | 8 fixed-seed mismatch runs, base and each bit | I_B of each code, per draw |
| filter ripple | detector transient | one phase offset per draw, since clock and input are coherent |
| filter residue | filter step, 15 us after it | previous trial's phase, per decision |
| noise | `.noise` of `apf` (input-referred) and of the filter | Gaussian per decision; for the clocked parts an estimate |
| drift of the PTAT reference at a held code | `apf` again at -40, 0, 40, 85 and 125 C with `iref` following | held-code phase |
| tracking | the same tables at each temperature, with each draw's offsets, trip point and ripple from the corner | the highest code that reads below the trip point, and the code above it, which is probed |

Each mismatch figure is drawn on its own, about the mean of its eight samples, with its sigma at the 90 % upper confidence bound of those samples (1.57 times the sample sigma), because eight samples fix a sigma only to within about 0.6 to 1.4. The search runs over 1000 fixed-seed draws at each corner and prints the yield within 85 to 95 and 88 to 92 degrees, the worst draw, the range of codes, and the same yields for the phase with the code held while the die moves over -40 to 125 C, and for the phase with `track` high over the same range, where each draw rests on the highest code whose edge phase reads below its trip point and visits the code above it while it is probed. It also counts the codes on which tracking could rest (a code that reads below under one that reads above), which stays one while the DAC and the phase are monotonic. At tt the model's phase at its own code is compared with transistor transients of `apf` at 150 mV from 0.5 to 8 MHz (9 frequencies) and from 50 to 250 mV at 2 MHz, run by the same bench (`model.track_err_deg`).

The model judges both targets at each corner. The DC sweeps of `apf` and the squarer and DAC mismatch runs serve both; the 2 MHz admittances (C, C* and G*) are taken with `sel` low and again with `sel` high, and the detector's trip point, slope, ripple and residue, the divider ratio and the StrongARM's offset are taken at each tap with the XOR or the XNOR. At 60 degrees the search reads its decisions with the inverted sense, and each target has its own 1000 draws (the 90-degree draws come from the same random stream as in release 3). Every 60-degree figure carries the suffix 60 (`phase60_deg`, `yield60_pct`, `held_yield60_pct`, `tracked_yield60_pct`, `code60_min`, `code60_max` and so on), with its yields within 55 to 65 and 58 to 62 degrees. The model stops with an error when C does not grow by 1.5 to 2 times with `sel` high, when the detector's slope has the wrong sign for the target, or when its trip point lies more than 5 degrees from the target.

### Phase budget

The model prints each term of the phase budget at each corner and target, from its own block simulations (`signoff run signoff/bhira_phase.toml` in the CI run of commit 8012534, bench `model`, `apf` extracted; the tables are the output of `scripts/results_table.py` on that run). The mismatch terms are one sigma at the 90 % upper bound of eight samples.

Phase budget at 90 degrees, from the model:

| term, degrees | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| one LSB of phase at the model's code (quantization) | 0.65 | 0.26 | 0.41 | 1.15 |
| harmonic bias, fundamental less edge phase | -0.16 | -0.01 | -0.15 | -0.57 |
| detector trip point above the target (divider, XOR or XNOR, and squarers) | 0.84 | 0.83 | 0.83 | 0.78 |
| StrongARM offset, sigma | 0.25 | 0.31 | 0.30 | 0.25 |
| squarer delay skew, sigma | 0.25 | 0.18 | 0.17 | 0.11 |
| divider ratio, sigma | 0.06 | 0.06 | 0.06 | 0.06 |
| filter ripple at the strobe, peak to peak | 0.15 | 0.09 | 0.11 | 0.28 |
| filter residue 15 us after a step of 32 LSB (a bound) | 0.03 | 0.08 | 0.08 | 0.01 |
| noise per decision, sigma (estimate for the clocked parts) | 0.06 | 0.08 | 0.06 | 0.06 |
| phase at the model's code, no mismatch | 90.56 | 90.77 | 90.50 | 90.01 |
| calibrated phase, worst of 1000 draws | 91.66 | 91.90 | 91.55 | 88.18 |
| held code over -40 to 125 C, worst of 1000 draws | 87.09 | 94.99 | 87.68 | 94.91 |
| `track` high, over -40 to 125 C, worst of 1000 draws at the resting or probed code | 92.35 | 92.29 | 92.23 | 92.48 |

Phase budget at 60 degrees, from the model:

| term, degrees | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| one LSB of phase at the model's code (quantization) | 0.64 | 0.26 | 0.40 | 1.07 |
| harmonic bias, fundamental less edge phase | -0.01 | 0.00 | -0.01 | -0.03 |
| detector trip point above the target (divider, XOR or XNOR, and squarers) | 0.48 | 0.56 | 0.48 | 0.57 |
| StrongARM offset, sigma | 0.29 | 0.33 | 0.30 | 0.26 |
| squarer delay skew, sigma | 0.25 | 0.18 | 0.17 | 0.11 |
| divider ratio, sigma | 0.05 | 0.05 | 0.04 | 0.04 |
| filter ripple at the strobe, peak to peak | 0.14 | 0.08 | 0.10 | 0.25 |
| filter residue 15 us after a step of 32 LSB (a bound) | 0.03 | 0.08 | 0.07 | 0.00 |
| noise per decision, sigma (estimate for the clocked parts) | 0.05 | 0.06 | 0.05 | 0.05 |
| phase at the model's code, no mismatch | 60.26 | 60.51 | 60.30 | 60.06 |
| calibrated phase, worst of 1000 draws | 61.38 | 61.59 | 61.39 | 58.60 |
| held code over -40 to 125 C, worst of 1000 draws | 57.06 | 64.02 | 58.01 | 65.03 |
| `track` high, over -40 to 125 C, worst of 1000 draws at the resting or probed code | 62.22 | 61.97 | 61.86 | 62.58 |

The model's trip point comes from its own transient of squarers, XOR or XNOR and filter, and sits 0.26 to 0.48 degree above the zero that the detector benches find with the same cells (90.40 to 90.51 and 60.00 to 60.23 degrees). The model's phase at its own code reads at most 0.41 degree above the cal bench's at 90 degrees (90.50 against 90.09 at slow_cold) and at most 0.71 degree at 60 (60.26 against 59.55 at tt), and at tt at 90 degrees both land on code 22 (90.56 and 90.54 degrees); the difference has not been traced further. The squarer offsets (2.2 to 2.3 mV sigma at the upper bound) move the edge phase by less than 0.01 degree, because the offset of a squarer shifts its rising and falling edges in opposite directions. Every draw at every corner calibrates within 85 to 95 degrees, and within 88 to 92, and at 60 degrees within 55 to 65 and 58 to 62 (rows model_yield, model_yield_stretch, model_yield60 and model_yield60_stretch). Drift at a held code is the largest term and has one sign at each corner: the PTAT reference over-compensates at ff and tt and under-compensates at ss, so fast_cold warmed to 125 C and slow_hot cooled to -40 C come nearest the limits in the worst draws (94.91 and 94.99 degrees at 90, 65.03 and 64.02 at 60, against 95 and 65); with the code held, every draw stays within 85 to 95 degrees, and 99.9 % of them within 55 to 65 at fast_cold at 60 degrees, which meets the rows model_held_yield and model_held_yield60. With `track` high every draw at every corner stays within 85 to 95 degrees, the worst at 92.48 (row model_tracked_yield), and within 55 to 65 at 60 degrees, the worst at 62.58. At the crossing ff, 1.62 V, 125 C, which is not one of the four corners, the part calibrated hot and cooled to -40 C with the code held reads 82.7 degrees on transistors, and 1.9 % of the model's draws stay within 85 to 95 degrees there (release 4). With `track` high every draw stays within 85 to 95 degrees from -40 to 125 C at the crossing too (worst 92.50 degrees at the probed code), and a cal run at the cooled end, where tracking rests, lands on code 14 (doc/crossings.rst).

## Results

Every figure below comes from `signoff run signoff/bhira_phase.toml` in the CI run on a clean clone of commit e86db49 (18.5 minutes of its sign-off rows on 8 cores), whose figures are the same to the last digit as those of commit 8012534 that the rest of this page quotes, in which every bench simulates `apf`, `apf_a` and `apf_b` from their extracted layouts (capacitance only) and the other cells, `phase_buffer` among them, from their schematics, and the model takes its parameters from block simulations on the same netlists. The tables are the output of `scripts/results_table.py` on that run. The corners are those of the locked limits: tt (1.8 V, 27 C), slow_hot (ss, 1.62 V, 125 C, res and cap high), slow_cold (ss, 1.62 V, -40 C, res and cap high) and fast_cold (ff, 1.98 V, -40 C, res and cap low). The bench that makes each figure is named in the last column. Mismatch rows use eight fixed-seed samples at tt, and the model 1000 fixed-seed draws at each corner and target, and of each section at each pair of targets of the multiphase reference. Rows marked (own) are the project's own; the rest are the specification's, and every 60-degree row and every row of the multiphase reference is the project's own. The held-code rows of the multiphase reference marked open stand in `signoff/pending`. The datasheet gives every row with its margin.

At 90 degrees (`target` low):

| row | limit | tt | slow_hot | slow_cold | fast_cold | bench |
|---|---|---|---|---|---|---|
| phase after calibration | 85 to 95 deg (stretch 88 to 92) | 90.54 | 90.48 | 90.09 | 89.94 | cal |
| phase, 8 mismatch samples | 85 to 95 deg | 89.72 to 90.65 |  |  |  | cal |
| code after calibration | recorded | 22 | 47 | 39 | 14 | cal |
| distance of the phase from 90 | recorded (own) | 0.54 | 0.48 | 0.09 | -0.06 | cal |
| phase before calibration (code 32) | recorded | 96.10 | 85.72 | 86.72 | 104.78 | cal |
| gain at the calibrated code | -1 to 1 dB | 0.13 | -0.01 | 0.13 | 0.14 | cal |
| gain, 8 mismatch samples | -1 to 1 dB | 0.08 to 0.24 |  |  |  | cal |
| THD at 150 mV | at most 3 % (own budget 2 % at fast_cold) | 0.58 | 0.19 | 0.53 | 1.87 | cal |
| calibration time from `en` | at most 150 us | 124.0 | 124.0 | 124.0 | 124.0 | cal |
| supply current | at most 350 uA at 1.8 V, tt | 180.0 |  |  |  | cal |
| ripple on `vcm` after calibration | at most 0.2 mV (own) | 0.124 | 0.101 | 0.127 | 0.147 | cal |
| strobes latched against `filt - ref` by more than 10 mV | 0 (own) | 0 | 0 | 0 | 0 | cal |
| the same, 8 mismatch samples | 0 (own) | 0 |  |  |  | cal |

At 60 degrees (`target` high):

| row | limit | tt | slow_hot | slow_cold | fast_cold | bench |
|---|---|---|---|---|---|---|
| phase after calibration | 55 to 65 deg (stretch 58 to 62, own) | 59.55 | 60.22 | 59.86 | 59.86 | cal60 |
| code after calibration | recorded | 18 | 41 | 35 | 12 | cal60 |
| distance of the phase from 60 | recorded (own) | -0.45 | 0.22 | -0.14 | -0.14 | cal60 |
| gain at the calibrated code | -1 to 1 dB (own) | 0.05 | -0.02 | 0.04 | 0.06 | cal60 |
| THD at 150 mV | at most 3 % (own budget 2.5 %) | 0.38 | 0.18 | 0.33 | 0.89 | cal60 |
| calibration time from `en` | at most 150 us (own) | 124.0 | 124.0 | 124.0 | 124.0 | cal60 |
| supply current | at most 350 uA at 1.8 V, tt (own) | 176.6 |  |  |  | cal60 |
| strobes latched against `filt - ref` by more than 10 mV | 0 (own) | 0 | 0 | 0 | 0 | cal60 |
| phase at a held code, die at the far end of the range | 55 to 65 deg (own) | 60.09 | 62.20 | 58.55 | 64.01 | tuning |
| PSRR at 1 MHz, no signal | at least 26 dB (own) | 46.9 | 42.3 | 46.2 | 47.3 | psrr |
| series switch, R_on x C of a unit | at most 1.5 ns (own) | 0.67 | 0.87 | 1.12 | 0.49 | switch |
| series switch, lowest overdrive at the `vin` trough | recorded, mV (own) | 378 | 453 | 204 | 348 | switch |
| detector trip point, transient edge phase | recorded, deg (own) | 60.22 | 60.15 | 60.00 | 60.23 | detector60 |
| detector chain alone, decisions at 58 and 62 degrees | 1 and 0 (own) | 1, 0 | 1, 0 | 1, 0 | 1, 0 | detector60 |
| model, phase at its own code | recorded, deg (own) | 60.26 | 60.51 | 60.30 | 60.06 | model |
| model, draws within 55 to 65 deg | at least 99.9 % (own) | 100.0 | 100.0 | 100.0 | 100.0 | model |
| model, draws within 58 to 62 deg | stretch, 99.9 % (own) | 100.0 | 100.0 | 100.0 | 100.0 | model |
| model, draws within 55 to 65 deg with the code held over -40 to 125 C | at least 99.9 % (own) | 100.0 | 100.0 | 100.0 | 99.9 | model |
| model, the same within 58 to 62 deg | stretch, 99.9 % (own) | 81.3 | 20.1 | 100.0 | 0.0 | model |
| model, `track` high, resting and probed codes within 55 to 65 deg | at least 99.9 % (own) | 100.0 | 100.0 | 100.0 | 100.0 | model |
| model, worst calibrated draw and worst held draw | recorded, deg (own) | 61.38, 57.06 | 61.59, 64.02 | 61.39, 58.01 | 58.60, 65.03 | model |
| model, lowest and highest code of the draws | 10 to 53 (own) | 17, 21 | 36, 47 | 32, 39 | 10, 13 | model |
| model, C*/C and G*/gm2 at `z` | recorded, % (own) | 1.08, 3.10 | 1.42, 5.36 | 1.35, 3.31 | 0.97, 2.67 | model |

Both targets, and the blocks:

| row | limit | tt | slow_hot | slow_cold | fast_cold | bench |
|---|---|---|---|---|---|---|
| phase with the input 70 us after `en` | 85 to 95 deg (own) | 89.87 | 90.74 | 90.09 | 89.94 | cal_late_input |
| `cal_error` with the input 70 us after `en` | 0 (own) | 0 | 0 | 0 | 0 | cal_late_input |
| strobes latched wrong with the input 70 us after `en` | 0 (own) | 0 | 0 | 0 | 0 | cal_late_input |
| phase with a 50 mV supply step before the last strobe | 85 to 95 deg (own) | 90.50 |  |  |  | cal_supply_step |
| no input: `cal_error` raised | 1 (own) | 1 |  |  |  | cal_noinput |
| `track` high, phase after `iref` steps up 6 % following `done` | 85 to 95 deg (own) | 90.00 |  |  |  | cal_track |
| `track` high, code steps after the `iref` step | at least 1 (own) | 2 |  |  |  | cal_track |
| `track` high, phase back from the calibrated one | at most 1.5 deg (own) | 0.13 |  |  |  | cal_track |
| `track` high, gain, THD and supply current with the detector running | -1 to 1 dB, at most 3 %, at most 350 uA (own) | 0.12, 0.59, 179.06 |  |  |  | cal_track |
| PSRR at 1 MHz, no signal | at least 26 dB (stretch 40) | 45.2 | 40.2 | 44.4 | 45.6 | psrr |
| PSRR at 1 MHz with the 150 mV signal present | at least 26 dB (own) | 39.1 | 40.6 | 38.2 | 31.9 | psrr_tran |
| input-referred noise, 10 kHz to 10 MHz, with the 1 kOhm source resistance | at most 200 uVrms | 163.9 |  |  |  | noise |
| phase margin of the z-node loop | at least 60 deg | 91.5 | 92.8 | 92.2 | 91.0 | loop |
| tails above saturation at the troughs | at least 100 mV (own) |  | 113, 115 | 175, 176 |  | headroom |
| sources and mirror outputs above saturation | at least 100 mV (own) |  | 141 | 292 | 693 | headroom |
| x+ pair above saturation at the `z` crest | at least 0 mV (own) | 200 | 420 | 298 | 141 | headroom |
| landing code of the tuning search | recorded | 21 | 47 | 39 | 14 | tuning |
| phase at code 2 and at code 61 | at most 90 and at least 90 deg (own) | 69.0, 105.6 | 64.4, 93.8 | 56.8, 97.4 | 71.0, 116.0 | tuning |
| phase at a held code, die at 125 C and at -40 C | 85 to 95 deg (own) | 89.56, 88.07 |  |  |  | tuning |
| phase at a held code, die at the far end of the range | 85 to 95 deg (own) | 89.56 | 93.23 | 88.17 | 94.22 | tuning |
| StrongARM offset, sigma of 8 samples | at most 3 mV (own) | 1.73 |  |  |  | sa_offset |
| squarer offset on `vin`, sigma of 8 samples | at most 2 mV (own) | 1.66 |  |  |  | squarer_offset |
| squarer offset on `vout`, sigma of 8 samples | at most 2 mV (own) | 1.74 |  |  |  | squarer_offset |
| filter residue 14 us after a step | at most 0.5 % (own), out of reach | 0.27 | 1.42 | 0.89 | 0.02 | filter_step |
| detector trip point at 90 degrees, transient edge phase | recorded, deg (own) | 90.51 | 90.40 | 90.51 | 90.50 | detector |
| detector chain alone, decisions at 88 and 92 degrees | 0 and 1 (own) | 0, 1 | 0, 1 | 0, 1 | 0, 1 | detector |
| model against transistors, 0.5 to 8 MHz at the model's code | at most 2 deg | 0.96 |  |  |  | model |
| model, phase at its own code | 85 to 95 deg at tt (own) | 90.56 | 90.77 | 90.50 | 90.01 | model |
| model, draws within 85 to 95 deg | at least 99.9 % (own) | 100.0 | 100.0 | 100.0 | 100.0 | model |
| model, draws within 88 to 92 deg | stretch, 99.9 % (own) | 100.0 | 100.0 | 100.0 | 100.0 | model |
| model, draws within 85 to 95 deg with the code held over -40 to 125 C | at least 99.9 % (own) | 100.0 | 100.0 | 100.0 | 100.0 | model |
| model, the same within 88 to 92 deg | stretch, 99.9 % (own) | 90.1 | 0.2 | 94.8 | 0.0 | model |
| model, `track` high, resting and probed codes within 85 to 95 deg over -40 to 125 C | at least 99.9 % (own) | 100.0 | 100.0 | 100.0 | 100.0 | model |
| model, the same within 88 to 92 deg | stretch, 99.9 % (own) | 97.8 | 99.4 | 99.8 | 97.1 | model |
| model, worst calibrated draw, worst held draw and worst with `track` high | recorded, deg (own) | 91.66, 87.09, 92.35 | 91.90, 94.99, 92.29 | 91.55, 87.68, 92.23 | 88.18, 94.91, 92.48 | model |
| model, lowest and highest code of the draws | 10 to 53 (own) | 20, 24 | 44, 52 | 37, 43 | 12, 15 | model |
| model, alpha = gm1/I_B and beta = gm2/I_B | recorded, 1/V | 4.86, 4.44 | 2.39, 2.18 | 4.83, 4.41 | 7.48, 6.82 | model |
| model, C*/C and G*/gm2 at `z` | recorded, % | 3.73, 2.78 | 4.15, 5.16 | 3.98, 2.80 | 3.75, 2.42 | model |
| model, input-referred noise of `apf` and its DAC | recorded, uVrms | 166.4 | 211.7 | 148.3 | 144.3 | model |
| search logic, self-checking bench failures and unknown outputs after reset | 0 and 0 | 0, 0 |  |  |  | sar |
| search logic through the flow: routing and antenna violations | 0 | 0 |  |  |  | flow |
| search logic through the flow: setup and hold slack with 5 % derate | at least 0 ns each | 496.2276, 0.1072 |  |  |  | flow |
| search logic through the flow: cell area | recorded, um2 | 2549.95 |  |  |  | flow |
| search logic through the flow: cells | recorded | 315 |  |  |  | flow |

Multiphase reference (A at 60 and B at 90 degrees at tt, both at 90 at slow_hot), and its buffer:

| row | limit | tt | slow_hot | slow_cold | fast_cold | bench |
|---|---|---|---|---|---|---|
| A at 60 and B at 90 degrees: phase of `vout_a` against `vin`, of `vout_b` against `vout_a` and of `vout_b` against `vin` | 55 to 65, 85 to 95 and 145 to 155 deg (own) | 59.90, 89.50, 149.40 |  |  |  | cal_multi |
| both at 90 degrees: the same | 85 to 95, 85 to 95 and 175 to 185 deg (own) |  | 90.48, 90.26, 180.75 |  |  | cal_multi |
| codes of A and of B after calibration | recorded | 18, 20 | 46, 46 |  |  | cal_multi |
| B's code less A's | recorded at tt, -2 to 2 at slow_hot (own) | 2 | 0 |  |  | cal_multi |
| gain of `vout_a` and of `vout_b` against `vin` | -1 to 1 dB (own) | 0.00, 0.13 | -0.06, -0.06 |  |  | cal_multi |
| THD of `vout_b` at 150 mV | at most 3 % (own) | 0.87 | 0.16 |  |  | cal_multi |
| calibration time of both sections from `en` | at most 150 us (own) | 124.0 | 124.0 |  |  | cal_multi |
| supply current of both sections and the buffer | at most 450 uA at 1.8 V, tt (own) | 401.1 |  |  |  | cal_multi |
| `cal_error` after calibration | 0 (own) | 0 | 0 |  |  | cal_multi |
| strobes of A and of B latched against `filt - ref` by more than 10 mV | 0 (own) | 0, 0 | 0, 0 |  |  | cal_multi |
| no input: `cal_error` of A, of B and of the pair | 1 (own) | 1, 1, 1 |  |  |  | cal_multi_noinput |
| vcm ripple below 20 MHz after calibration, peak to peak | at most 0.2 mV (own) | 0.162 | 0.127 |  |  | cal_multi |
| PSRR of `vout_b` and of `vout_a` at 1 MHz, both at 90 degrees at the codes of an AC search, no signal | at least 26 dB (own) | 46.2, 43.7 | 67.9, 39.6 | 45.5, 42.9 | 44.1, 44.1 | held_multi |
| THD of `vout_b` and of `vout_a` at 150 mV, both at 90 degrees at those codes | at most 3 % for `vout_b` (own) | 0.78, 0.68 | 0.17, 0.24 | 0.74, 0.64 | 2.26, 1.87 | held_multi |
| buffer lag into B's input at 90 and at 60 degrees | at most 3 deg, within 0.5 of tt (own) | 1.97, 2.02 | 2.19, 2.27 | 2.20, 2.25 | 1.83, 1.86 | buffer |
| buffer output impedance at 2.000 MHz | at most 150 Ohm (own) | 71.1 | 73.8 | 68.4 | 74.6 | buffer |
| buffer gain into B's input at 90 and at 60 degrees | -0.2 to 0.2 dB (own) | -0.003, -0.014 | 0.001, -0.012 | -0.002, -0.015 | -0.005, -0.014 | buffer |
| buffer THD at 150 mV, the worse target | at most 0.3 % (own) | 0.042 | 0.046 | 0.057 | 0.048 | buffer |
| phase margin of the buffer's loop, the worse target | at least 60 deg (own) | 74.3 | 79.2 | 81.2 | 66.2 | buffer |
| buffer input offset, sigma of 8 samples | at most 5 mV (own) | 1.11 |  |  |  | buffer |
| buffer supply current with the signal | at most 60 uA at 1.8 V, tt (own) | 45.3 | 57.7 | 39.9 | 36.5 | buffer |
| buffer output with its input at A's `z`, near 1.0 V | recorded, V (own) | 0.9937 | 0.9934 | 0.9940 | 0.9937 | buffer |
| buffer input capacitance at 2.000 MHz | recorded, fF (own) | 27.4 | 26.7 | 28.4 | 28.0 | buffer |

Multiphase reference in the model, 1000 draws of each section at each pair of targets:

| row | limit | tt | slow_hot | slow_cold | fast_cold | bench |
|---|---|---|---|---|---|---|
| A and B at 90 degrees: draws with `vout_a`, `vout_b` against `vout_a` and `vout_b` within their targets +/- 5 deg | at least 99.9 % (own) | 100.0, 100.0, 100.0 | 100.0, 100.0, 100.0 | 100.0, 100.0, 100.0 | 100.0, 100.0, 100.0 | model |
| A and B at 90 degrees: the same with both codes held over -40 to 125 C | at least 99.9 % (own, open) | 100.0, 100.0, 100.0 | 100.0, 100.0, 1.3 | 100.0, 100.0, 100.0 | 100.0, 24.8, 0.0 | model |
| A and B at 90 degrees: the same with `track` high on both sections over -40 to 125 C | at least 99.9 % (own) | 100.0, 100.0, 100.0 | 100.0, 100.0, 100.0 | 100.0, 100.0, 100.0 | 100.0, 100.0, 99.5 | model |
| A and B at 90 degrees: worst calibrated draw of each | recorded, deg | 91.52, 92.06, 183.01 | 91.99, 91.94, 183.15 | 91.64, 92.13, 182.95 | 88.08, 92.59, 182.63 | model |
| A and B at 90 degrees: codes of A's draws and of B's | recorded | 19 to 23, 20 to 24 | 42 to 52, 43 to 52 | 36 to 43, 38 to 45 | 12 to 15, 13 to 17 | model |
| A and B at 60 degrees: draws with `vout_a`, `vout_b` against `vout_a` and `vout_b` within their targets +/- 5 deg | at least 99.9 % (own) | 100.0, 100.0, 100.0 | 100.0, 100.0, 100.0 | 100.0, 100.0, 100.0 | 100.0, 100.0, 100.0 | model |
| A and B at 60 degrees: the same with both codes held over -40 to 125 C | at least 99.9 % (own, open) | 100.0, 100.0, 99.8 | 100.0, 100.0, 64.7 | 100.0, 100.0, 100.0 | 99.6, 99.4, 0.0 | model |
| A and B at 60 degrees: the same with `track` high on both sections over -40 to 125 C | at least 99.9 % (own) | 100.0, 100.0, 100.0 | 100.0, 100.0, 100.0 | 100.0, 100.0, 100.0 | 100.0, 100.0, 100.0 | model |
| A and B at 60 degrees: worst calibrated draw of each | recorded, deg | 61.69, 61.47, 122.25 | 61.79, 61.79, 122.64 | 61.35, 61.46, 122.33 | 58.41, 61.42, 122.13 | model |
| A and B at 60 degrees: codes of A's draws and of B's | recorded | 16 to 21, 17 to 20 | 36 to 46, 37 to 47 | 32 to 39, 32 to 40 | 10 to 13, 10 to 14 | model |
| A at 60 and B at 90 degrees: draws with `vout_a`, `vout_b` against `vout_a` and `vout_b` within their targets +/- 5 deg | at least 99.9 % (own) | 100.0, 100.0, 100.0 | 100.0, 100.0, 100.0 | 100.0, 100.0, 100.0 | 100.0, 100.0, 100.0 | model |
| A at 60 and B at 90 degrees: the same with both codes held over -40 to 125 C | at least 99.9 % (own, open) | 100.0, 100.0, 99.7 | 100.0, 99.6, 18.2 | 100.0, 100.0, 100.0 | 99.8, 99.9, 0.0 | model |
| A at 60 and B at 90 degrees: the same with `track` high on both sections over -40 to 125 C | at least 99.9 % (own) | 100.0, 100.0, 100.0 | 100.0, 100.0, 100.0 | 100.0, 100.0, 100.0 | 100.0, 100.0, 100.0 | model |
| A at 60 and B at 90 degrees: worst calibrated draw of each | recorded, deg | 61.50, 91.58, 152.62 | 61.73, 92.04, 153.25 | 61.54, 91.82, 152.57 | 58.67, 88.00, 147.60 | model |
| A at 60 and B at 90 degrees: codes of A's draws and of B's | recorded | 16 to 20, 19 to 23 | 36 to 46, 42 to 53 | 32 to 39, 37 to 43 | 10 to 13, 12 to 14 | model |
| A at 90 and B at 60 degrees: draws with `vout_a`, `vout_b` against `vout_a` and `vout_b` within their targets +/- 5 deg | at least 99.9 % (own) | 100.0, 100.0, 100.0 | 100.0, 100.0, 100.0 | 100.0, 100.0, 100.0 | 100.0, 100.0, 100.0 | model |
| A at 90 and B at 60 degrees: the same with both codes held over -40 to 125 C | at least 99.9 % (own, open) | 100.0, 100.0, 99.8 | 100.0, 100.0, 19.8 | 100.0, 100.0, 100.0 | 99.8, 34.8, 0.0 | model |
| A at 90 and B at 60 degrees: the same with `track` high on both sections over -40 to 125 C | at least 99.9 % (own) | 100.0, 100.0, 100.0 | 100.0, 100.0, 100.0 | 100.0, 100.0, 100.0 | 100.0, 100.0, 99.8 | model |
| A at 90 and B at 60 degrees: worst calibrated draw of each | recorded, deg | 91.58, 61.67, 152.85 | 91.82, 61.77, 153.33 | 91.51, 61.89, 152.48 | 88.30, 62.40, 152.84 | model |
| A at 90 and B at 60 degrees: codes of A's draws and of B's | recorded | 20 to 23, 17 to 21 | 43 to 51, 37 to 47 | 37 to 43, 33 to 41 | 12 to 15, 11 to 14 | model |

### Tuning range

The tuning bench searches at each corner and target, as the calibration does, for the last code whose transient edge phase at 150 mV reads on the kept side of the detector's trip point (180 x 0.50311 = 90.56 degrees, or 180 x (1 - 0.66533) = 60.24 degrees), and measures the phase at codes 2, 32 and 61. Then it holds the code and moves the die to the other end of the temperature range, with `iref` following it. The figures below are its rows in the same `signoff run` (landing_code, range_low_end, phase_code32, range_high_end and the held-code rows, the 60-degree runs with `target_high=1`). The I_B column is computed from the code as iref x (1 + code/18) at the corner's temperature, not measured. The search reads the edge phase of `apf` alone against the divider's trip point, not the detector, so it can land a code away from the cal run: at slow_hot at 60 degrees it lands on code 41 where cal60 lands on 40 (one LSB is 0.26 degree there), and the held-code figure of that row is taken at code 41.

| corner, target | landing code | I_B | phase at code 2 | phase at code 32 | phase at code 61 | held code, far end of the range |
|---|---|---|---|---|---|---|
| tt, 90 | 21 | 10.8 uA | 69.0 deg | 96.1 deg | 105.6 deg | 89.56 deg at 125 C, 88.07 deg at -40 C |
| slow_hot, 90 | 47 | 23.9 uA | 64.4 deg | 85.7 deg | 93.8 deg | 93.23 deg at -40 C |
| slow_cold, 90 | 39 | 12.3 uA | 56.8 deg | 86.7 deg | 97.4 deg | 88.17 deg at 125 C |
| fast_cold, 90 | 14 | 6.9 uA | 71.0 deg | 104.8 deg | 116.0 deg | 94.22 deg at 125 C |
| tt, 60 | 19 | 10.3 uA | 44.5 deg | 67.1 deg | 76.2 deg | 60.09 deg at 125 C, 58.53 deg at -40 C |
| slow_hot, 60 | 41 | 21.7 uA | 40.9 deg | 57.6 deg | 64.6 deg | 62.20 deg at -40 C |
| slow_cold, 60 | 35 | 11.4 uA | 35.5 deg | 58.6 deg | 68.0 deg | 58.55 deg at 125 C |
| fast_cold, 60 | 12 | 6.5 uA | 46.3 deg | 75.9 deg | 87.5 deg | 64.01 deg at 125 C |

Every corner lands between codes 12 and 47, and the model's 1000 draws between codes 11 and 52 (codes 12 to 52 at 90 degrees and 11 to 47 at 60), inside the codes 10 to 53 that the rows model_code_low and model_code_high allow at both targets. With `track` high the codes that the draws rest on over -40 to 125 C span 8 to 52 at 90 degrees and 6 to 47 at 60 (fast_cold warmed to 125 C reaches codes 8 and 6). The hot crossings with the passives low land on code 9 at 90 degrees and 8 at 60 (doc/crossings.rst), 7 and 6 codes above code 2: the current that the crossings and slow_hot need spans more than the DAC leaves between its margins once slow_hot's spread of eight codes is counted, and a wider bias diode that lifts the crossings pushes slow_hot's draws past code 53 (design notes).

### Noise budget

The noise bench prints its eight largest device contributions and writes every device's share to `noise_totals.txt`. On the schematic at tt (`signoff sim signoff/bhira_phase.toml noise --corner tt --schematic` on commit 08961b3 with its README edits uncommitted, 161.4 uVrms at the AC code 10) the devices group as below, summed in quadrature from that file, with a budget for each group. The measured total is 19 % under the limit, and the budgets add to 168 uVrms. The last group, mostly the three bias diodes and sinks of `apf`, reads 13.7 uVrms against its budget of 13 (12 in release 2); the total stays under the budgets' sum. The extracted block reads 163.9 uVrms (noise bench of the CI run of commit bf822e1).

| group | measured, uVrms | budget, uVrms |
|---|---|---|
| four mirror devices on `z` (diode and output of gm1 and of gm2 to x-) | 104.5 | 108 |
| four PMOS sources on `z` and on the mirror diodes | 83.8 | 88 |
| four input devices of gm1 and of gm2 to x- | 69.5 | 72 |
| four tails | 38.4 | 41 |
| two degeneration resistors | 35.7 | 37 |
| the 1 kOhm sources of `vin` and `vcm` | 18.3 | 19 |
| the rest | 13.7 (over its budget) | 13 |
| total | 161.4 | 168 |

![calibration at tt](doc/cal_tt.png)

The plot shows the calibration at tt with `apf` extracted (cal bench of the same `signoff run`, drawn from its waveform by `scripts/plot_cal.py`): the phase of each four-cycle window of `vout` against `vin`, and the code. The search moves 32, 16, 24, 20, 22, 21 and ends at code 21 with 89.87 degrees.

![calibration to 60 degrees at tt](doc/cal60_tt.png)

The same at 60 degrees (cal60 bench of the same run): the search moves 32, 16, 24, 20, 18, 19 and ends at code 19 with 60.20 degrees.

## Testbench run times

Each bench's slowest run in the CI run of commit 8012534 on a clean clone, where eight runs shared the 8-core machine (the time from signoff writing its command line to the last write of its logs, `scripts/bench_times.py`), and its time-out (`minutes` in `signoff/bhira_phase.toml` and `signoff/apf.toml`, or signoff's default of 30 minutes where none is given). The runs were not made again on one thread for this release; in release 4 the one-thread times of the cal benches differed from their CI times by up to 20 % either way. Every time-out is at least 4.4 times the slowest run in CI (the model at tt, 6.8 minutes against 30), so at least 3.6 times a one-thread run that took 20 % longer. The cal runs of the multiphase reference (12.3 minutes at tt, two sections and the buffer) and the twelve runs of the cal bench take most of the time.

| bench | runs in a sign-off | slowest run | slowest in CI, minutes | all runs in CI, minutes | time-out, minutes | time-out over the slowest run |
|---|---|---|---|---|---|---|
| cal_multi | 2 | tt | 12.3 | 24.0 | 60 | 4.9 |
| cal | 12 | fast_cold | 7.5 | 36.9 | 40 | 5.3 |
| cal60 | 4 | fast_cold | 7.4 | 14.9 | 40 | 5.4 |
| model | 4 | tt | 6.8 | 22.2 | 30 | 4.4 |
| cal_late_input | 4 | fast_cold | 6.6 | 14.3 | 50 | 7.6 |
| cal_track | 1 | tt | 5.5 | 5.5 | 40 | 7.3 |
| cal_multi_noinput | 1 | tt | 2.8 | 2.8 | 40 | 14.3 |
| cal_supply_step | 1 | tt | 2.4 | 2.4 | 30 | 12.5 |
| flow | 1 | tt | 1.5 | 1.5 | 10 | 6.7 |
| tuning | 8 | slow_hot_target_high_1 | 0.9 | 7.0 | 30 | 33.3 |
| detector | 4 | fast_cold | 0.8 | 2.7 | 30 | 37.5 |
| detector60 | 4 | tt | 0.8 | 2.8 | 30 | 37.5 |
| cal_noinput | 1 | tt | 0.7 | 0.7 | 30 | 42.9 |
| sar | 1 | tt | 0.6 | 0.6 | 30 | 50.0 |
| held_multi | 4 | slow_hot | 0.6 | 1.9 | 3 | 5.0 |
| headroom | 4 | fast_cold | 0.4 | 1.6 | 30 | 75.0 |
| loop | 4 | fast_cold | 0.4 | 1.5 | 30 | 75.0 |
| sa_offset | 8 | tt_sample_1 | 0.3 | 1.8 | 30 | 100.0 |
| psrr_tran | 4 | slow_hot | 0.2 | 0.8 | 30 | 150.0 |
| buffer | 12 | tt_sample_1 | 0.2 | 1.6 | 2 | 10.0 |
| loop_a (apf) | 4 | fast_cold | 0.2 | 0.5 | 30 | 150.0 |
| psrr | 8 | slow_cold_target_high_1 | 0.1 | 0.4 | 30 | 300.0 |
| loop_b (apf) | 4 | tt | 0.1 | 0.4 | 30 | 300.0 |
| loop (apf) | 4 | fast_cold | 0.1 | 0.3 | 30 | 300.0 |
| noise | 1 | tt | 0.0 | 0.0 | 30 | over 600 |
| switch | 4 | fast_cold | 0.0 | 0.0 | 30 | over 600 |
| filter_step | 4 | fast_cold | 0.0 | 0.0 | 30 | over 600 |
| squarer_offset | 8 | tt_sample_2 | 0.0 | 0.1 | 30 | over 600 |

The cal benches loosen the time step (`set xtrtol=2`) below 1.9 V and keep ngspice's default at 1.98 V, where the squarers' edges set the cost in Newton iterations, so a cal run at fast_cold costs about three times one at tt, and a cal run of the multiphase reference at fast_cold took about 25 minutes with three others on the machine, which is why CI runs the pair at tt and slow_hot only. `cal_dac` is one kit device for each group of equal units (`m` and `mult`), which cut every cal run by about 30 % against release 4 with the same DAC currents (design notes). What was tried to make the cal benches cheaper, what was kept, and the figures before and after are in the design notes (Testbenches).

## Layout

![apf layout](doc/apf_layout.png)

`apf` is drawn by `layout/apf.tcl`, a Magic script that places every device from the kit's generators and draws its own wiring. It is 152.5 x 230.5 um. The devices stand in twelve rows, each in its own guard ring (p-tap around the NMOS rows, n-well and n-tap around the PMOS rows), with dummies at both ends of the rows that need them and one substrate ground:

| row | devices | matching |
|---|---|---|
| 1 | the nfet capacitor on the gate node of the switches, six units | none needed |
| 2 | the three keepers and the pull-down of the `sel` inverter | dummies at both ends |
| 3 | the three series switches, two fingers a unit, in an n-well on `vin` | symmetric (5 6 7 7 6 5) |
| 4 | the four pull-ups of the `sel` inverter, in series | dummies at both ends |
| 5 | `ib` diode, the two source bias sinks, gm1 tails | symmetric about the centre |
| 6 | the four gm2 tails | symmetric about the centre |
| 7 | mirrors of gm1 and of gm2 to x- | diode, output, output, diode |
| 8 | mirror of gm2 to x+ (W/L 2/4) | diode, output, output, diode |
| 9 | the three input pairs | common centroid (in, ref, ref, in), dummies between pairs |
| 10 | the three degeneration resistors | side by side |
| 11 | gm1 sources and the two source bias diodes | symmetric |
| 12 | gm2 sources, those of x+ twice as wide | symmetric |

The four fixed capacitor units stand in a column east of a channel of vertical metal 3 wires, with the bottom plates joined on metal 3 to `vin` and the top plates joined on metal 4 to `z`. The three switched units stand in a column of their own east of the fixed ones, their tops joined to `z` with the fixed ones' and their plates taken to the switches by trunks east of the column, placed so that no strap crosses a trunk; the plate nets are labelled. Every port is labelled on metal 3 in the top cell. `signoff run signoff/apf.toml` ends SIGNOFF PASS in the CI run of commit bf822e1: zero DRC errors in KLayout's deck and Magic's full rules, an LVS match under netgen (51 devices and 9 ports), capacitance-only extraction (1983 fF of wiring), the stability row on the extracted block alone at every corner, and the planted layout fault caught. The plot is drawn from the GDS by `scripts/plot_layout.py` (`make layout-png`).

In `signoff/bhira_phase.toml` `apf` has its layout key, so every bench of the whole circuit simulates the extracted `apf`; the other cells are simulated from their schematics with estimated wire loads.

## Logic through the flow

`bhira_sar` is taken through the stock OpenROAD-flow-scripts on sky130hd by `flow/run_flow.py` (`make flow`), which writes every output to build/flow, or to the run folder when signoff runs it as the `flow` bench. `flow/config.mk` reads the RTL through slang, sizes the core for 40 % utilization, and has the flow repair setup and hold at two corners, ss_100C_1v60 and ff_n40C_1v95, with a hold margin of 0.1 ns. `flow/constraint.sdc` defines `clk` with a 16 us period and its falling edge at 15 us, and `sq_in` and `sq_out` as 500 ns clocks asynchronous to it. `cmp` arrives at most 500 ns after the falling edge of `clk`, and `en` and the outputs have 5 ns budgets at the rising edge, with 20 fF on each output. `track` is a static level taken through a two-flop synchronizer and is a false path. After routing, the script times the final database again in OpenSTA with the extracted parasitics, one corner at a time, with derates of 0.95 early and 1.05 late. The violations are the detailed router's DRC count plus the net count of its last antenna check. The figures below are from the `flow` bench of the CI run of commit bf822e1, which took 1.6 minutes there; the script prints the worst slack of each corner and not its path.

| figure | value | corner |
|---|---|---|
| routing and antenna violations | 0 | |
| setup slack, worst of both corners | 496.23 ns (498.60 ns at the fast corner) | slow |
| hold slack, worst of both corners | 0.1072 ns (0.5768 ns at the slow corner; 0.1 ns of clock uncertainty is taken before it) | fast |
| cell area, tap cells included, fillers excluded | 2549.95 um2 | |
| cells, tap cells included, fillers excluded | 315 | |

## Building and testing

The project needs ngspice 45 with d_cosim, Verilator 5, Icarus Verilog, Magic, netgen, KLayout, Python 3 with the packages of `requirements.txt`, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges the design against its locked limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the co-simulation libraries of the search logic of one section and of the pair, and the layouts of `apf`, `apf_a` and `apf_b` (build/layout) from source |
| `make layout` | draws `apf`, `apf_a` and `apf_b` with Magic into build/layout (one script, the unit sizes read from each schematic) |
| `make layout-png` | redraws doc/apf_layout.png from the GDS |
| `make cal` | runs the whole circuit at typical and prints the phase before and after calibration (installs the Python packages of `requirements.txt` first where one is missing, as `make test` does) |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges (the buffer and the multiphase reference at held codes among them), cal runs at fast and hot and at fast and cold at low supply, cal60 runs at fast and hot at low supply and at slow and cold, and the model at fast and hot, outside CI (doc/crossings.rst) |
| `make multiphase-corners` | calibrates the multiphase reference at every corner and target pair that CI does not run (14 runs, about an hour on 4 cores), judges each run against its own targets with `scripts/multiphase_corners.py` and prints the table that doc/crossings.rst records |
| `make model` | runs the model bench at the four corners into build/model and prints its figures at both targets |
| `make flow` | takes `bhira_sar` through the OpenROAD flow into build/flow and prints its violations, slacks, area and cell count |
| `make datasheet` | writes doc/datasheet.md and its plots from the last `signoff run` of both configurations in build/signoff |
| `make results` | prints the README's tables of results and of the phase budget from the last `signoff run` in build/signoff |
| `make test` | runs the Python tests, then `signoff run` on every configuration in `signoff/` |

The test command is `make test`. CI runs `.ci/run`, which installs Magic, netgen and KLayout from Debian where they are missing, checks every tool, installs the Python packages, prints the open items, runs `make` and `make test`, and prints its own CPU-minutes (user and sys of itself and of every process that it waited for, from the shell's `times`) and wall time on the way out. On a fresh clone of commit 8012534 with ../shared beside it and an empty HOME, on 8 cores, `.ci/run` printed `ci: 157.3 CPU-minutes, 23.8 minutes of wall time` and ended with SIGNOFF PASS for `apf` (with `apf_a` and `apf_b`) and SIGNOFF OPEN for `bhira_phase`, whose open rows are the filter residue and the held-code and tracked yields of the multiphase reference that `signoff/pending` lists; the results above and the datasheet come from that run. Its sign-off rows took 18.9 minutes and the five planted faults of `bhira_phase` 2.8 minutes. The multiphase reference added 24.0 minutes of cal runs, 2.8 of its no-input run and 3.5 of its held-code and buffer benches, and the DAC's groups of units (design notes) took about a third off every cal run, so the whole stayed under the 162.1 CPU-minutes of the last clean-clone run of release 4 (commit 72c1a23). Release 4 also saw 205.7 CPU-minutes for the same benches in a run where every bench took 10 to 35 % longer, so the margin of this run to the budget of 200 CPU-minutes, 43 minutes or 27 %, is about the spread seen then. The same on commit 1c7b867, which changed only the scripts that read a finished run and the print helper of the post scripts, printed `ci: 156.2 CPU-minutes, 23.4 minutes of wall time`, again green and with every figure of the results tables the same to the last digit. Commit e86db49, which adds the row of `vout_a`'s PSRR from the same bench and rewords rows, printed `ci: 154.6 CPU-minutes, 23.2 minutes of wall time`, green, with the same figures. The last clean-clone run, of commit 60bcf76, which changed only this page and the datasheet, printed `ci: 168.4 CPU-minutes, 25.6 minutes of wall time`, green, with the same figures; the spread of 154.6 to 168.4 CPU-minutes over the same benches is the machine's. A machine of 2 cores would need about 157 / 2 = 79 minutes for the same work if its cores ran as fast, inside CI's 120 minutes; that was estimated, not run.

## Documents

- `doc/datasheet.md`: every row at every corner with its limit, margin and source, the pins, the timing and the main curves of one section and of the multiphase reference, generated by `scripts/datasheet.py` from the sign-off run.
- `doc/design_review.rst`: the faults found in the plan, their fixes and the benches that cover them.
- `doc/design_notes.rst`: the design failures met on the way, with their causes and fixes.
- `doc/crossings.rst`: the figures at the crossings of the process, supply, temperature and passive ranges, and the cal runs of the multiphase reference at every corner and target pair that CI leaves out.
- `signoff/pending`: every row, cell and fault that is not met or not built yet, with its reason.

The allpass follows "A Voltage-Mode First Order Allpass Filter Based on VDTA" (S. Maneewan, N. Udorn, D. Duangmalai, P. Silapan, W. Jaikla), section 2.2.
