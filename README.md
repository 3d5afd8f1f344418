# bhira-phase

bhira-phase is a self-calibrating first-order allpass phase shifter on SKY130 that holds 90 degrees at 2.000 MHz. It makes the quadrature reference for synchronous demodulation in an automotive inductive position sensor. One voltage differencing transconductance amplifier (VDTA) and one MIM capacitor of about 3.9 pF form the allpass V0/Vin = (sC - gm1)/(sC + gm2), which gives 90 degrees where gm = 2 pi f C. At start-up a successive-approximation search sets the bias current of both transconductors through a 6-bit current DAC until a phase detector reads 90 degrees.

This is release 2. Every block exists on transistors, the whole circuit calibrates at every corner and over mismatch with the search logic co-simulated, and the VDTA with its capacitor (`apf`) is drawn in Magic and signed off on its own: every bench of the whole circuit simulates the extracted `apf`.

## Block diagram

```
            +-------------------------- apf -----------------------------+
 vin ---+---|- C 3.9 pF -+-- z ------------------------------------------|--+-- vout
        |   |            |                                               |  |
        |   |  gm1 (vin - vcm) -> z     gm2 (z - vcm) -> xm = z, xp = iout|  |
        |   +------------------------------^-----------------------------+  |
        |                                  | I_B = iref (1 + code/18)       |
        |                         cal_dac <-- iref                          |
        |                            ^ code[5:0]                            |
        |                            |                                      |
        |                       bhira_sar <-- clk, en --> done, cal_error   |
        |                            ^ cmp                                  |
        |                       strongarm (filt against ref, clk low)       |
        |                            ^                                      |
        |                 phase_filter (two RC sections, VDD/2 ladder)      |
        |                            ^                                      |
        |                        phase_xor                                  |
        |                       ^         ^                                 |
        +-------- squarer (vin) |         | squarer (vout) -----------------+
```

The XOR of the two squared signals has a duty cycle of phase/180 degrees. The filtered duty cycle is compared with a divider near VDD/2 behind an identical RC ladder, once per 16 us clock period, and the search clears a trial bit when the phase is above 90 degrees. After six decisions `done` rises, the code holds, and the XOR and StrongARM stop (`cal_enable` gates them). The squarers' input pairs stay biased, so the load on `vout` does not step.

| cell | file | function |
|---|---|---|
| apf | `circuit/apf.spice`, drawn by `layout/apf.tcl` | VDTA: three degenerated nfet_01v8_lvt pairs (gm1, gm2 to x- and gm2 to x+), each with a tail on each source, a res_high_po between the sources, and one drain into the output and the other into a mirror to it; four cap_mim_m3_1 units from `vin` (bottom plate) to `z` |
| cal_dac | `circuit/cal_dac.spice` (written by `scripts/gen_cal_dac.py`) | PMOS array: 1 x iref base plus 63 units of iref/18, steered to `ib` or dumped |
| squarer | `circuit/squarer.spice` | limiting comparator with a cascoded 10.5 um2 input pair (offset 1.7 mV sigma); `en` low parks the output low and keeps the input pair biased |
| phase_xor | `circuit/phase_xor.spice` | XOR with matched pull-up and pull-down |
| phase_filter | `circuit/phase_filter.spice` | two RC sections of 1.5 us to `filt`, identical ladder from a divider to `ref`, whose ratio of 0.50311 trips the detector 0.56 degree above 90 to centre the landing |
| strongarm | `circuit/strongarm.spice` | clocked comparator with SR latch, evaluates while `clk` is low |
| cal_enable | `circuit/cal_enable.spice` | `en` and not `done`, which runs the detector |
| bhira_phase | `circuit/bhira_phase.spice` | analog top |
| bhira_sar | `rtl/bhira_sar.sv` | search logic, co-simulated in ngspice through `rtl/bhira_sar_cosim.v` |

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
| code0 to code5, done, cmp | logic | between the analog top and `bhira_sar` |
| cal_error | output of `bhira_sar` | high with `done` when the final code is 0 or 63 |

## Design

### Allpass core

Each transconductor of the VDTA is one cell: two nfet_01v8_lvt devices, each source with its own NMOS tail mirrored from `ib`, and a res_high_po resistor between the two sources (10.8 kOhm for gm1, 11.7 kOhm for gm2, gm R/2 near 0.4). The resistor carries no DC and lowers the overdrive that the pair needs for its gm, which keeps the tails above saturation at the `vin` trough at slow_hot and THD under 2 % at fast_cold. The input device drains into the output node, which also has a PMOS current source from `vdd`. The reference device drains into an NMOS mirror diode, which takes an equal PMOS source, and the mirror output sinks from the output node. Each PMOS source carries 1.05 times its stage's whole tail, so the mirror never starves, and neither node has a cascode: both PMOS sources then see `vdd` against a node near 1 V, and supply ripple on them cancels at the output. gm2 is built twice, one cell for x- (tied to `z`) and one for x+ (`iout`), so the `iout` load and that copy's noise stay off `z`. gm1/gm2 is near 1.1 by the pair ratio, which centres the gain.

