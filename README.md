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

RESULTS_TABLE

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
