Design review
=============

The plan of bhira-phase was reviewed before design work by reviewers who had only the
specification and the plan, and who worked concrete cases through it (rows 1 to 14). A second
reading of the plan found four more cases (R1 to R4). The plan then changed: the gm pairs are
plain pairs in strong inversion rather than linearised pairs, and the squarers are biased from a
resistor. The changed plan was reviewed again in the same way, by hand calculation only, and
that review found R5 to R8. A reading of the first release as built found R9 to R15. For release 2
the plan changed again (a PTAT reference, degenerated pairs with a tail on each source, fold
sources without cascodes, a second gm2 pair for x+, a centred landing), and that plan was given,
with the specification alone, to one more reviewer, who worked cases by hand and by single-device
calculation and found R16 to R22.

Each row gives the failing case, its severity, the fix or the reason for none, and the bench or
test that covers it. A bench named here is a configured bench of ``signoff/bhira_phase.toml``,
and every figure of R9 to R22 comes from that configuration's benches with ``apf`` extracted
(capacitance only) and the other cells on the schematic, unless the row says otherwise. Figures
of the earlier rows are from the schematic of the first release where they were not updated. An open row also stands in ``signoff/pending``.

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
       pair. In release 2 the pairs are degenerated, which lowers the overdrive that they need,
       and the tails keep 115 mV at slow_hot (headroom, apf extracted).
     - ``headroom`` bench, own rows at slow_cold and slow_hot
   * - 2
     - Tuning range. A strong-inversion pair spreads the calibrating current more than the
       4.5 times of the DAC, and a search that rails ends with ``done`` and no flag.
     - high
     - With the PTAT reference and the degenerated pairs of release 2 the corners land on codes
       13 to 46 (tuning and cal), apf extracted.
       ``cal_error`` rises with ``done`` at code 0 or 63. Source degeneration was tried and
       widened the spread (see the design notes).
     - ``tuning`` bench at all four corners; ``cal`` code; ``sar`` bench rail cases
   * - 3
     - THD at fast_cold. Calibration sets a small overdrive there, and a pair at 150 mV gives
       3 to 3.7 % THD.
     - high
     - Degenerated pairs in release 2; 1.96 % at fast_cold (cal, apf extracted), against the 2 %
       budget and the 3 % limit (see R6 and R22).
     - locked THD row at every corner (``cal``)
   * - 4
     - Drift after calibration. At a held code the phase moves with temperature, and every
       locked row calibrates and measures at one temperature.
     - high
     - A PTAT reference in release 2 (see R9).
     - ``tuning`` bench, own rows ``held_code_hot``, ``held_code_cold`` and ``held_code_far``
   * - 5
     - Amplitude. At 150 mV the fundamental gm falls, so an AC search lands lower than the
       transient search and a small-signal model misses the 2-degree agreement.
     - medium
     - The transient benches set the code at 150 mV; the AC benches print their own code. At tt
       the AC search lands on code 17 (psrr) and the transient search on code 21 (tuning), apf
       extracted.
     - ``tuning`` and ``psrr`` codes; model agreement row (model not built)
   * - 6
     - Gain. C* and G* only lower the gain, so gm1/gm2 of 0.9 leaves the gain near -1 dB.
     - medium
     - gm1/gm2 near 1.1 by the pair and tail ratios; 0.10 to 0.28 dB over the corners and 0.19
       to 0.30 dB over eight samples at tt (cal, apf extracted).
     - locked gain rows (``cal``), on the extracted apf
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
       ``detector_zero`` and ``filter_ripple``; own row ``supply_step_cal``, 90.09 degrees at tt
       with a 50 mV step 2 us before the last strobe (``cal_supply_step``)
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
     - A PTAT reference in release 2 (see R9). The first release read 80.3 degrees at 125 C and
       97.4 at -40 C at tt with the code held (tuning bench, fixed reference).
     - ``tuning`` held-code rows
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
     - Fixed in release 2 by removing the cascodes: each fold source feeds its mirror diode, so
       no cascode bias is needed. Sources and mirror outputs keep at least 151 mV at slow_hot
       (headroom, apf extracted). The cascode headroom row went with the cascodes.
     - own row ``source_headroom`` at slow_cold, slow_hot and fast_cold
   * - R6
     - THD against tail headroom. With plain pairs, THD at fast_cold goes as the inverse square
       of the pair overdrive there, and the tail margin at slow_hot falls one for one with the
       overdrive there, so a 0.1 V tail margin pushes fast_cold THD past 3 % and 2 % THD takes
       the tail margin to about 25 mV.
     - medium
     - Fixed in release 2 by resistor degeneration between two tails, which the PTAT reference
       pays for with spare codes (see the design notes): tails 115 mV at slow_hot and THD 1.96 %
       at fast_cold (headroom and cal, apf extracted).
     - own rows ``thd_budget``, ``tail1_headroom``, ``tail2_headroom``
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
     - Fixed in release 2 (see R11): the degenerated pairs take at most about 80 % of the tail at
       the 150 mV peak, and each fold source carries 1.05 times the whole tail.
     - own row ``source_headroom``; locked THD rows
   * - R9
     - Drift at a held code. With a fixed reference the phase at the code found at 27 C reads
       80.3 degrees at 125 C and 97.4 degrees at -40 C, so a part that warms after start-up
       leaves 90 +/- 5 within about 50 K.
     - high
     - ``iref`` is PTAT (5 uA x T / 300.15 K) on every bench, and drift at a held code is a term
       of its own in the phase budget. With the code that calibration lands on held and the die at the far end of the range, the phase reads 89.86 degrees (tt at 125 C), 88.29 (tt at -40 C), 92.97 (slow_hot at -40 C), 88.31 (slow_cold at 125 C) and 93.85 (fast_cold at 125 C) (tuning, apf extracted).
     - own rows ``held_code_hot`` and ``held_code_cold`` at tt and ``held_code_far`` at every
       corner (``tuning``)
   * - R10
     - One-sided landing. The search keeps the last code at or below 90 degrees, so every
       corner landed 0.3 to 1.4 degrees low, on the same side as the harmonic bias.
     - medium
     - The StrongARM reference divider is offset to a ratio of 0.50311, so the detector trips 0.56 degree above 90, the mean over the corners of half an LSB and the harmonic bias. The landing error is +0.14 (tt), +0.36 (slow_hot), +0.19 (slow_cold) and -0.92 degree (fast_cold, where one LSB is 1.21 degrees and centring it too would put its held-code phase above 95) (cal).
     - recorded row ``landing_error`` (``cal``); locked phase and stretch rows
   * - R11
     - Starving cascode and fold sources. The fold sources equalled the tails, so one cascode
       carried almost nothing at full steering, and at slow_hot a fold cascode kept 4 mV above
       saturation at the ``z`` crest.
     - medium
     - The pairs are degenerated, so at 150 mV the peak device current is about 80 % of its
       tail. Each fold source carries 1.05 times its stage's whole tail, and the folds have no
       cascodes: each feeds its mirror diode directly. Sources and mirror outputs keep at
       least 151 mV and the tails 115 mV at slow_hot (headroom, extracted).
     - own rows ``tail1_headroom``, ``tail2_headroom`` and ``source_headroom`` (``headroom``)
   * - R12
     - Noise budget. 175.6 uVrms was measured against a first budget of 60 uVrms thermal and
       100 uVrms flicker, and every headroom fix adds to the PMOS sources that carried most of it.
     - medium
     - The noise bench prints its largest device contributions. The mirrors on ``z`` and the
       PMOS sources set the noise, so both run at L 4 um; the total is 159 uVrms on the
       schematic and 163 uVrms extracted (noise), budgeted device by device in the README.
     - locked ``noise`` row (``noise``)
   * - R13
     - Squarer offset unmeasured. The specification gives the squarers an offset near 2 mV
       sigma and no bench printed it.
     - low
     - A bench with both squarers as they sit, through their source impedances. The 2 um2 lvt pairs gave 7.5 and 3.9 mV sigma. Regular nfet_01v8 pairs of 10.5 um2 with cascodes and neutralization capacitors give 1.66 and 1.74 mV over eight samples at tt, at about 29 fF of load on ``vout``.
     - own rows ``squarer_in_offset`` and ``squarer_out_offset`` (``squarer_offset``, 8
       samples)
   * - R14
     - Benches at typed codes. The loop and headroom benches biased ``apf`` at codes picked
       from ``temper`` and ``vdd``, which the PTAT reference moved by up to a third of the
       current.
     - medium
     - Both benches find their own code by the transient search at 150 mV that the tuning bench
       makes; apf's own configuration finds its bias current by a search of its own.
     - ``loop``, ``headroom``; ``loop`` of ``signoff/apf.toml``
   * - R15
     - Late input. Decisions taken before ``vin`` is valid follow the idle XOR's static state,
       so a late input ends the search at a wrong code with ``done`` and no ``cal_error``.
     - high
     - Open. The logic must take a decision only in a period in which both squarer outputs
       toggled, and flag a search that never sees activity.
     - pending (``review_late_input``)
   * - R16
     - PTAT reference at the slow corners. Worked by hand, the input devices at ss are in strong
       inversion, so gm at a held code still falls with temperature; calibrated at slow_hot and
       cooled, or at slow_cold and heated, the estimate leaves 90 +/- 5.
     - high
     - Measured, the hand estimate is pessimistic: slow_hot cooled to -40 C reads 92.97 degrees and slow_cold heated to 125 C reads 88.31 degrees (tuning, apf extracted). The tightest case is fast_cold warmed to 125 C, 93.85 degrees. Weak-inversion pairs are not needed for the rows; a tracking mode after ``done`` stays the remedy if the model's yield over 1000 draws misses.
     - own row ``held_code_far`` at every corner (``tuning``)
   * - R17
     - Code range on the extracted block. The edge capacitance of the capacitor units and the
       wiring at ``z`` raise the current for 90 degrees, and an estimate of +10 to 20 % put
       slow_hot at code 57 or beyond 63.
     - high
     - The capacitor units are sized so that the drawn capacitor with its edge capacitance and
       the wiring of ``z`` lands the codes where the schematic did: 13 (fast_cold), 21 (tt), 39
       (slow_cold) and 46 (slow_hot) on the extracted layout (cal, loop and headroom).
     - ``loop`` and ``headroom`` codes; range rows (``tuning``)
   * - R18
     - Tail headroom at the extracted bias. At the current that the estimate of R17 gives, the
       gm1 tail keeps 69 mV at slow_hot.
     - medium
     - Fixed with R17: 115 mV at slow_hot on the extracted layout (headroom).
     - own rows ``tail1_headroom`` and ``tail2_headroom``
   * - R19
     - Polarity of ``iref``. Read as a sink feeding the NMOS diode of ``apf``, the pin would pull
       ``ib`` below ``vss``; and the 1 pF of the source passes supply ripple into the reference.
     - high as read, none as built
     - The pin feeds the PMOS diode of ``cal_dac``, whose array sources I_B into the NMOS diode
       of ``apf``; the plan given for review left the DAC's input out. The array gate is
       filtered by a res_high_po and 2 pF to ``vdd`` against the ripple path.
     - own row ``psrr_signal`` (``psrr_tran``); every cal run starts with this polarity
   * - R20
     - Late input tone. Worked again for the changed design: with no tone at the first strobe
       the search ends at code 31 or 32 with ``done`` and no flag.
     - medium
     - The same fault as R15.
     - pending (``review_late_input``)
   * - R21
     - x+ copy out of saturation. At ff, 1.62 V and 125 C, which is not one of the four corners,
       the x+ pair's ``z``-gated device drains into its mirror diode and leaves saturation at the
       ``z`` crest. Measured here with the schematic at the bias for 90 degrees: -68 mV, against
       +59 mV at tt.
     - low
     - Open. A smaller mirror diode (W 2 um, L 6 um) gives +39 mV there but leaves the x+ fold
       source 57 mV above saturation at slow_hot, so the two cannot both keep 100 mV with this
       cell. ``iout`` carries no row of the specification.
     - pending (``review_xp_fast_hot``)
   * - R22
     - THD against its budget. 2.05 % at fast_cold on the schematic, and mismatch is sampled
       only at tt.
     - low
     - 1.96 % at fast_cold on the extracted layout (cal), inside the budget by 0.04 %. Mismatch at fast_cold is not sampled.
     - own row ``thd_budget``; locked ``thd`` row at every corner