The capacitor is four cap_mim_m3_1 units of 21.3 x 21.3 um from `vin` (bottom plate) to `z` (top plate). The model gives 0.92 pF a unit; extraction adds 44 fF of edge capacitance a unit and about 60 fF of wiring at `z`, so the allpass sees about 3.9 pF as drawn, and the extracted block lands on the same codes as the schematic.

### Reference current and drift

The reference current is PTAT, 5 uA x T / 300.15 K, from the chip's bandgap. At a held code gm falls with mobility as the die warms, and a reference that rises with temperature holds it: with a fixed reference the phase at a held code drifted by about -0.1 degree per kelvin (80.3 and 97.4 degrees at 125 C and -40 C after calibrating at 27 C, first release). The DAC then covers the process and capacitor spread only. The part is calibrated once at start-up, and the phase stays within 90 +/- 5 degrees while the die moves anywhere in -40 to 125 C (rows held_code_hot, held_code_cold and held_code_far).

### Phase budget

| term | degrees | run |
|---|---|---|
| landing after centring (one LSB of quantization, harmonic bias of the fitted fundamental, detector offset) | -0.92 (fast_cold) to +0.36 (slow_hot) | cal, row landing_error |
| mismatch of the whole loop, 3 sigma (squarers, StrongARM, divider, DAC units, pairs) | +/- 1.3 | cal, 8 samples at tt, sigma 0.43 |
| 50 mV supply step 2 us before the last strobe | -0.05 | cal_supply_step at tt |
| drift at a held code over -40 to 125 C | -1.9 (tt cooled) to +4.8 (fast_cold warmed) | tuning, held_code rows |

The StrongARM reference divider is offset so that the detector trips 0.56 degree above 90, the mean over the corners of half an LSB of phase and the harmonic bias, because the search keeps the last code whose phase is at or below the trip point. One LSB of phase at the landing code runs from 0.28 degree (slow_hot) to 1.21 degrees (fast_cold), so fast_cold stays 0.92 degree low. Drift is the largest term and has one sign at each corner. The worst linear sum passes 5 degrees at one case, fast_cold warmed to 125 C (93.85 degrees in the tuning bench plus 1.3 degrees of mismatch), so the sum is to be judged as a yield over 1000 draws by the model of release 3, with a tracking mode after `done` as the remedy if that yield misses.

## Results

Every figure below comes from `signoff run signoff/bhira_phase.toml` (SIGNOFF OPEN, 21 to 22 minutes on 8 cores), in which every bench simulates `apf` from its extracted layout (capacitance only) and the other cells from their schematics. The corners are those of the locked limits: tt (1.8 V, 27 C), slow_hot (ss, 1.62 V, 125 C, res and cap high), slow_cold (ss, 1.62 V, -40 C, res and cap high) and fast_cold (ff, 1.98 V, -40 C, res and cap low). The bench that makes each figure is named in the last column. Mismatch rows use eight fixed-seed samples at tt. Rows marked (own) are the project's own; the rest are the specification's.

