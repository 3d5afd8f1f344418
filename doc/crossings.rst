Crossings
=========

The locked corners move process, supply, temperature and the passives together. The ranges of
the specification also allow them to cross, so each block's shortest bench is run once more,
outside CI, at the crossings below, and the whole circuit is calibrated once at fast and hot at
low supply. ``make crossings`` runs every case through signoff with the configuration
``crossings/crossings.toml``, which includes ``signoff/bhira_phase.toml`` unchanged and adds the
corners that the locked file lacks. Slow and cold is the locked corner slow_cold. fast_cold_low,
the cooled end of fast_hot_low, is where a part calibrated hot rests once tracking has followed
it, and is calibrated there as well.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply
     - temperature
     - res_high_po and cap_mim_m3_1
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - fast_hot_low
     - ff
     - 1.62 V
     - 125 C
     - low
   * - slow_passives_low
     - ss
     - 1.62 V
     - 125 C
     - low
   * - fast_passives_high
     - ff
     - 1.98 V
     - -40 C
     - high
   * - fast_cold_low
     - ff
     - 1.62 V
     - -40 C
     - low

Each case is one call of the form
``signoff sim crossings/crossings.toml BENCH --corner CROSSING -j 2 --out build/crossings/BENCH_CROSSING``,
and the calibration adds ``--samples 0``. The offset benches run their eight fixed-seed mismatch
samples at the crossing itself. Every row of ``signoff/bhira_phase.toml`` is judged at the
crossing as at any other corner. The target runs every case even after one fails, and fails at
the end if any case missed a row or gave no result.

Results
-------

The figures come from ``make crossings`` on the schematic, with the allpass core ``apf``
simulated from its extracted layout (capacitance only). A limit marked recorded gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 20 20 12 12 12 12 12

   * - bench
     - figure
     - limit
     - slow_cold
     - fast_hot_low
     - slow_passives_low
     - fast_passives_high
   * - loop
     - phase margin of the z-node loop
     - at least 60 deg
     - 92.2
     - 91.0
     - 90.9
     - 92.3
   * - loop
     - code found by the bench's own search
     - recorded
     - 38
     - 9
     - 9
     - 36
   * - headroom
     - gm1 tail, Vds - Vdsat
     - at least 100 mV
     - 176.8
     - 263.7
     - 225.8
     - 215.8
   * - headroom
     - gm2 tail, Vds - Vdsat
     - at least 100 mV
     - 177.7
     - 265.2
     - 227.2
     - 216.9
   * - headroom
     - current sources and mirror outputs, least Vds - Vdsat
     - at least 100 mV
     - 293.7
     - 255.2
     - 254.0
     - 656.2
   * - psrr
     - PSRR at 1 MHz, whole circuit in AC
     - at least 26 dB (stretch 40 dB)
     - 46.1
     - 44.7
     - 44.9
     - 47.8
   * - psrr
     - code that gives 90 degrees in AC
     - recorded
     - 33
     - 7
     - 7
     - 31
   * - detector
     - lag at which ``filt`` equals ``ref``
     - recorded
     - 90.50 deg
     - 90.50 deg
     - 90.49 deg
     - 90.55 deg
   * - detector
     - StrongARM decision at 88 and at 92 degrees
     - 0 and 1
     - 0, 1
     - 0, 1
     - 0, 1
     - 0, 1
   * - detector
     - ripple on ``filt`` at 90 degrees
     - recorded
     - 0.98 mV
     - 2.23 mV
     - 2.32 mV
     - 1.15 mV
   * - filter_step
     - ``phase_filter`` residue 14 us after a step
     - at most 0.5 %
     - 0.89
     - 0.058
     - 0.040
     - 1.12
   * - sa_offset
     - StrongARM offset, sigma of 8 samples
     - at most 3 mV
     - 1.27
     - 1.41
     - 1.33
     - 1.35
   * - squarer_offset
     - input squarer offset, sigma of 8 samples
     - at most 2 mV
     - 1.68
     - 1.74
     - 1.80
     - 1.58
   * - squarer_offset
     - output squarer offset, sigma of 8 samples
     - at most 2 mV
     - 1.81
     - 1.76
     - 1.82
     - 1.73

