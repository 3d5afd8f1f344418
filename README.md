# bhira-phase

bhira-phase is a self-calibrating first-order allpass phase shifter on SKY130 that holds 90 degrees at 2.000 MHz. It makes the quadrature reference for synchronous demodulation in an automotive inductive position sensor. One voltage differencing transconductance amplifier (VDTA) and one 4 pF MIM capacitor form the allpass V0/Vin = (sC - gm1)/(sC + gm2), which gives 90 degrees where gm = 2 pi f C. At start-up a successive-approximation search sets the bias current of both transconductors through a 6-bit current DAC until a phase detector reads 90 degrees.

This is release 1: every block exists as first-cut transistors on the schematic, and the whole circuit calibrates at the typical corner with the search logic co-simulated. Nothing is drawn yet.

## Block diagram

```
            +-------------------------- apf -----------------------------+
 vin ---+---|-- C 4 pF --+-- z ------------------------------------------|--+-- vout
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

The XOR of the two squared signals has a duty cycle of phase/180 degrees. The filtered duty cycle is compared with a VDD/2 divider behind an identical RC ladder, once per 16 us clock period, and the search clears a trial bit when the phase is above 90 degrees. After six decisions `done` rises, the code holds, and the XOR and StrongARM stop (`cal_enable` gates them). The squarers' input pairs stay biased, so the load on `vout` does not step.

| cell | file | function |
|---|---|---|
| apf | `circuit/apf.spice` | VDTA: folded nfet_01v8_lvt pairs gm1 and gm2, gm2 with mirrored x- (to z) and x+ (`iout`), and the 4 pF cap_mim_m3_1 from `vin` to `z` |
| cal_dac | `circuit/cal_dac.spice` (written by `scripts/gen_cal_dac.py`) | PMOS array: 1 x iref base plus 63 units of iref/18, steered to `ib` or dumped |
| squarer | `circuit/squarer.spice` | limiting comparator; `en` low parks the output low and keeps the input pair biased |
| phase_xor | `circuit/phase_xor.spice` | XOR with matched pull-up and pull-down |
| phase_filter | `circuit/phase_filter.spice` | two RC sections of 1.5 us to `filt`, identical ladder from a VDD/2 divider to `ref` |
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
| iref | input | 5 uA drawn to vss, source impedance 10 MOhm parallel 1 pF |
| clk | input | 62.5 kHz, low for the last 1 us of each period, 5 ns edges, through 1 kOhm |
| en | input | low resets the search; low across at least one `clk` edge after power-up |
| code0 to code5, done, cmp | logic | between the analog top and `bhira_sar` |
| cal_error | output of `bhira_sar` | high with `done` when the final code is 0 or 63 |

## Results

Every figure below comes from `signoff run signoff/bhira_phase.toml` on the schematic (no layout is drawn yet), at the corners of the locked limits: tt (1.8 V, 27 C), slow_hot (ss, 1.62 V, 125 C, res and cap high), slow_cold (ss, 1.62 V, -40 C, res and cap high) and fast_cold (ff, 1.98 V, -40 C, res and cap low). The bench that makes each figure is named in the last column. Mismatch rows use eight fixed-seed samples at tt.

| row | limit | tt | slow_hot | slow_cold | fast_cold | bench |
|---|---|---|---|---|---|---|
| phase after calibration | 85 to 95 deg | 89.71 | 89.54 | 88.90 | 88.61 | cal |
| phase, 8 mismatch samples | 85 to 95 deg | 88.75 to 89.75 | | | | cal |
| phase before calibration (code 32) | recorded | 98.54 | 80.65 | 99.57 | 114.29 | cal |
| gain at the calibrated code | -1 to 1 dB | 0.32 | 0.18 | 0.34 | 0.43 | cal |
| gain, 8 mismatch samples | -1 to 1 dB | 0.24 to 0.46 | | | | cal |
| THD at 150 mV | at most 3 % | 0.84 | 0.25 | 1.38 | 2.26 | cal |
| calibration time from `en` | at most 150 us | 124.0 | 124.0 | 124.0 | 124.0 | cal |
| supply current at 1.8 V | at most 350 uA | 171.9 | | | | cal |
| PSRR at 1 MHz, no signal | at least 26 dB | 55.0 | 41.8 | 56.6 | 55.0 | psrr |
| input-referred noise, 10 kHz to 10 MHz, with the 1 kOhm source resistance | at most 200 uVrms | 175.6 | | | | noise |
| phase margin of the z-node loop | at least 60 deg | 92.4 | 93.5 | 92.7 | 91.9 | loop |
| search logic, self-checking bench failures | 0 | 0 | | | | sar |
| search logic, unknown outputs after reset | 0 | 0 | | | | sar |
| PSRR at 1 MHz with the 150 mV signal present | at least 26 dB (own) | 36.7 | 37.8 | 35.3 | 32.5 | psrr_tran |
| ripple on `vcm` after calibration | at most 0.2 mV (own) | 0.14 | 0.13 | 0.13 | 0.15 | cal |
| StrongARM offset, sigma of 8 samples | at most 3 mV (own) | 1.31 | | | | sa_offset |
| no input: `cal_error` raised | 1 (own) | 1 | | | | cal_noinput |

The stretch rows are met on the schematic: the phase lies within 88 to 92 degrees at every corner, and PSRR without signal is above 40 dB at every corner. The model agreement and the flow rows are not built yet, and the rows that are still missed (THD budget, headroom, drift at a held code, filter residue) are listed with their figures in `signoff/pending`.

### Tuning range

The tuning bench searches at each corner, as the calibration does, for the last code whose transient phase at 150 mV stays at or below 90 degrees, and measures the phase at codes 2, 32 and 61. The codes and phases below are its figures in the same `signoff run` (rows landing_code, range_low_end, phase_code32 and range_high_end). Every corner lands inside codes 2 to 61. The I_B column is computed from the code as 5 uA x (1 + code/18), not measured.

| corner | landing code | I_B | phase at code 2 | phase at code 32 | phase at code 61 |
|---|---|---|---|---|---|
| tt | 20 | 10.6 uA | 66.5 deg | 98.6 deg | 111.5 deg |
| slow_hot | 53 | 19.7 uA | 54.0 deg | 80.7 deg | 92.6 deg |
| slow_cold | 20 | 10.6 uA | 63.7 deg | 99.6 deg | 113.4 deg |
| fast_cold | 7 | 6.9 uA | 78.9 deg | 114.3 deg | 126.8 deg |

With the code held from 27 C the phase at tt reads 80.3 degrees at 125 C and 97.4 degrees at -40 C (tuning bench, schematic). The reference current is fixed over temperature, so the part must be recalibrated (by toggling `en`) after its temperature moves by more than about 40 K, which these two figures give at about -0.1 degree per kelvin.

![calibration at tt](doc/cal_tt.png)

The plot shows the calibration at tt on the schematic (cal bench, drawn from its waveform by `scripts/plot_cal.py`): the phase of each four-cycle window of `vout` against `vin`, and the code. The search moves 32, 16, 24, 20, 22, 21 and ends at code 20 with 89.7 degrees. One cal run took 3 minutes 30 seconds on one thread (ngspice 45, measured with `time` around `signoff sim signoff/bhira_phase.toml cal --corner tt --samples 0`).

## Building and testing

The project needs ngspice 45 with d_cosim, Verilator 5, Icarus Verilog, Python 3 with the packages of `requirements.txt`, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges the design against its locked limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the co-simulation library of the search logic from source |
| `make cal` | runs the whole circuit at typical and prints the phase before and after calibration |
| `make test` | runs the Python tests, then `signoff run` on every configuration in `signoff/` |

The test command is `make test`. CI runs `.ci/run`, which installs the Python packages, prints the open items and runs `make` and `make test`.

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the benches that cover them.
- `doc/design_notes.rst`: the design failures met on the way, with their causes and fixes.
- `signoff/pending`: every row, cell and fault that is not met or not built yet, with its reason.

The allpass follows "A Voltage-Mode First Order Allpass Filter Based on VDTA" (S. Maneewan, N. Udorn, D. Duangmalai, P. Silapan, W. Jaikla), section 2.2.