| row | limit | tt | slow_hot | slow_cold | fast_cold | bench |
|---|---|---|---|---|---|---|
| phase after calibration | 85 to 95 deg (stretch 88 to 92) | 90.14 | 90.36 | 90.19 | 89.08 | cal |
| phase, 8 mismatch samples | 85 to 95 deg | 89.51 to 90.90 | | | | cal |
| code after calibration | recorded | 21 | 46 | 39 | 13 | cal |
| distance of the phase from 90 | recorded (own) | +0.14 | +0.36 | +0.19 | -0.92 | cal |
| phase before calibration (code 32) | recorded | 96.39 | 85.86 | 86.81 | 105.20 | cal |
| gain at the calibrated code | -1 to 1 dB | 0.25 | 0.10 | 0.23 | 0.28 | cal |
| gain, 8 mismatch samples | -1 to 1 dB | 0.19 to 0.30 | | | | cal |
| THD at 150 mV | at most 3 % (own budget 2 % at fast_cold) | 0.61 | 0.21 | 0.55 | 1.96 | cal |
| calibration time from `en` | at most 150 us | 124.0 | 124.0 | 124.0 | 124.0 | cal |
| supply current | at most 350 uA at 1.8 V, tt | 176.2 | 249.2 | 155.8 | 164.2 | cal |
| ripple on `vcm` after calibration | at most 0.2 mV (own) | 0.172 | 0.149 | 0.168 | 0.198 | cal |
| phase with a 50 mV supply step 2 us before the last strobe | 85 to 95 deg (own) | 90.09 | | | | cal_supply_step |
| no input: `cal_error` raised | 1 (own) | 1 | | | | cal_noinput |
| PSRR at 1 MHz, no signal | at least 26 dB (stretch 40) | 47.1 | 41.2 | 46.1 | 47.9 | psrr |
| PSRR at 1 MHz with the 150 mV signal present | at least 26 dB (own) | 38.7 | 41.1 | 37.8 | 31.4 | psrr_tran |
| input-referred noise, 10 kHz to 10 MHz, with the 1 kOhm source resistance | at most 200 uVrms | 163.0 | | | | noise |
| phase margin of the z-node loop | at least 60 deg | 91.6 | 92.8 | 92.3 | 91.1 | loop |
| tails above saturation at the troughs | at least 100 mV (own) | | 115 | 175 | | headroom |
| sources and mirror outputs above saturation | at least 100 mV (own) | | 151 | 292 | 694 | headroom |
| phase at a held code, die at 125 C | 85 to 95 deg (own) | 89.86 | | | | tuning |
| phase at a held code, die at -40 C | 85 to 95 deg (own) | 88.29 | | | | tuning |
| phase at a held code, die at the far end of the range | 85 to 95 deg (own) | 89.86 | 92.97 | 88.31 | 93.85 | tuning |
| StrongARM offset, sigma of 8 samples | at most 3 mV (own) | 1.31 | | | | sa_offset |
| squarer offset on `vin`, sigma of 8 samples | at most 2 mV (own) | 1.66 | | | | squarer_offset |
| squarer offset on `vout`, sigma of 8 samples | at most 2 mV (own) | 1.74 | | | | squarer_offset |
| filter residue 14 us after a step | at most 0.5 % (own) | | | 0.89 | | filter_step |
| search logic, self-checking bench failures | 0 | 0 | | | | sar |
| search logic, unknown outputs after reset | 0 | 0 | | | | sar |

Every row of the specification that has a bench is met at every corner, with gain and PSRR on the extracted `apf`, and so are the stretch rows (phase within 88 to 92 degrees and PSRR of at least 40 dB at every corner). The model agreement and the flow rows are not built yet, and the filter residue is missed; these stand in `signoff/pending` with their figures, together with the parts not built (model, flow, datasheet, two planted faults) and two open review cases. The planted fault of the DAC gate filter (`tests/faults/dac_filter_to_vss.patch`) is caught by the PSRR row with the signal present. The figures that sit closest to their limits are THD at fast_cold (1.96 % against the 2 % budget), the ripple on `vcm` at fast_cold (0.198 mV against 0.2 mV) and the held-code phase of fast_cold warmed to 125 C (93.85 degrees against 95).

### Tuning range

The tuning bench searches at each corner, as the calibration does, for the last code whose transient edge phase at 150 mV stays at or below the detector's trip point (180 x 0.50311 = 90.56 degrees), so it lands on the cal bench's code, and measures the phase at codes 2, 32 and 61. Then it holds the code and moves the die to the other end of the temperature range, with `iref` following it. The figures below are its rows in the same `signoff run` (landing_code, range_low_end, phase_code32, range_high_end and the held-code rows). The I_B column is computed from the code as iref x (1 + code/18) at the corner's temperature, not measured.

| corner | landing code | I_B | phase at code 2 | phase at code 32 | phase at code 61 | held code, far end of the range |
|---|---|---|---|---|---|---|
| tt | 21 | 10.8 uA | 69.1 deg | 96.4 deg | 105.9 deg | 89.86 deg at 125 C, 88.29 deg at -40 C |
| slow_hot | 46 | 23.6 uA | 64.5 deg | 85.9 deg | 93.9 deg | 92.97 deg at -40 C |
| slow_cold | 39 | 12.3 uA | 56.8 deg | 86.8 deg | 97.5 deg | 88.31 deg at 125 C |
| fast_cold | 13 | 6.7 uA | 71.2 deg | 105.2 deg | 116.4 deg | 93.85 deg at 125 C |

Every corner lands between codes 13 and 46, at least 11 codes inside the ends of the DAC. The crossings of the ranges that are not among the four corners land on codes 9 to 38 (doc/crossings.rst).

### Noise budget

