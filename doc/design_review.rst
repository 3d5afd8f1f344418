Design review
=============

The plan of bhira-phase was reviewed before design work by reviewers who had only the
specification and the plan, and who worked concrete cases through it (rows 1 to 14). A second
reading of the plan found four more cases (R1 to R4). The plan then changed: the gm pairs are
plain pairs in strong inversion rather than linearised pairs, and the squarers are biased from a
resistor. The changed plan was reviewed again in the same way, by hand calculation only, and
that review found R5 to R8.

Each row gives the failing case, its severity, the fix or the reason for none, and the bench or
test that covers it. A bench named here is a configured bench of ``signoff/bhira_phase.toml``,
and every figure comes from ``signoff run signoff/bhira_phase.toml`` on the schematic unless the
row says otherwise. An open row also stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Tail headroom. At slow_cold and slow_hot, with ``vin`` or ``z`` at its trough, a
       regular-threshold pair under a PMOS diode load pushes its tail out of saturation.
     - high
     - ``vcm`` at 1.0 V, nfet_01v8_lvt pairs, folded outputs so that no PMOS diode sits above a
       pair. Open: the tails keep 50 mV at slow_hot and the PMOS sources 45 mV at slow_cold,
       against 100 mV (headroom bench).
     - ``headroom`` bench, own rows at slow_cold and slow_hot (pending)
   * - 2
     - Tuning range. A strong-inversion pair spreads the calibrating current more than the
       4.5 times of the DAC, and a search that rails ends with ``done`` and no flag.
     - high
     - Pairs at W/L near 1 with tails scaled from I_B; the corners land between codes 7 and 53
       (tuning bench).
       ``cal_error`` rises with ``done`` at code 0 or 63. Source degeneration was tried and
       widened the spread (see the design notes).
     - ``tuning`` bench at all four corners; ``cal`` code; ``sar`` bench rail cases
   * - 3
     - THD at fast_cold. Calibration sets a small overdrive there, and a pair at 150 mV gives
       3 to 3.7 % THD.
     - high
     - Pairs at W/L 1.0; 2.26 % at fast_cold (cal bench), against a 2 % budget and the 3 %
       limit. The 2 % budget is still open (see R6).
     - locked THD row at every corner (``cal``)
   * - 4
     - Drift after calibration. At a held code the phase moves with temperature, and every
       locked row calibrates and measures at one temperature.
     - high
     - None yet. Recalibration by toggling ``en``; a temperature-tracking reference or a
       tracking mode is needed (see R1).
     - ``tuning`` bench, held-code phase at 125 C and -40 C, own rows (pending)
   * - 5
     - Amplitude. At 150 mV the fundamental gm falls, so an AC search lands lower than the
       transient search and a small-signal model misses the 2-degree agreement.
     - medium
     - The transient benches set the code at 150 mV; the AC benches print their own code. At tt
       the AC search lands on code 16 (psrr bench) and the transient search on code 20 (tuning
       bench).
     - ``tuning`` and ``psrr`` codes; model agreement row (model not built)
   * - 6
     - Gain. C* and G* only lower the gain, so gm1/gm2 of 0.9 leaves the gain near -1 dB.
     - medium
     - gm1/gm2 near 1.1 by the pair and tail ratios; 0.18 to 0.43 dB over the corners and 0.24
       to 0.46 dB over eight samples at tt (cal bench).
     - locked gain rows (``cal``); extracted layout not built
   * - 7
     - ``iout`` into ``vcm``. Terminating x+ into ``vcm`` puts a quadrature ripple on ``vcm`` and
       moves the input squarer's edges by about 3 degrees.
     - medium
     - ``iout`` goes to its own 1.0 V source through 10 kOhm; ``vcm`` feeds gates only and is
       decoupled by 2 pF inside.
     - own row ``vcm_ripple`` at most 0.2 mV (``cal``)
   * - 8
     - StrongARM inputs. A bare divider on ``ref`` takes far more kickback than ``filt``, and a
       supply step moves ``ref`` at once and ``filt`` only through two poles.
     - medium
     - ``ref`` comes through a ladder identical to that of ``filt`` from a divider whose
       Thevenin resistance equals the first resistor.
     - own row ``strongarm_offset`` (``sa_offset``); ``detector`` bench, recorded rows
       ``detector_zero`` and ``filter_ripple``; the supply-step cal run is not built (pending)
   * - 9
     - Filter settling. A second section that loads the first leaves a residue of several
       percent 15 us after a code change.
     - low
     - Sections of 1.5 us with R2 at 10 x R1. Open: 0.89 % at slow_cold against 0.5 %, because
       the residue and the 1 mV ripple budget cannot both be met with two sections (design notes).
     - own row ``filter_residue`` (``filter_step`` at slow_cold, pending)
   * - 10
     - Reset under co-simulation. Verilator starts its registers at zero and sees no reset edge,
       so a search whose ``en`` rises before the first clock edge starts unreset.
     - medium
     - The zero state of every register is the reset state (code bit 5 is stored inverted), and
       the reset state is also loaded on every clock edge while ``en`` is low.
     - ``sar`` bench case with ``en`` rising before the first edge; ``cal`` phase before
       calibration equals the ``tuning`` phase at code 32
   * - 11
     - Harmonic bias. Harmonics move the output's zero crossings, so the fitted fundamental sits
       below the 90 degrees that the detector trims to.
     - low
     - Budget term.
     - locked phase rows (``cal``)
   * - 12
     - Squarer disable. Turning the squarers off after ``done`` changes the load on ``vout``.
     - low
     - Only the squarers' outputs are gated; their input pairs stay biased.
     - ``cal`` measures the phase after ``done``
   * - 13
     - No input at ``en``. Both squarers compare ``vcm`` with ``vcm`` and the search rails with
       ``done`` high.
     - medium
     - ``cal_error`` at code 0 or 63.
     - own row ``no_input_flagged`` (``cal_noinput``)
   * - 14
     - Capacitor connection. One VDTA with a grounded capacitor gives a low-pass, not the
       allpass.
     - medium
     - The capacitor sits between ``vin`` (bottom plate) and ``z`` (top plate).
     - ``loop``, ``psrr`` and ``cal`` benches
   * - R1
     - Warm-up after calibration. Calibrated at -40 C and warmed to 125 C with the code held,
       the phase leaves the 5-degree window, and no row sees it.
     - high
     - Still open. A reference current that rises with temperature, or a tracking mode, is
       needed. At tt the held code reads 80.3 degrees at 125 C and 97.4 at -40 C (tuning bench).
       From the phase against code at tt, a reference current near T^0.8 would hold the phase
       within about a degree; that is an estimate, not a run.
     - ``tuning`` held-code rows (pending)
   * - R2
     - PSRR with the signal present. Supply ripple on ``iref`` modulates both gm, and with the
       150 mV signal in the pairs the mixing product at 1 MHz is far larger than the AC bench
       with no input shows.
     - medium
     - A res_high_po and a 2 pF capacitor to ``vdd`` filter the DAC array's gate, so its
       gate-source voltage ignores the ripple that the pin capacitance draws. With 50 mV of
       1 MHz ripple and the signal present the rejection is 32.5 to 37.8 dB over the corners
       (psrr_tran bench). The planted fault that returns the filter capacitor to ``vss`` drops it
       to 10.2 dB at tt (psrr_tran bench on a patched copy).
     - own row ``psrr_signal`` at least 26 dB (``psrr_tran``)
   * - R3
     - Quantization at the lowest code. One LSB is a larger share of I_B at a low landing code,
       so the one-sided quantization term grows at fast_cold.
     - medium
     - Holds for weak-inversion pairs. The pairs as built are in strong inversion, where gm goes
       nearly as the square root of I_B, so one LSB at the fast_cold landing code 7 is about 2 %
       of gm, an estimated 1.2 degrees, inside the 1.5-degree budget; the phase after calibration at
       fast_cold is 88.6 degrees (cal bench). The divider ratio is not offset to centre the
       one-sided terms, which stays open.
     - locked phase rows (``cal``); centring pending
   * - R4
     - StrongARM offset. The 3 mV sigma limit had no bench, and an offset of twice the limit
       passes every phase row with eight samples.
     - medium
     - StrongARM offset bench with the real filter impedances and fixed-seed mismatch samples;
       1.31 mV sigma over eight samples at tt (sa_offset bench).
     - own row ``strongarm_offset``, sigma of ``sa_offset`` at most 3 mV
   * - R5
     - Bias window of the fold. The cascode gates come from a PMOS diode whose current scales
       with I_B, so the source margin is set by overdrives that span about 2.9 times from
       fast_cold to slow_hot, and no diode size gives 0.1 V to the sources at fast_cold and to
       the cascodes at the ``z`` crest at slow_hot.
     - medium
     - Still open. Measured: sources 45 mV at slow_cold and 47 mV at fast_cold, cascodes 4 mV at
       slow_hot (headroom bench). Wider sources and cascodes and a replica cascode bias are the
       next attempt.
     - own rows ``source_headroom`` and ``cascode_headroom``, now also at fast_cold (pending)
   * - R6
     - THD against tail headroom. With plain pairs, THD at fast_cold goes as the inverse square
       of the pair overdrive there, and the tail margin at slow_hot falls one for one with the
       overdrive there, so a 0.1 V tail margin pushes fast_cold THD past 3 % and 2 % THD takes
       the tail margin to about 25 mV.
     - medium
     - Still open. The pairs must be linearised without resistors (bias-offset doublets).
     - own rows ``thd_budget``, ``tail1_headroom``, ``tail2_headroom`` (pending)
   * - R7
     - Supply ripple through the ``iref`` pin capacitance modulates I_B, which a PSRR bench with
       no signal cannot see; the estimate is about 36 dB at 1 MHz with the signal present.
     - medium
     - The transient bench with the signal present was added (36.7 dB at tt, psrr_tran bench,
       which agrees with the estimate). The 40 dB stretch with signal needs a cascoded ``iref``
       input or a lower gate-filter corner.
     - own row ``psrr_signal``
   * - R8
     - Fold sources equal to the tails. At the 150 mV peak at fast_cold one pair device takes
       about 91 % of its tail, so a tail that is a few percent high in a mismatch draw cuts off
       the other leg's cascode at each peak.
     - low
     - Still open. Sources at 1.3 to 1.5 times the tails are the fix; eight samples do not show
       the case.
     - pending (``review_fold_sources``)
