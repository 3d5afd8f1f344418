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
calculation and found R16 to R22. For release 3 the plan changed in four places (the detector
filter, decisions only with input activity, the bias of ``apf`` and its x+ cell, and the model of
errors and noise), and that plan went, with the specification alone, to a reviewer who worked
cases by short calculation and found R23 to R27. R28 comes from the crossings and R29 from the
model. R29 led to a tracking mode after ``done`` (an input ``track``), and the plan with that mode
went, with the specification alone, to one more reviewer, who traced the logic edge by edge and
recomputed its figures by short calculation, and found R30 to R39. The plan was then extended
by a 60-degree target and a second cascaded section; the review of that plan found rows 24 to 29.
The 60-degree target as built (its switched units, switches, keepers, detector and logic) went,
with the specification and the plan alone, to one more reviewer, who worked cases by hand and by
single-device simulation and found R40 to R45. The multiphase reference as built (the two
sections, the buffer, the pair's search logic and their benches) went, with the specification
and the plan, to one more reviewer, who worked cases by hand and by short simulations of the whole
reference at fixed codes and of the buffer alone, and found R46 to R52.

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
       extracted. The model integrates the node equation with the static curves of ``apf`` at the
       input amplitude, and tracks the transistors within 0.99 degree from 0.5 to 8 MHz at 150 mV
       and within 0.1 degree from 50 to 250 mV at 2 MHz.
     - ``tuning`` and ``psrr`` codes; locked row ``model_agreement`` (``model``)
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
     - The squarer outputs go to ``bhira_sar``, which decides only when both toggled in the
       period that ends at the edge and in the one before, and ends with ``done`` and
       ``cal_error`` at the eighth waited period. With the input 70 us after ``en`` the search
       lands on code 21 at tt and 46 at slow_hot, as with the input present from ``en``.
     - own rows ``late_input_phase`` and ``late_input_flag`` (``cal_late_input``),
       ``no_input_flagged`` (``cal_noinput``), ``logic_bench`` (``sar``)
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
     - The same fault as R15, with the same fix.
     - own rows ``late_input_phase`` and ``late_input_flag`` (``cal_late_input``)
   * - R21
     - x+ copy out of saturation. At ff, 1.62 V and 125 C, which is not one of the four corners,
       the x+ pair's ``z``-gated device drains into its mirror diode and leaves saturation at the
       ``z`` crest. Measured here with the schematic at the bias for 90 degrees: -68 mV, against
       +59 mV at tt.
     - low
     - Fixed in release 3. A smaller mirror alone (W 2 um, L 6 um) fixed the pair but left the x+
       fold source 57 mV above saturation at slow_hot. The x+ sources are now twice as wide on a
       bias diode of their own, so they carry the same current at 0.7 times the overdrive, and the
       x+ mirror is W/L 2/4. The pair is 68 mV above saturation at that crossing and at least
       140 mV at the four corners, with every source at least 141 mV at slow_hot (headroom,
       extracted).
     - own row ``xp_pair_headroom`` at every corner (``headroom``); the crossing by ``make
       crossings``
   * - R22
     - THD against its budget. 2.05 % at fast_cold on the schematic, and mismatch is sampled
       only at tt.
     - low
     - 1.96 % at fast_cold on the extracted layout (cal), inside the budget by 0.04 %. Mismatch at fast_cold is not sampled.
     - own row ``thd_budget``; locked ``thd`` row at every corner
   * - R23
     - Input gap inside a period. The activity rule proves that each squarer rose once between
       the period's rising edge and its falling edge. An input that stops a few microseconds
       after the copy and comes back before the strobe leaves ``filt`` decayed at the strobe, and
       the decision is taken on it (worked at tt: bit 5 kept, code 32, about 98 degrees, no flag).
     - medium
     - Not fixed. The input must be continuous from its start until ``done``, and the datasheet
       says so. A gap of one period or more is seen and waited out. Counting every squarer edge
       of a period would close the case, at the cost of a counter in each squarer domain.
     - ``logic_bench`` (``sar``, activity lost for whole periods and back); datasheet
       conditions
   * - R24
     - Filter sections against the specification. The specification asks for sections of about
       2 us, and the plan given for review moved them from 1.5 to 1.2 us to meet the residue
       budget of 0.5 %, which has no direct link to a decision.
     - medium
     - The sections stay at 1.5 us, as in release 2 and inside the plan's 1.5 to 2 us. The
       residue row is unmet and stands as out of reach with three attempts: 2.0 us gave 5.10 %
       at slow_hot, 1.5 us gives 1.42 %, and 1.2 us met it with 0.39 % but left the sections
       outside the specification (filter_step). The model shows what the residue costs in phase
       at each corner (``model`` prints ``residue_deg``).
     - own row ``filter_residue`` (out of reach); ``model_yield``
   * - R25
     - Mismatch draws from eight samples. A Gaussian fitted to eight transistor draws of about
       twelve figures has a covariance of rank 7, and each sigma is known only to within 0.56 to
       1.42 of its true value, so a fixed seed can freeze a low sigma into the yield.
     - medium
     - Each figure is drawn on its own, with its sigma at the 90 % upper confidence bound of the
       eight samples (1.57 times the sample sigma). More block samples would narrow the bound;
       at four corners they cost more than the CI time allows, so they are not run.
     - ``model_yield``, ``model_held_yield`` (``model``); model tests
   * - R26
     - Unknown state of the toggle and its copies. With the squarers parked while ``en`` is low,
       copies without an asynchronous reset stay unknown in a four-state reset test.
     - low
     - None needed as built: every register of ``bhira_sar``, the squarer-domain copies included,
       is reset asynchronously by ``en`` low, and the reset test drives both squarer inputs.
     - ``logic_reset`` (``sar``)
   * - R27
     - Ripple drawn afresh at each decision. The testbench clock and input are coherent, so every
       strobe of a run meets the ripple at one phase.
     - low
     - The model draws the ripple once for each run.
     - ``model_yield`` (``model``)
   * - R28
     - Range at the hot crossings. At ff and at ss with res and cap low, at 1.62 V and 125 C, the
       search lands on code 9, 7 codes above code 2, against 8 to spare after mismatch.
     - low
     - Out of reach with the specification's DAC. Three widths of the bias diode that takes I_B
       were run (76, 78.56 and 81.2 um); the wider ones lift the crossings to codes 10 to 12 but
       push slow_hot's mismatch draws to codes 55 and 56, because its LSB is 0.25 degree. 76 um
       keeps 8 codes at both ends at the four corners (design notes).
     - ``loop`` at the crossings (``make crossings``); ``model`` prints the codes of its draws
   * - R29
     - Drift at a held code at ff. The crossing ff, 1.62 V, 125 C, calibrated hot and cooled to
       -40 C, reads 82.7 degrees on transistors (tuning bench at the crossing) and 84.4 in the
       model: the PTAT reference over-compensates at ff and under-compensates at ss. At the four
       corners the worst of the model's draws come within 0.1 degree of 95 (fast_cold warmed,
       slow_hot cooled).
     - high
     - A tracking mode. With ``track`` high the detector keeps running after ``done`` and the code
       steps by one LSB after four agreeing decisions. At the crossing the model's draws then stay
       within 85 to 95 degrees from -40 to 125 C in every case (worst 92.50 degrees, against 1.9 %
       of draws with the code held), and a cal run at the cooled end (ff, 1.62 V, -40 C, passives
       low), where tracking settles, lands on code 14 with 89.39 degrees. With ``track`` low the
       held code still reads 82.69 degrees there, which stays in ``signoff/pending``.
     - ``held_code_far`` (``tuning``), own rows ``model_held_yield`` and ``model_tracked_yield``
       (``model``); the crossing with ``make crossings`` (``model`` at fast_hot_low, ``cal`` at
       fast_cold_low); ``crossing_held_code`` in ``signoff/pending``
   * - R30
     - Tracking stopped at a rail. A draw tracked down to code 0 at 125 C, where code 0 reads below
       the trip point, would freeze there with ``cal_error`` and, cooled to -40 C, read about 82
       degrees, while the model judged each temperature on its own.
     - medium
     - Tracking goes on at a rail. ``cal_error`` is high while the code sits at 0 or 63 and falls
       when it leaves. A search that ended for lack of input is still not tracked.
     - ``logic_bench`` (``sar``: to each rail and off it again)
   * - R31
     - A probe held when ``track`` falls. The code above the resting one is tried for four of every
       64 decisions; if ``track`` falls then, the code stays one LSB above, 1.5 to 1.8 degrees at
       fast_cold, and warmed to 125 C the phase reads 95.9 to 96.2 degrees.
     - medium
     - A code stepped up is a probe until a decision reads below there, and a probe goes back to
       the code below when tracking stops.
     - ``logic_bench`` (``sar``: ``track`` lowered during a probe)
   * - R32
     - The transistor run of tracking could not fail, since a 6 % step of ``iref`` moves a held
       code only to 90.7 to 93.8 degrees, inside 85 to 95, and it never shows a step up or the
       hold-off, which come about 1 ms after ``done``.
     - medium
     - Partly. Own rows require at least one step (``track_steps``) and the phase back within 1.5
       degrees of the calibrated one (``track_return``); before its first step the code held
       reads 1.52 degrees from it. Steps up, the hold-off and the probe are shown in the logic
       bench and judged in the model only, because they need about 1.3 ms of transient, some 50
       minutes on one thread by scaling the cal_track run, which takes 13 minutes for 340 us at
       tt (CI run of 59e4891).
     - ``track_steps``, ``track_return``, ``track_phase`` (``cal_track``); ``logic_bench``;
       ``model_tracked_yield``
   * - R33
     - The rows run with ``track`` low only. With the detector running, its current and its
       kickback on ``vout`` and ``vcm`` reach neither the supply row nor the THD, gain and PSRR
       rows.
     - medium
     - Partly. The cal_track run gives gain, THD, supply current and ripple on ``vcm`` with the
       detector running (0.23 dB, 0.60 %, 178.8 uA and 0.132 mV at tt, against 0.23 dB, 0.60 %,
       179.0 uA and 0.130 mV with it stopped, cal_track and cal benches of the CI run of
       59e4891). PSRR and noise with the detector running are not
       measured, which the datasheet states.
     - ``track_gain``, ``track_thd``, ``track_supply`` (``cal_track``)
   * - R34
     - Tracking stops two edges after ``track`` falls. The detector stops at once, so a decision in
       between reads a StrongARM that did not evaluate.
     - medium
     - Stated. The StrongARM's SR latch holds the previous decision, so the extra decision repeats
       it and can at most complete one step that was already under way; a probe so completed goes
       back (R31).
     - ``logic_bench`` (``track`` lowered during a probe)
   * - R35
     - An input lost while tracking was not defined: either it ends tracking with ``cal_error``, or
       it is never flagged.
     - medium
     - Defined. No decision is taken without activity, the code holds, no flag rises, and tracking
       resumes under the activity rule when the input returns.
     - ``logic_bench`` (``sar``: input lost while tracking)
   * - R36
     - ``run`` has no ``cal_error`` term, so with ``track`` high the detector keeps running after a
       search that timed out.
     - low
     - Kept. It costs current only after a failed calibration, and a rail no longer ends tracking
       (R30).
     - datasheet
   * - R37
     - Counters not defined. A hold-off counted down from 0 would wrap to 63, and a blocked agree
       count could leave the first probe at decision 61 or 64.
     - low
     - The hold-off stops at 0. The agree count restarts after every fourth agreeing decision
       whether or not a step is allowed, so the first probe after a step down comes at the 64th
       decision.
     - ``logic_bench`` (probe timing, two steps up in a row)
   * - R38
     - The model's tracked phases at 0, 40 and 85 C need block figures at those temperatures.
     - low
     - ``apf`` is simulated again by the model at each of those temperatures. The detector's trip
       point, offsets and ripple are taken at the corner's temperature, which the datasheet states.
     - ``model``
   * - R39
     - With a DAC that is not monotonic, tracking can rest on any code that reads below under one
       that reads above, while the model judges the highest.
     - low
     - The model counts the resting points of every draw at every temperature
       (``tracked_rests_max``): one at every corner and at the crossing.
     - ``model``
   * - 24
     - One reference for two sections. A single ``iref`` pin on the multiphase reference puts two
       DAC diodes on one 5 uA sink, so each gets about half, and slow_hot ends near 81 degrees
       with ``cal_error``.
     - high
     - One ``iref`` pin for each section (``iref_a``, ``iref_b``), each with its own PTAT source on
       the benches. The buffer's bias is a PMOS copy of ``iref_a``'s node (nine units of the DAC
       diode, gates only), so it draws no DC from the pin. Both at 90 degrees at slow_hot, A and B
       land on codes 46 and 46, at 90.48 degrees and 90.26 degrees against A's output
       (``cal_multi`` at slow_hot, targets 9090, CI run of commit 8012534, ``apf_a`` and ``apf_b``
       extracted), and at every other corner and target pair without ``cal_error``
       (``make multiphase-corners``).
     - ``multi90_phase_a``, ``multi90_phase_ba``, ``multi90_flag`` (``cal_multi`` at slow_hot),
       ``make multiphase-corners``
   * - 25
     - The buffer's lag inside the second section's loop. Its section must make its target plus
       the lag, and at slow_hot a lag near 3 degrees leaves no codes.
     - high
     - B's input squarer senses A's output ahead of the buffer (the section's port ``vsense``). The
       buffer, driven from ``apf_a``, lags 1.97 degrees at tt into B's input at 90 degrees and 1.83
       to 2.20 over the corners, 2.02 and 1.86 to 2.27 at 60, with 68 to 75 Ohm of output
       impedance (``buffer``, CI run of commit 8012534). B's units are 4.1 % and 5.6 % smaller in
       area than ``apf``'s, near tan(T/2)/tan((T + L)/2) for that lag, so that with both sections at
       the same target B lands on A's code at slow_hot in CI, within one code of it at every corner
       on transistors (``make multiphase-corners``) and within one code in the model's nominal
       search at every corner.
     - ``buffer_lag90``, ``buffer_lag60`` and their spread rows (``buffer``), ``multi90_code_difference``
       (``cal_multi`` at slow_hot), the model's code difference at every corner and target pair,
       ``make multiphase-corners``
   * - 26
     - The series switch with its n-well on ``vdd`` has no overdrive at the ``vin`` trough at
       slow_cold, and the width that would make up for it loads the disabled plates.
     - high
     - The switch's n-well rides on ``vin``. Three pfet_01v8_lvt of 20 um give R_on x C of 1.12 ns
       at slow_cold at the 0.85 V trough (limit 1.5 ns); with the well on ``vdd`` it is 2.19 ns,
       which the planted fault shows. The disabled units add 1.6 % of C to C* and 0.02 % of gm2
       to G* at slow_hot, and the off gates are filtered, so PSRR at slow_hot is 40.2 dB.
     - ``switch_rc`` (``switch``), the planted fault ``apf_switch_well_on_vdd``, ``psrr`` and
       ``psrr_stretch``, ``gain``
   * - 27
     - Codes at slow_hot. Each 1 % of gm costs 2.2 codes there, and the switched units and seven
       units for 1.732 C could push the draws past code 53.
     - medium
     - Fixed units of 21.04 um keep C x sqrt(1 + C*/C) at slow_hot within 0.1 % of the built value
       with the disabled units present (a deck of ``apf`` alone with and without the switched units,
       extracted: they add 1.62 % of C to C* and 0.02 % of gm2 to G*). The model's own C*/C at
       slow_hot reads 4.15 % against 1.99 % in release 3, but its C is 2.4 % smaller and its
       measurement of C* changed with the second copy of ``apf`` taken out of its deck, so that
       difference is not the units' share alone, which was not separated further. The switched
       units give about 1.70 C, so a 60-degree landing needs about 2.4 % less gm than a 90-degree
       one, and the model's draws at slow_hot reach code 52 at 90 degrees and 48 at 60.
       For the multiphase reference, ``apf_a``'s units are 1.1 % smaller in area than ``apf``'s,
       which pays for the 58 to 60 fF that B's input squarer and the buffer add at A's ``z``, and
       ``apf_b``'s are scaled for the buffer's lag. The model's draws at slow_hot then reach codes
       52 (A) and 52 (B) with both at 90 degrees, 46 and 47 with both at 60, 46 and 53 with A at
       60 and B at 90, and 51 and 47 with A at 90 and B at 60, and stay between codes 10 and 53 at
       every corner (``signoff sim signoff/bhira_phase.toml model``, all four corners, on the
       netlists of this release before its CI run).
     - ``model_code_high``, ``model_code60_high``, ``model_code_low``, ``model_code60_low``,
       ``model_g_star``, ``model_g_star60``, and the code rows of the cascade at every target
       pair (``model_multi_<AB>_code_a_high`` and so on) (``model``)
   * - 28
     - CPU. Release 3 took 239 CPU-minutes in CI, more than a machine of 2 cores finishes in 120
       minutes, and its fast_cold cal run took 9.5 of its 15-minute time-out.
     - medium
     - The cal benches run at ``xtrtol=2`` below 1.9 V with a strobe grid, about twice as fast at
       tt and the slow corners, with the same codes and figures; the model's agreement runs take
       200 points a period; the StrongARM fault is caught by the detector bench in about a minute
       instead of the model's seven; solver bypass, KLU and a looser abstol were tried and not
       kept because they moved codes (design notes). Time-outs are at least 2.5 times the
       measured run times, and ``.ci/run`` prints its CPU-minutes: 172.0 CPU-minutes and 25.8
       minutes on 8 cores for the clean-clone CI run of commit bf822e1, but 205.7 and 30.3 for
       commit 20740b0 with the same benches, the machine running 10 to 35 % slower, and 162.1 and
       24.2 for commit 72c1a23; the budget is met in two clean-clone runs of three and not held
       with margin. The multiphase reference adds two cal runs of two sections (12.3 minutes at tt
       in CI), and ``cal_dac`` as one kit device a group of units took about 30 % off every cal run;
       the clean-clone CI runs of commits 8012534 and 1c7b867 printed 157.3 and 156.2 CPU-minutes
       and 23.8 and 23.4 minutes on 8 cores, with the cal runs of the pair at the other corners and target pairs in a ``make``
       target (doc/crossings.rst).
     - the README's table of run times and the CPU-minutes of the clean-clone CI run
   * - 29
     - Amplitude after calibration. A code held after calibrating at 150 mV moves about 6.7
       degrees if the input doubles.
     - low
     - The datasheet gives the input amplitude over which a held code stays within its target
       +/- 5 degrees, at both targets, and ``track`` high for an input whose amplitude moves.
     - the datasheet's phase against amplitude (``model``, transistors at tt)
   * - R40
     - The analog cells followed ``target`` at once while the logic held the target of the last
       calibration. With ``track`` high a change of ``target`` after ``done`` read every decision
       with the wrong sense and walked the code to a rail; a change during a search ended at a
       wrong code with ``cal_error`` low.
     - high
     - ``bhira_sar`` drives ``target_held`` to ``sel``, ``sense`` and ``tap`` and decides with the
       same signal. It follows the pin until ``en`` has passed the first synchronizer flop, which
       leaves at least 31 us to settle before the first strobe, and is frozen until ``en`` falls.
     - ``logic_bench`` (``sar``: target toggled in mid-search and after ``done`` with ``track``
       high, mutants of both halves of the fix fail it)
   * - R41
     - The function at ``y`` of ``phase_xor`` was not stated, and an enable gate that does not
       invert would give every search the wrong sense at both targets.
     - high as written
     - Stated: ``y`` is ``en`` and (``a`` xor ``b``) with ``sense`` low and ``en`` and (``a`` xnor ``b``)
       with ``sense`` high.
     - ``detector_below`` and ``detector_above`` (``detector``, ``cmp`` at 88 and 92 degrees),
       ``detector_below60`` and ``detector_above60`` (``detector60``, 58 and 62 degrees); before
       these rows the benches printed the decisions unjudged, and the 60-degree one read wrong at
       fast_cold from a time step across the strobe (design notes)
   * - R42
     - CPU and time-outs, with the 60-degree runs in CI.
     - medium
     - As row 28. The 60-degree target runs on transistors at every corner in CI, with the run
       times of the README.
     - the README's table of run times
   * - R43
     - The 60-degree landing with 1.70 C sits 1 to 3 codes below the 90-degree one at fast_cold,
       closer to the 8 codes that must stay free above code 2.
     - medium
     - Kept, and judged: the model prints the lowest code of its draws at both targets at every
       corner.
     - ``model_code_low``, ``model_code60_low`` (``model``)
   * - R44
     - A change of ``target`` just before ``en`` has passed the synchronizer leaves the detector
       about 1 degree from settled at the first strobe.
     - low
     - Covered by R40: the held target freezes at the first synchronizer flop.
     - ``logic_bench`` (``sar``)
   * - R45
     - The keeper is not a short at slow_cold: 77 kOhm with ``z`` at 0.85 V and 1.25 GOhm at
       1.15 V, against 82 kOhm for one unit at 2 MHz.
     - low
     - Stated. It only holds the plate's DC, near the signal trough. The load on ``z`` is the
       plate's parasitic either way, within 2 %.
     - ``model_c_star`` (``model``), ``gain``
   * - R46
     - Figures of the multiphase reference from superseded netlists. The first cal and PSRR runs of
       the pair used a first cut of the buffer: its lag into B's input read 2.51 degrees at tt and
       2.99 at slow_cold there, against 1.98 and 2.17 with the buffer as built.
     - medium
     - Every figure of the release is quoted from the final clean-clone CI run or from a named run
       on the netlists as committed.
     - the README and the datasheet, from the CI run
   * - R47
     - THD of ``vout_b`` at fast_cold on no transistor row. The cal runs of the pair hold THD at tt and
       slow_hot only, and fast_cold is the THD corner of one section: both at 90 degrees at codes
       14 and 14, ``vout_a`` read 1.85 % and ``vout_b`` 2.26 %, the second harmonic nearly doubling
       through the cascade.
     - medium
     - A held-code bench of the pair at every corner, both at 90 degrees at the codes of its own AC
       search, with THD of both outputs and PSRR of ``vout_b``: ``vout_b`` reads 2.25 % at fast_cold
       and 2.50 % at the crossing ff, 1.62 V, -40 C with res and cap low, against 3 % (``held_multi``
       in the CI run of commit 8012534, and its crossing run in doc/crossings.rst). The figures of
       the case are the reviewer's own deck of the whole reference at fixed codes.
     - ``multi_held_thd_b``, ``multi_psrr`` (``held_multi``), and the crossing runs (doc/crossings.rst)
   * - R48
     - No tolerance on ``iref``. At slow_hot each 1 % of I_B is about 2.4 codes, so an ``iref`` pin
       3.3 % low uses the 8 spare codes and 6.6 % low rails a section at code 63. Two pins double
       the exposure of one section.
     - low
     - Not changed. The specification gives ``iref`` as 5 uA x T / 300.15 K with no tolerance, and
       every bench drives exactly that. The datasheet states that the spare codes at slow_hot
       cover about 3 % of error on each pin.
     - none; the datasheet's conditions
   * - R49
     - ``apf_a`` paid for the wrong load. Its units, 0.4 % smaller in area than ``apf``'s, paid for
       about 27 fF at ``z``, the buffer's input alone, while B's input squarer adds about 29 fF more;
       the model's draws of A at slow_hot reached code 54 against 53.
     - low
     - The units of ``apf_a`` are 1.1 % smaller in area than ``apf``'s (20.92 um), which pays for both:
       A's draws at slow_hot with both at 90 degrees then reach code 52, and B's 52 (model, CI run
       of commit 8012534).
     - ``model_multi_9090_code_a_high`` and the other code rows of the cascade (``model``),
       ``buffer_input_capacitance`` (``buffer``)
   * - R50
     - Ripple on ``vcm`` of the pair not recorded. Four squarers sit on ``vcm``, two of them
       switching at the same instants, and one section has a row of 0.2 mV for it.
     - low
     - ``scripts/cal_multi_post.py`` prints the ripple below 20 MHz after calibration, with a row at
       tt and at slow_hot: 0.162 mV at tt and 0.127 mV at slow_hot (``cal_multi``, CI run of commit
       8012534). Outside CI it reads 0.207 and 0.201 mV at fast_cold with a 60-degree section B,
       which stands in ``signoff/pending`` (``make multiphase-corners``).
     - ``multi_vcm_ripple``, ``multi90_vcm_ripple`` (``cal_multi``)
   * - R51
     - Pins against the plan. The plan lists ``target_a``, ``target_b``, ``done`` and ``cal_error`` on
       ``bhira_multiphase``; as built they are pins of the logic, ``bhira_multi_sar``, and the analog
       top carries the codes, ``cmp``, the squarer outputs, ``done`` and ``target_held`` of each
       section, as one section does.
     - low
     - The README and the datasheet list the pins of the analog top and of the logic together, with
       their directions checked against the netlist and the RTL.
     - the datasheet's pin tables (``scripts/datasheet.py`` checks them)
   * - R52
     - The buffer bench drove the buffer's input from an ideal source, not from A's ``z``, against the
       rule that every bench feeds a block through a real source impedance.
     - low
     - The bench drives the buffer from ``apf_a`` on its own DAC, with ``vin`` through 1 kOhm and
       ``z`` loaded as in the reference. A 20 kOhm resistor, A's ``z`` near DC, was tried first and
       cut the margin to 55.4 degrees at fast_cold, because at the loop's crossover A's ``z`` is near
       the 1 kOhm of ``vin``'s source through C (design notes). With ``apf_a`` the lag at tt is 1.97
       degrees and the margin 74.3 degrees at tt and 66.2 at fast_cold (``buffer``, CI run of commit
       8012534), and the THD row counts only what the buffer adds beyond A's own harmonics.
     - ``buffer``