The noise bench prints its largest device contributions. On the schematic at tt (`signoff sim signoff/bhira_phase.toml noise --corner tt --schematic`, 160.8 uVrms at the AC code 11) they group as below, with a budget for each group. The measured total is 20 % under the limit, and the budgets add to 168 uVrms. The extracted block reads 163.0 uVrms.

| group | measured, uVrms | budget, uVrms |
|---|---|---|
| four mirror devices on `z` (diode and output of gm1 and of gm2 to x-) | 104 | 108 |
| four PMOS sources on `z` and on the mirror diodes | 84 | 88 |
| four input devices of gm1 and of gm2 to x- | 69 | 72 |
| four tails | 39 | 41 |
| two degeneration resistors | 36 | 37 |
| the 1 kOhm sources of `vin` and `vcm` | 18 | 19 |
| the rest | 12 | 13 |
| total | 160.8 | 168 |

![calibration at tt](doc/cal_tt.png)

The plot shows the calibration at tt with `apf` extracted (cal bench of the same `signoff run`, drawn from its waveform by `scripts/plot_cal.py`): the phase of each four-cycle window of `vout` against `vin`, and the code. The search moves 32, 16, 24, 20, 22, 21 and ends at code 21 with 90.14 degrees.

## Layout

![apf layout](doc/apf_layout.png)

`apf` is drawn by `layout/apf.tcl`, a Magic script that places every device from the kit's generators and draws its own wiring. It is 100.6 x 174.1 um (17,409 um2). The devices stand in eight rows, each in its own guard ring (p-tap around the NMOS rows, n-well and n-tap around the PMOS rows), with dummies at both ends of every row and one substrate ground:

| row | devices | matching |
|---|---|---|
| 1 | `ib` diode, source bias sink, gm1 tails | symmetric about the centre |
| 2 | the four gm2 tails | symmetric about the centre |
| 3 | mirrors of gm1 and of gm2 to x- | diode, output, output, diode |
| 4 | mirror of gm2 to x+ | diode, output, output, diode |
| 5 | the three input pairs | common centroid (in, ref, ref, in), dummies between pairs |
| 6 | the three degeneration resistors | side by side |
| 7 | gm1 sources and the source bias diode | symmetric |
| 8 | gm2 sources | symmetric |

The four capacitor units stand in a column east of a channel of vertical metal 3 wires, with the bottom plates joined on metal 3 to `vin` and the top plates joined on metal 4 to `z`. Every port is labelled on metal 3 in the top cell. `signoff run signoff/apf.toml` ends SIGNOFF PASS: zero DRC errors in KLayout's deck and Magic's full rules, an LVS match under netgen (34 devices after merging), capacitance-only extraction (1151 fF of wiring), the stability row on the extracted block alone at every corner, and the planted layout fault caught. The plot is drawn from the GDS by `scripts/plot_layout.py` (`make layout-png`).

In `signoff/bhira_phase.toml` `apf` has its layout key, so every bench of the whole circuit simulates the extracted `apf`; the other cells are simulated from their schematics with estimated wire loads.

## Building and testing

The project needs ngspice 45 with d_cosim, Verilator 5, Icarus Verilog, Magic, netgen, KLayout, Python 3 with the packages of `requirements.txt`, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges the design against its locked limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the co-simulation library of the search logic and the `apf` layout (build/layout) from source |
| `make layout` | draws `apf` with Magic into build/layout/apf.gds |
| `make layout-png` | redraws doc/apf_layout.png from the GDS |
| `make cal` | runs the whole circuit at typical and prints the phase before and after calibration |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges and one cal run, outside CI (doc/crossings.rst) |
| `make test` | runs the Python tests, then `signoff run` on every configuration in `signoff/` |

The test command is `make test`. CI runs `.ci/run`, which installs Magic, netgen and KLayout from Debian where they are missing, checks every tool, installs the Python packages, prints the open items and runs `make` and `make test`. On a fresh clone with an empty HOME, on 8 cores, `.ci/run` took 21 minutes 7 seconds and ended with SIGNOFF PASS for `apf` and SIGNOFF OPEN for `bhira_phase`; the cal runs take most of it, about 4 to 6 minutes each on one thread.

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the benches that cover them.
- `doc/design_notes.rst`: the design failures met on the way, with their causes and fixes.
- `doc/crossings.rst`: the figures at the crossings of the process, supply, temperature and passive ranges.
- `signoff/pending`: every row, cell and fault that is not met or not built yet, with its reason.

The allpass follows "A Voltage-Mode First Order Allpass Filter Based on VDTA" (S. Maneewan, N. Udorn, D. Duangmalai, P. Silapan, W. Jaikla), section 2.2.