The calibration at fast_hot_low ends at code 9 after 124.0 us, with the phase at 89.70 degrees
(85 to 95), 104.79 degrees before calibration, a gain of 0.24 dB (-1 to 1), THD of 0.64 % (at
most 3 %, budget 2 %), 188.9 uA of supply current and 0.197 mV of ripple on ``vcm`` (at most
0.2 mV). The supply current row is stated at 1.8 V and typical only, and is shown for reference.

What misses
-----------

The ``phase_filter`` residue misses 0.5 % at slow_cold (0.89 %, as at the locked corner) and at
fast_passives_high (1.12 %), where res_high_po and cap_mim_m3_1 are both high. The slow_cold case
is the row ``filter_residue`` in ``signoff/pending``, now judged at every corner, where slow_hot
is the worst (1.42 %). fast_passives_high gives a slower filter than slow_cold and has no row of
its own.

Every other row is met. Two figures are near their limits. The ripple on ``vcm`` after
calibration at fast_hot_low is 0.197 mV against 0.2 mV. At the two hot crossings with the
passives low, the landing code is 9 and the AC code 7, which leaves fewer than the 8 codes of
margin above code 2 that the tuning range asks for after mismatch.

The loop and headroom figures above were taken while those benches searched for a fitted phase
of 90 degrees. They now search for the detector's trip point, as a cal run lands, which can put
them one or two codes higher at a crossing; ``make crossings`` gives the current figures.

Release 3
---------

After the x+ cell of ``apf`` changed and the model was built, the fast and hot case at low
supply was run again on the extracted block, bench by bench, with the same command form
(``--out build/crossings3/BENCH_fast_hot_low``). The other figures above are from the release 2
design and were not run again.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - fast_hot_low
   * - loop
     - code, phase margin
     - 9, 90.8 degrees
   * - headroom
     - tails, sources, x+ pair above saturation
     - 264 mV, 255 mV, 68 mV
   * - tuning
     - phase at the landing code; held there, die at -40 C
     - 89.45 degrees; 82.67 degrees
   * - model
     - codes of 1000 draws; held-code yield within 85 to 95 degrees
     - 8 to 11; 2.2 %

The x+ pair now stays in saturation at the ``z`` crest (it was 68 mV below). The held-code phase
cooled from 125 C to -40 C misses the 85 degree limit on transistors and in the model, and stands
in ``signoff/pending`` as ``crossing_held_code``; the landing code stands as
``crossing_range_spare``.

Tracking mode
-------------

With the tracking mode built and the squarer's neutralization units changed, fast_hot_low and
fast_cold_low were run again in the command form of ``make crossings`` (``--out
build/crossings6/BENCH_CROSSING``), and only the benches below. The model finds, for each of its
1000 draws and at each of -40, 0, 40, 85 and 125 C, the code that tracking rests on and the code
above it that tracking probes, and judges the phase at both.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - crossing
     - value
   * - tuning
     - phase at the landing code; held there, die at -40 C
     - fast_hot_low
     - 89.46 degrees (code 9); 82.69 degrees
   * - model
     - code held from 125 C: draws within 85 to 95 degrees, worst draw
     - fast_hot_low
     - 1.9 %, 81.97 degrees
   * - model
     - ``track`` high: draws within 85 to 95 degrees (88 to 92), worst draw, codes
     - fast_hot_low
     - 100 % (96 %), 92.50 degrees, codes 8 to 15
   * - model
     - ``track`` high: codes on which tracking can rest, most in any draw
     - fast_hot_low
     - 1
   * - cal
     - code, phase, THD, ripple on ``vcm``
     - fast_cold_low
     - 14, 89.39 degrees, 2.02 %, 0.179 mV

At -40 C the model's draws rest on codes near 14, and the cal run at fast_cold_low lands on
code 14 with 89.39 degrees, which is where tracking takes a part calibrated at 125 C. Before the
squarer's ``inn`` unit grew from 2 to 2.4 um that run gave 0.202 mV of ripple on ``vcm``, over
the row of 0.2 mV. Its THD of 2.02 % is over the 2 % budget and stands in ``signoff/pending`` as
``crossing_thd_budget`` (design notes). With ``track`` low the held code still reads 82.69
degrees at -40 C, which stays in ``signoff/pending`` as ``crossing_held_code``.

The 60-degree target
--------------------

The 60-degree calibration, the series switch of the switched capacitor units and the detector at
60 degrees were run once at fast_hot_low with
``signoff sim crossings/crossings.toml cal60 switch detector60 --corner fast_hot_low --samples 0``
(``apf`` extracted, the cal bench at ``xtrtol=2`` with the strobe grid), and ``make crossings``
now runs them there too. Slow and cold is the locked corner slow_cold, where the sign-off run
itself calibrates to 60 degrees and runs the switch bench.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - crossing
     - value
   * - cal60
     - code, phase, gain, THD, calibration time, strobes against ``filt - ref``
     - fast_hot_low
     - 8, 60.19 degrees, +0.06 dB, 0.47 %, 124.0 us, none wrong of 6
   * - switch
     - R_on x C of one unit at the 0.85 V trough, overdrive
     - fast_hot_low
     - 0.52 ns, 569 mV
   * - detector60
     - zero of the detector, ``cmp`` at 58 and 62 degrees
     - fast_hot_low
     - 60.51 degrees, 1 and 0
   * - switch
     - R_on x C of one unit at the 0.85 V trough, lowest overdrive
     - slow_cold
     - 1.12 ns, 204 mV (CI run of commit bf822e1)
   * - cal60
     - code, phase, gain, THD
     - slow_cold
     - 35, 59.86 degrees, +0.04 dB, 0.33 % (CI run of commit bf822e1)

At fast_hot_low the 60-degree search lands on code 8, one code below the 90-degree landing there
(code 9), because the seven units give about 1.70 C rather than 1.732 C. That is 6 codes above
code 2 against 8 to spare, and it adds to ``crossing_range_spare`` in ``signoff/pending``. The
lowest overdrive of the series switch at the ``vin`` trough is at slow_cold.

The multiphase reference
------------------------

The buffer between the sections and the multiphase reference at held codes were run once at the
crossings with the same command form,
``signoff sim crossings/crossings.toml buffer --corner CROSSING -j 1 --out build/crossings/buffer_CROSSING``
and the same for ``held_multi`` (``apf``, ``apf_a`` and ``apf_b`` extracted, the buffer and the
other cells on the schematic), and ``make crossings`` now runs both benches there. The buffer bench
drives the buffer from ``apf_a`` with ``vin`` through 1 kOhm and loads it with ``apf_b``; its
offset row takes eight mismatch samples at the crossing. ``held_multi`` sets both sections to 90
degrees at the codes of its own AC search and adds the fast and cold case at low supply
(fast_cold_low), where one section's THD is highest.

.. list-table::
   :header-rows: 1
   :widths: 22 20 12 12 12 12 12

   * - figure
     - limit
     - slow_cold
     - fast_hot_low
     - slow_passives_low
     - fast_passives_high
     - fast_cold_low
   * - buffer lag into B's input at 90 degrees, degrees
     - at most 3, within 1.470 to 2.470
     - 2.196
     - 1.945
     - 1.705
     - 2.369
     - not run
   * - buffer lag at 60 degrees, degrees
     - at most 3, within 1.522 to 2.522
     - 2.254
     - 1.981
     - 1.742
     - 2.440
     - not run
   * - buffer output impedance at 2 MHz, Ohm
     - at most 150
     - 68.4
     - 102.6
     - 71.9
     - 77.1
     - not run
   * - phase margin of the buffer's loop, the worse target, degrees
     - at least 60
     - 81.2
     - 66.9
     - 65.8
     - 82.3
     - not run
   * - THD that the buffer adds at 150 mV, %
     - at most 0.3
     - 0.057
     - 0.041
     - 0.036
     - 0.059
     - not run
   * - buffer input offset, sigma of 8 samples, mV
     - at most 5
     - 1.16
     - 1.07
     - 1.12
     - 1.12
     - not run
   * - buffer supply current with the signal, uA
     - at most 60 at tt (recorded here)
     - 39.9
     - 53.0
     - 57.6
     - 36.6
     - not run
   * - PSRR of ``vout_b`` at 1 MHz, dB
     - at least 26
     - 45.5
     - 41.1
     - 51.0
     - 43.4
     - 45.2
   * - THD of ``vout_b`` at 150 mV, %
     - at most 3
     - 0.74
     - 0.80
     - 0.74
     - 0.76
     - 2.50
   * - THD of ``vout_a`` at 150 mV, %
     - recorded
     - 0.64
     - 0.71
     - 0.65
     - 0.64
     - 2.01
   * - codes of A and B from the AC search
     - recorded
     - 32, 33
     - 7, 7
     - 7, 7
     - 30, 31
     - 7, 7

Every row of both benches is met at every crossing. The highest THD of ``vout_b`` is 2.50 % at ff,
1.62 V and -40 C with res and cap low, where one section read 2.02 % in its cal run of release 4: the second harmonic of the
two sections adds.

Corner runs of the multiphase reference
---------------------------------------

CI calibrates the multiphase reference on transistors with A at 60 and B at 90 degrees at tt and
with both at 90 at slow_hot. ``make multiphase-corners`` calibrates it at every other corner and
target pair, once and outside CI, with one call a corner of the form
``signoff sim signoff/bhira_phase.toml cal_multi --corner CORNER --samples 0 --at targets=PAIRS -j 4 --out build/multiphase/CORNER``
(``apf``, ``apf_a`` and ``apf_b`` extracted, the other cells on the schematic, both searches
co-simulated), and then ``python3 scripts/multiphase_corners.py`` on the four folders, which judges
every run against its own pair of targets: the phase of ``vout_a`` within A's target +/- 5 degrees,
of ``vout_b`` against ``vout_a`` within B's, of ``vout_b`` against ``vin`` within the sum, both gains
within 0 +/- 1 dB, THD of ``vout_b`` at most 3 %, ripple on ``vcm`` at most 0.2 mV, calibration
within 150 us and no ``cal_error``. The pair A/B gives A's target and then B's. The table is the
script's output for the run made on the netlists of commit 7cac66a (the design of this release; the
commits after it change no netlist).

========= ===== ====== ====== ============ ============ ============ =========== ========= =============== ========= ==============================
corner    a/b   code a code b vout_a (deg) b vs a (deg) vout_b (deg) gain b (dB) THD b (%) vcm ripple (mV) time (us) verdict
========= ===== ====== ====== ============ ============ ============ =========== ========= =============== ========= ==============================
tt        60/60 18     18     59.90        59.85        119.75       0.05        0.62      0.166           124.0     met
tt        90/60 21     18     90.12        59.72        149.84       0.11        0.71      0.163           124.0     met
tt        90/90 21     21     90.11        90.07        180.18       0.20        0.72      0.157           124.0     met
slow_hot  60/60 40     39     60.32        59.77        120.09       -0.09       0.27      0.142           124.0     met
slow_hot  60/90 40     46     60.32        90.28        150.59       -0.07       0.16      0.135           124.0     met
slow_hot  90/60 46     40     90.48        60.03        150.51       -0.08       0.28      0.133           124.0     met
slow_cold 60/60 35     34     60.22        59.51        119.73       0.02        0.56      0.129           124.0     met
slow_cold 60/90 35     39     60.22        90.23        150.45       0.12        0.76      0.164           124.0     met
slow_cold 90/60 39     35     90.36        59.80        150.17       0.10        0.65      0.169           124.0     met
slow_cold 90/90 38     40     89.92        90.51        180.43       0.20        0.66      0.165           124.0     met
fast_cold 60/60 12     11     60.22        59.16        119.38       0.03        1.38      0.207           124.0     missed: vcm_ripple_mv 0.20678
fast_cold 60/90 12     13     60.22        89.36        149.58       0.12        2.44      0.191           124.0     met
fast_cold 90/60 13     12     88.98        60.00        148.98       0.09        2.08      0.201           124.0     missed: vcm_ripple_mv 0.201039
fast_cold 90/90 13     14     88.98        90.21        179.19       0.18        2.28      0.191           124.0     met
========= ===== ====== ====== ============ ============ ============ =========== ========= =============== ========= ==============================

Every run calibrates within its limits but two, whose ripple on ``vcm`` after calibration at
fast_cold reads 0.207 mV (both at 60 degrees) and 0.201 mV (A at 90 and B at 60) against 0.2 mV.
They stand in ``signoff/pending`` as ``multiphase_vcm_ripple``. B lands within one code of A at
every corner when both have the same target, and 2 to 6 codes apart when the targets differ, as
one section does between its two targets. The highest THD of ``vout_b`` is 2.44 % at fast_cold with
A at 60 and B at 90 degrees. The fast_cold runs took about 25 minutes each on one thread with
three other runs on the machine, which is why CI leaves them out.
