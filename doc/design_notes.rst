Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix that was kept.
Figures are from the schematic unless an entry says extracted.

Allpass core and DAC
--------------------

Source degeneration widened the calibrating-current spread
   res_high_po degeneration in each leg of the gm pairs was tried first. The resistor corner goes
   high together with the capacitor corner at slow_hot, and its temperature coefficient is
   positive, so the current needed for 90 degrees spread 3.5 to 6 times from fast_cold to
   slow_hot, against the 4.5 times of the DAC. Fix: plain nfet_01v8_lvt pairs at W/L near 1 with
   no resistor, folded into PMOS cascodes so that no PMOS diode sits above a pair. The corners
   then land between codes 8 and 53.

Narrow pairs met THD at fast_cold but not the range at slow_hot
   With pairs at W/L 0.85 to 0.92 the THD at fast_cold met 2 %, but slow_hot needed more than code
   63, because at ss and 125 C the pairs are deep in strong inversion and their gm grows slowly
   with current. Fix: W/L 1.0 with the tails at 1.1 times their share of I_B. fast_cold THD is
   then 2.3 % (the budget is 2 %, the limit 3 %).

Narrow tails collapsed at the signal troughs
   Tails sized for area left saturation at the troughs of vin and z, which raised the fitted gm
   and the THD (2.9 %). Fix: wide tails (W 45 and 83 um at L 1 um). slow_hot then landed near
   code 59 instead of 48, so the tail and source ratios were raised by 1.1 to bring it back to 53.

Cascode bias diode starved at slow_hot
   The PMOS cascode bias diode at W 1 um, L 3 um could not carry a quarter of I_B at slow_hot, so
   its gate fell to 0.1 V and the cascodes lost headroom. Fix: W 2 um, L 2 um.

Phase drifted at a held code
   With a fixed reference the phase at the code found at 27 C read 80.3 degrees at 125 C and 97.4
   degrees at -40 C (tuning bench, schematic), because gm at a fixed current falls with mobility.
   Fix: the reference is PTAT (5 uA x T / 300.15 K). The DAC then covers only the process and
   capacitor spread, and the corners land on codes 13 to 46 on the extracted layout.

Plain pairs could not meet THD and tail headroom together
   This was the third attempt on the THD budget and the headroom rows, after resistor degeneration
   and plain pairs at W/L near 1 in the first release. With the PTAT reference the DAC has codes to
   spare, so some widening of the current spread can be paid for. Each transconductor now has a
   tail on each source and a res_high_po resistor between the sources (gm R/2 near 0.4), which
   carries no DC and lowers the overdrive that the pair needs. The spread in codes grew by about
   1.4 times. The tails went from 50 mV to 115 mV above saturation at slow_hot (headroom, extracted)
   and THD at fast_cold from 2.26 % to about 2 %. More resistance met 2 % but pushed slow_hot past
   code 53, so the budget is held at the edge.

Doubled tails doubled their current
   The tails were widened for a lower Vdsat without widening the reference diode, so they carried
   twice their share of I_B and the folds starved. Fix: the reference diode and the bias sinks are
   widened with them.

One-diode cascode bias bottomed out at slow_hot
   A regular PMOS diode biasing regular PMOS cascodes pulled its gate to 0.11 V at slow_hot, and
   the sources kept 35 mV at fast_cold. Fix, while cascodes were used: lvt cascodes under a
   regular-threshold diode, whose threshold step of 0.4 to 0.5 V holds the sources above
   saturation at every corner.

Cascoded folds cost supply rejection
   The source on z cannot be cascoded at the z crest at 1.62 V, while the fold source on the other
   leg was. Supply ripple then reached z through the output conductance of one source only, and
   PSRR fell to 34.9 dB at tt and 30.2 dB at slow_hot (psrr, schematic). Fix: no cascodes. Each
   fold source drives its mirror diode directly, so both sources see vdd against a node near 1 V
   and their ripple currents cancel at z. PSRR is 41 to 49 dB on the extracted layout. THD at
   fast_cold rose by about 0.2 %, and the fold cascode headroom row went with the cascodes.

Mirrors set the noise
   With W 4 um, L 2 um mirrors the input-referred noise read 201.8 uVrms (noise, schematic), with
   each mirror device near 79 uVrms, half of it flicker. Flicker current noise at a fixed current
   goes as 1/L squared, and thermal noise as the square root of W/L. Fix: mirrors and PMOS sources
   at L 4 um, mirrors at W/L 1, and the fold sources at 1.05 times the tail rather than 1.24. The
   noise is 159 uVrms on the schematic and 163 uVrms extracted.

x+ copy out of saturation at fast and hot at low supply
   At ff, 1.62 V and 125 C (a crossing, not a corner) the x+ pair's ``z``-gated device drains into
   its mirror diode and left saturation at the ``z`` crest, 68 mV below. Three attempts, on the
   schematic at the bias current that the extracted block needs for 90 degrees. A mirror of W/L
   2/6 lifted the diode node and fixed the pair, but left the x+ fold source 57 mV above
   saturation at slow_hot (the row asks 100). Regular-threshold x+ pair devices kept the pair
   24 mV above saturation but pulled the x+ tails to 63 mV at slow_hot and 94 mV at slow_cold.
   Kept: the x+ sources twice as wide (W/L 62.8/4) on a bias diode of their own, so they carry the
   same current at 0.7 times the overdrive, with a mirror of W/L 2/4. The pair is 37 mV above
   saturation at the crossing and the x+ sources 185 mV at slow_hot in the scratch decks (a mirror
   of 2/6 with the wide sources left 27 mV at slow_hot, 2/5 left 97 mV). On the extracted block the
   headroom bench reads the pair 68 mV above saturation at the crossing and 140 mV or more at the
   four corners (own row ``xp_pair_headroom``), and every source at least 141 mV at slow_hot.

Codes near the bottom at the hot crossings
   At ff and at ss with res and cap low, both at 1.62 V and 125 C, the search lands on code 9, 7
   codes above code 2, where the tuning range asks for 8 to spare after mismatch. The bias diode
   that takes I_B sets where every corner lands, so three widths were run on the extracted block
   (loop bench at the crossings, model bench at the corners). At 76 um (kept) the crossings land
   on 9 and slow_hot's draws reach 53. At 81.2 um the crossings land on 11 and 12, but slow_hot
   lands on 53 and its draws reach 56. At 78.56 um the crossings land on 10 and 11, with draws
   down to 9 at fast and hot, and slow_hot's draws reach 55. The LSB at slow_hot is only 0.25
   degree, so mismatch spreads its landing over eight codes, while the hot crossings need a third
   less current than fast_cold. No width keeps 8 codes at both ends once mismatch is counted, and
   76 um keeps them at the four corners.

Resistor width the kit cannot draw
   res_high_po at w=1 has no device generator, and LVS compares resistor sizes. Fix: w 0.69 um with
   the length that keeps the resistance.

Edge capacitance of the capacitor units
   Magic extracts 44 fF of edge capacitance on each capacitor unit, which the model leaves out, and
   z carries about 60 fF of wiring. The drawn block needed 10 to 20 % more bias than the schematic,
   and slow_hot landed near code 57. Fix: units of 21.3 um, which bring the extracted codes back to
   those of the schematic.

Phase detector
--------------

StrongARM offset depended on history
   A NAND SR latch loaded the comparator's output nodes directly, and the gate about to switch
   added Miller capacitance to one side only, which gave an offset of -17 mV with no mismatch.
   Fix: two equal inverters buffer the outputs, and a NOR latch follows them.

StrongARM regeneration resolved by the time step
   The latch regenerated in about 1 ns on a few femtofarads, and a 0.5 to 1 ns step flipped the
   decision with 20 mV at the inputs. Fix: 20 fF MIM loads on the outputs and a weaker tail, so
   the decision holds with the default truncation control.

StrongARM offset of 2.2 mV sigma
   A 6 um2 input pair dominated the offset over eight mismatch samples. Fix: a 12 um2 pair and
   W 2 um latch devices, 1.3 mV sigma at every corner.

Unequal XOR output edges
   A logic-sized output PMOS gave 700 Ohm up against 420 Ohm down, which moved the filter mean by
   0.6 mV (0.06 degree). Fix: the output PMOS widened to W 8 um.

Filter ripple against residue
   With two real RC poles the ripple falls as 1/(tau1 tau2) while the residue after a code step
   grows with tau, and res and cap high make the sections 27 % slower (5 % more at 125 C from the
   resistor's temperature coefficient). Three lengths were run (filter_step and detector benches,
   schematic). Sections of 2.0 us leave a residue of 5.10 % at slow_hot and 3.64 % at slow_cold
   with 0.95 mV p-p of ripple at tt. Sections of 1.5 us leave 1.42 % and 0.89 % with 1.6 mV.
   Sections of 1.2 us meet the 0.5 % budget (0.39 % and 0.22 %) with 2.5 mV, but the
   specification asks for sections of about 2 us. Kept: 1.5 us, so the residue row stays unmet.
   The model prints what each costs in phase at every corner (``residue_deg`` and
   ``ripple_deg``), and both stay below a few tenths of a degree.

Second capacitor sized for too much gate
   C2 was first sized for 60 fF of comparator input, but an idle StrongARM input is 20 fF, so the
   second section came out fast. Fix: C2 of 0.72 pF with 10 fF of wire and 20 fF of gate.

Squarer offset of 6.3 mV sigma
   The 2 um2 lvt input pair (Avt near 5.5 mV um against 3.4 mV um for nfet_01v8) and an lvt second
   stage behind a preamp gain of about 6 gave 7.5 mV sigma on the input squarer over eight
   samples. Fix: a regular nfet_01v8 pair of 10.5 um2 and a regular second stage of 8 um2, about
   1.5 mV sigma over 120 draws of a scratch bench.

Squarer input capacitance grew with the pair
   The larger pair loaded ``vout`` with its area and with Miller multiplication of its gate-drain
   capacitance. Fix: cascodes with their gates at ``vdd`` above the pair, and 6 fF MIM
   neutralization capacitors from each input to the opposite preamp output. The load on
   ``vout`` is about 29 fF at 150 mV.

Bulk tied to the sources moved vcm
   A pair in its own p-well with the bulk on the sources took 6 fF off ``vout``, but the ``vcm``
   gate then followed the tail through its gate-bulk capacitance, 0.266 mV of ripple at tt. The
   kit's pw2dn diode also stopped the transient with a time step too small. Fix: the bulk stays
   on ``vss``.

Squarer output edges kicked its bias
   Each output edge moved ``nbias`` by 25 mV, and the preamp tail passed it on to ``vcm``, 0.41 mV
   of ripple. Fix: a 100 kOhm res_high_po and a 0.8 pF MOS capacitor filter the preamp tail
   gate.

Fixed-seed sigma moved with the netlist
   Eight fixed-seed samples gave 1.19 to 2.29 mV sigma for one pair size as devices were added,
   because each added device shifts the draws. The pair is sized from the population figure of
   120 draws, and the eight-sample rows are what signoff judges.

A filter on vcm for the allpass was not kept
   A 20 kOhm and 4 pF filter between the ``vcm`` pin and the allpass was tried against the ripple
   on ``vcm``. The pin ripple at fast_cold fell only from 0.227 to 0.216 mV, because the squarer
   inputs inject most of it, and the filter resistor added 5 uVrms of noise. It was removed.

Ripple on vcm past its row after the x+ change
   The wider x+ sources lengthened the wiring on ``z`` in the drawing, so every corner landed one
   code higher, and at fast_cold (code 14) the ripple on ``vcm`` after calibration rose from 0.198
   to 0.205 mV against 0.2 mV. With both squarers' ``inn`` held on an ideal source the ripple was
   0.152 mV, so the squarers still injected a quarter of it. Fix: the neutralization capacitors of
   the squarer from MIM units of 1.6 um to 2 um (about 6 to 9 fF), which gave 0.180 mV in a
   scratch deck at fast_cold at the same code. Units of 1.8, 2.2 and 2.4 um gave 0.194, 0.165 and
   0.158 mV; 2 um was kept as the smallest step with a tenth of the limit to spare.

THD and ripple on vcm at fast and cold at low supply
   The cal run at ff, 1.62 V, -40 C with the passives low, added to show where tracking rests,
   gave 0.202 mV of ripple on ``vcm`` (row 0.2 mV) and 2.02 % THD (budget 2 %). Both come partly
   from the charge that the squarer input gates draw as their tails follow the signal, on ``vcm``
   for ``inn`` and on ``vout`` for the output squarer's ``inp``. Fix for the ripple: the
   neutralization unit on ``inn`` from 2 to 2.4 um, which gave 0.179 mV there, 0.150 mV at
   fast_cold and 0.156 mV at slow_cold; 2.8 um on both gates overshot (0.236 mV at slow_cold). The
   THD was not mended. Larger units on ``inp`` lower it, 2.008, 1.996 and 1.981 % with 2.4, 2.8
   and 3.2 um, but the preamp outputs sit on resistors from ``vdd`` and carry the supply ripple
   onto ``vout`` through that unit, and PSRR at slow_hot fell to 39.99, 39.82 and 39.68 dB against
   the specification's stretch of 40 dB (40.13 dB with 2 um). Most of the THD is the allpass's own
   gm law at 150 mV (1.92 % at fast_cold), so ``inp`` keeps 2 um and the crossing stands in
   ``signoff/pending`` (``crossing_thd_budget``). Figures from cal and psrr benches with ``apf``
   extracted.

One divider ratio cannot centre every corner
   The LSB of phase at the landing code runs from 0.28 degree at slow_hot to 1.21 degrees at
   fast_cold, and the harmonic bias from 0.01 to 0.47 degree (tuning, apf extracted), below the
   0.4 to 0.9 degree that the review estimated. The divider is set to the mean over the corners,
   0.56 degree above 90, so fast_cold lands 0.92 degree low. Centring fast_cold as well would put
   its phase warmed to 125 C at a held code above 95 degrees.

The landing moves with the squarer's load on vout
   With an intermediate squarer, tt calibrated at code 21 to 89.79 degrees; with the next it read
   90.13 degrees at the same code. The divider ratio is derived from the tuning and detector
   benches, and must be derived again whenever the allpass or the squarer input changes.

Search logic
------------

A late input ended the search at a wrong code
   Decisions taken before ``vin`` was valid followed the idle XOR, which sits at a rail, so the
   first trial bits were decided on nothing and the search ended far from 90 degrees with
   ``done`` high and no flag (code 7, 60.7 degrees at slow_hot in the first release). Fix: the
   squarer outputs reach the logic, which decides only when both toggled in the period and in the
   one before. A first version required this period and the one before to match the toggling
   request bit, but a squarer that stops keeps its copy of the bit, which matches every other
   period, so a stale match and one live period let the logic decide a few microseconds after
   the input started. A period now counts as active only when it matches after a match, and a
   decision needs two active periods.

A held code left 85 degrees at fast and hot at low supply
   Calibrated at ff, 1.62 V and 125 C with the passives low and cooled to -40 C with the code
   held, the phase read 82.67 degrees (tuning bench at the crossing, ``apf`` extracted), and the
   model's draws stayed within 85 to 95 degrees in only 2.2 % of cases there. The PTAT reference
   over-compensates at ff and under-compensates at ss, so no slope of ``iref`` holds both. Fix:
   a tracking mode. With ``track`` high the detector keeps running after ``done`` and the code
   steps by one LSB after four agreeing decisions, with steps up held off for 60 decisions after
   a step down so that the code does not alternate between two codes. The hold mode is kept for
   parts whose die stays near its calibration temperature.

A probe left in place when tracking stopped
   The first tracking logic kept whatever code it held when ``track`` fell, which could be the
   code above the resting one, tried for four periods and read above the trip point; warmed at
   fast_cold it would then sit 1.5 to 1.8 degrees higher than the resting code. Fix: a code
   stepped up stays marked as a probe until a decision reads below there, and a probe goes back
   to the code below when tracking stops. The same logic had also ended tracking for good at code
   0 or 63, which the model did not follow; tracking now goes on at a rail with ``cal_error`` high.

Code register started unreset under co-simulation
   With the code register reset to 100000 in the usual way, Verilator started it at 000000 and,
   with `en` rising before the first clock edge, the search ended at 31. Fix: code bit 5 is
   stored inverted, so the all-zero state of every register is the reset state. The asynchronous
   reset and the load on every clock edge while `en` is low are kept.

vlnggen left a stale library after a failed build
   `ngspice vlnggen` exits 0 when Verilator fails and leaves the old library in place. Fix: the
   Makefile deletes the library before the build and tests for it afterwards.

Benches
-------

DC sweeps fell back on gmin stepping at every point
   Under the sign-off settings (HSPICE compatibility), a DC sweep of the allpass with the output
   squarer on ``z`` restarted from gmin stepping at every point whenever the squarer sat at its
   threshold, which took 25 to 60 s a code at slow_hot and fast_cold against 4 s at tt. The
   squarer offsets were measured the same way and took 80 s a draw at fast_cold. Fix: the model
   simulates the squarer's load on ``z`` on its own source at the operating point (one op and one
   AC run) and adds it to the allpass's admittance, and finds each squarer's offset on a slow
   ramp up and down in a transient.

Temperature of a held-code run fell back to the corner's
   In the tuning bench, `set temp` before `reset` was undone by the reset, which reloads the
   corner temperature, so the held-code phase read the same at 125 C and -40 C. Fix:
   `option temp` after the reset.

Trigonometry in degrees
   With `set units=degrees` ngspice also takes the arguments of `cos` and `sin` in degrees, so
   the projection on the 2 MHz tone read a phase near zero. Fix: the phase is taken in radians
   and converted.

Comparison in a `let`
   `let x = a > 0.9` in a control block redirected output to a file named 0.9. Fix: levels are
   divided by the supply in B sources and crossings are measured at 0.5, and comparisons use
   `gt`.

Bench searches landed below the calibration
   The tuning, loop and headroom benches kept the last code whose fitted phase was at or below 90
   degrees, while the centred detector trips at an edge phase of 90.56 degrees, so they held a
   code one or two below the one a cal run lands on (20, 44 and 38 against 21, 46 and 39 at tt,
   slow_hot and slow_cold). The held-code rows then judged a code that calibration never sets.
   Fix: the three searches compare the edge phase of ``vin`` and ``vout`` through ``vcm`` with
   180 x 0.50311 degrees, and now land on the cal bench's codes.

Held-code figures came out empty
   A vector made with ``let`` after an analysis belongs to that analysis's plot, and after the
   next ``tran`` or ``linearize`` it reads as missing. Fix: every vector carried across analyses
   in the tuning bench is made before the first analysis, in the constant plot.

Vectors lost between analyses
   Vectors made with `let` in a control block are attached to the current plot, and a result
   kept across several transients read as missing. Fix: results carried from run to run are
   kept in control variables (`set`).

Floating copies of inner nodes
   Controlled sources that copied inner nodes of the apf (xapf.tail1 on an element line) created
   new floating nodes, and the operating point failed. Fix: the headroom bench reads inner node
   voltages as vectors in the control block.

Layout
------

Wires landed at twice their coordinates
   Magic's ``box values`` reads bare numbers in units of 0.01 um but reports them in 0.005 um, so
   the first drawing placed every wire at twice its coordinates. Fix: every coordinate is given in
   internal units with the ``i`` suffix.

Generated devices read at the wrong scale
   The device cells that the generators save carry no ``magscale`` line, so their numbers are in
   0.01 um, and reading them as 0.005 um stacked the devices on each other. Fix: the script reads
   the ``magscale`` line of each saved cell.

Instances placed inside a device
   Loading a generated device to save it made it the edit cell, so later instances went into the
   device and Magic reported a circular structure. Fix: devices are saved with ``writeall force``
   without being loaded.

Capacitor plates of the array left apart
   The generator's array keeps each unit's bottom plate separate, and its own bottom-plate strap
   runs on metal 4 beside the top-plate straps. Fix: ``bconnect 0``, metal 3 painted over the whole
   array to join the bottom plates on ``vin``, and a metal 4 bar above the array joining the top
   plates on ``z``.

Phase target
------------

Fixed capacitor units sized by the plan were too large once extracted
   The four fixed units were first shrunk by 1 % in area (21.2 um), so that C x sqrt(1 + C*/C) at
   slow_hot would keep its built value with the disabled switched units at ``z``. Extracted, the
   switches' junctions and the plate wiring add to C as well as to C*, and the product came out
   1.3 % above the built value. Fix: 21.04 um (2.4 % less area), which keeps it within 0.1 %
   (4.465 against 4.469 pF at code 47, slow_hot, ``apf`` extracted). Seven units then give
   about 1.70 C rather than 1.732 C, so a 60-degree landing sits about 2.4 % lower in gm than
   the 90-degree one at the same corner.

The off switches carried supply ripple into ``z``
   With the three series switches off at 90 degrees, their gate node followed ``vdd`` at 95 % at
   1 MHz (one long pull-up of about 450 kOhm against some 50 fF), and the gate overlap passed the
   ripple to the plates and on to ``z``. PSRR at slow_hot fell from 40.13 to 39.83 dB, below the
   specification's 40 dB stretch (``psrr``, ``apf`` extracted). Fix: four pull-ups in series
   (about 2 MOhm; the kit has no bin for a single pfet of that length) and a 2 pF nfet capacitor
   on the gate node, a pole near 40 kHz. PSRR at slow_hot is then 40.23 dB.

A second set of XOR stacks moved the 90-degree detector
   The XNOR for 60 degrees was first built as a second set of input stacks with the pull-up and
   pull-down exchanged. It doubled the gate load on both inputs and their complements, and the
   90-degree zero moved by about -0.1 degree at the slow corners. Fix: the sense is applied after
   the enable NOR, by a copy of that NOR on the inverted XNOR node and a pair of transmission
   gates in front of the driver. A delay that is equal on both edges does not move the duty, and
   the 90-degree zero moves by at most 0.014 degree at any corner on a bench that runs the old
   and new cells side by side.

Transmission gates in the reference ladder were too weak
   The first tap select put a transmission gate in series with each ladder's first resistor, with
   a matching one on the ``filt`` side. At slow_cold near 0.9 V it measured about 100 kOhm, half of
   the 200 kOhm Thevenin resistance. Fix: two complete dividers, each switched at its rail ends
   (about 265 Ohm on), and the one that is off floats on ``half`` with no current.

The analog cells followed ``target`` while the logic held it
   ``sel``, ``sense`` and ``tap`` first came straight from the pin while the logic took the target
   at the start of a calibration. With ``track`` high, a change of ``target`` after ``done`` made
   every decision read with the wrong sense, and the code walked to a rail (from code 30 at 90
   to 60 degrees, up to code 63 in 528 us, 69.4 degrees). Fix: ``bhira_sar`` drives
   ``target_held`` to the analog cells and decides with the same signal. It follows the pin until
   ``en`` has passed the first synchronizer flop and is then frozen until ``en`` falls.

The 60-degree tap landed high and left the held code at fast_cold past 65 degrees
   The 60-degree divider was first set to 0.66394, the 0.56 degree of the 90-degree tap scaled by
   0.50/0.57, which trips at 60.49 degrees. The cal60 runs then landed 0.20 to 0.27 degree above
   60 at tt and the slow corners, and in the model at fast_cold, warmed to 125 C with the code held,
   7 of 1000 draws read above 65 degrees (worst 65.18, row ``model_held_yield60`` at 99.3 %),
   because the PTAT reference over-compensates at ff as it does at 90 degrees. Fix: 0.66533, which
   trips at 60.24 degrees; the model at fast_cold then keeps every draw within 55 to 65 degrees with
   the code held (worst 64.99 degrees, ``signoff sim ... model --corner fast_cold``, ``apf``
   extracted), and its worst calibrated draw reads 58.58 degrees.

Multiphase reference
--------------------

A buffer with one class-A output stage lagged 3 degrees
   The first ``phase_buffer`` had a PMOS drive and a fixed NMOS sink at 45 uA with a Miller
   capacitor of 0.29 pF. Its lag into the second section's input read 2.42 to 3.00 degrees (3.00 at
   slow_cold) with a loop crossover of only 36 to 42 MHz, because the extracted input of ``apf`` is
   about 0.58 pF parallel to 16 kOhm at high frequency rather than the light load of a bare
   capacitor's far plate, and the output pole sat near 60 to 80 MHz with 370 uS. Fix: the sink's
   gate is coupled to the first stage through 0.52 pF, so both output devices give gm at 2 MHz.
   The lag is then 1.83 to 2.20 degrees at 90 degrees over the corners (buffer bench).

The nulling resistor of 2.4 kOhm left 54 degrees of margin
   With the compensation zero near the right half plane the buffer's loop had 53.6 degrees of
   phase margin at fast_cold. Fix: 10 kOhm, which moves the zero into the left half plane near the
   output pole (66.9 degrees at fast_cold).

The buffer's mirrors ran at 16 to 1 instead of 12 to 1
   NMOS mirrors at L 0.5 um with the sink at 1.0 V and the diode at 0.67 V gave 55 uA at tt,
   through drain-induced barrier lowering. Longer mirrors (L 1 um) raised the sink's gate
   capacitance to 240 fF, which weakened the coupling, raised the lag to 2.44 degrees and cut the
   margin to 55 degrees at fast_cold. Fix: L 0.5 um kept, with a sink ratio of 9 (45 uA at tt).

Offset of the buffer set by its mirror load
   A 3 um2 PMOS mirror load gave 3.67 mV sigma over eight samples, and a larger input pair
   (40 x 2 um) alone lowered it only to 3.23 mV while adding gate at A's ``z``. Fix: a 6/2 load,
   1.85 mV sigma. The lower mirror pole took the margin to 59 degrees at fast_cold, which a Miller
   capacitor of 12 x 12 um and the 10 kOhm resistor brought back to 66.9 degrees, and the lag at tt
   rose from 1.69 to 1.98 degrees.

The buffer bench reread its deck at every search step
   ``alterparam`` with ``reset`` at each step of the bench's code search took 19 to 20 s a run,
   because each reset reads the deck again. Fix: the code and the target are set by ``alter`` on
   DC sources, and the transient is 3 us at a 2 ns step, whose lag agrees with a 1 ns, six-cycle
   run to 0.0003 degree (8 s a run).

A's capacitor paid for half of the cascade's load
   ``apf_a`` was first drawn with units 0.4 % smaller in area than ``apf``'s, for the 27 fF of the
   buffer's input at A's ``z``. B's input squarer adds about 32 fF more (58 to 68 fF in all over the
   corners in the model), and the model's draws of A at slow_hot with both sections at 90 degrees reached code 54
   against 53. Fix: units of 20.92 um, 1.1 % smaller in area, after which A's draws reach code 52
   there and B's 52 (model at slow_hot, ``signoff sim signoff/bhira_phase.toml model --corner
   slow_hot``).

The drifts of two held sections add in ``vout_b``
   With both codes held from calibration while the die moves over -40 to 125 C, each section
   drifts as one section does (at slow_hot up to about +5 degrees when cooled), and the drifts add
   in ``vout_b`` against ``vin``: at slow_hot only 1.3 % of the model's draws (CI run of commit
   8012534) stay within 180 +/- 5 degrees with both at 90, 64.7 % with both at 60, and 18.2 % and 19.8 % with mixed targets,
   while each section alone stays within its own target +/- 5 degrees in every draw but a few. The
   PTAT reference cannot hold both at once, as for one section at the crossing ff, 1.62 V, 125 C.
   ``track`` high on both sections is the remedy, and the held-code rows of ``vout_b`` stand in
   ``signoff/pending``.

B's code differs from A's by several codes when the targets differ
   With A at 60 and B at 90 degrees, or the other way round, the sections land 2 to 8 codes apart,
   as one section does between its two targets (three codes at tt and six at slow_hot), because the
   seven units give about 1.70 C against the 1.732 C of an exact 60-degree step. The rule that B
   lands within two codes of A is held for equal targets (rows ``model_multi_9090_code_step`` and
   ``model_multi_6060_code_step``, and ``multi90_code_difference`` on transistors), and the mixed
   pairs' difference is recorded.

The model's B lands a code high at fast_cold
   With both sections at 90 degrees at fast_cold, the model's nominal search puts A on code 14 at
   90.08 degrees and B on code 15 at 91.41 degrees against A (CI run of commit 8012534), while the
   cal run of ``make multiphase-corners`` at fast_cold lands on codes 13 and 14, at 88.98 and 90.21
   degrees. One LSB is 1.15 degrees there. The model's edge phase for B, which squares A's distorted
   output on one side and B's on the other, decides against the same trip point as one section's,
   and the harmonic bias of that pair is the likely cause; it was not traced further. The model's
   held-code yield of B against A at fast_cold (24.8 %) starts from that higher landing, so part of
   that miss may be the model's own. Agreement of the cascade with the transistors is a row at tt
   only (``model_multi_9090_agreement_ba``, 0.04 degree).

The model's buffer latched low from a cold operating point
   The model's deck of the buffer into B's input found an operating point with the buffer's output
   at 0.047 V at code 0 and 60 degrees at tt. Fix: a ``.nodeset`` of B's input and ``z`` at 1.0 V,
   and the model stops with an error when the buffer's output is more than 50 mV from ``vcm`` or its
   transfer lies outside 1 dB or 20 degrees.

``option temp`` with ``reset`` went back to the corner's temperature
   The model's cascade decks set the temperature and then reset, which restores the header's
   ``.temp``, so the first runs at -40 C were at 27 C, as the comparison with the held ``apf`` tables
   showed. Fix: the decks never reset after setting the temperature, and change the code by
   altering the code sources.

The PSRR of ``vout_b`` at slow_hot sat in a notch
   The held-code bench read 67.9 dB of PSRR at 1 MHz for ``vout_b`` at slow_hot, against 39.6 dB for
   ``vout_a`` and 44 to 46 dB for ``vout_b`` at the other corners (CI run of commit 8012534). An AC
   sweep of the same deck at the same codes gives 51.7 dB at 0.6 MHz and 50.1 dB at 1.4 MHz: the
   ripple that A puts on ``vout_a``, carried through the buffer and B, nearly cancels B's own there.
   The notch is a figure of the one frequency, not a margin. Fix: the bench's PSRR of ``vout_a`` is a
   row of its own (``multi_psrr_a``) at every corner, and the documents quote it as the figure to
   design with.

The buffer bench overstated the margin with an ideal source
   The first buffer bench drove the buffer's input from an ideal source, against the rule that
   every bench feeds a block through a real source impedance. A 20 kOhm resistor, the impedance of
   A's ``z`` near DC, cut the margin to 55.4 degrees at fast_cold, because a resistor that large
   sits on the input at the loop's crossover, where A's ``z`` is in fact near the 1 kOhm of ``vin``'s
   source through C. Fix: the bench drives the buffer from ``apf_a`` itself, on its own DAC at B's
   code, with ``vin`` through 1 kOhm and ``z`` loaded as in the reference. The margin is then 74.3
   degrees at tt and 66.2 at fast_cold, as with the ideal source, and the lag 1.97 degrees at tt
   (buffer bench, the same in the CI run of commit 8012534).
   The THD row now counts only what the buffer adds beyond the harmonics of A's ``z`` (each passed
   with the fundamental's gain and delay), 0.04 % at tt and 0.05 % at fast_cold, since A's own
   distortion reaches 1.9 % there.

The DAC's 99 unit devices set a third of every cal run's cost
   Every time point of a calibration evaluates each unit of ``cal_dac`` (99 units among the 124
   transistors of the DAC and the 288 of a section), although the units of a group share gate, source and drain and only their sum is
   seen. A first cal run of the multiphase reference at tt took 888 s on one thread, with other
   simulations on the machine. Fix: one kit
   device for each group of N units, with m=N for the current and mult=N, which the kit's models
   use to scale the threshold mismatch of a device as 1/sqrt(l w mult), the spread of a sum of N
   independent units. The operating point of the DAC is the same to every printed digit (a DC deck
   of both netlists at code 21, 10.80406 uA each), and a cal run at tt took 148 s against 210 s.
   The landing at tt moved from code 21 (89.87 degrees) to code 22 (90.54 degrees), one code either
   side of the detector's trip point, which sits 0.56 degree above 90: the two netlists order the
   solver's matrix differently, and the decision at that trial is within the time step's noise.
   The eight mismatch samples at tt then land on codes 20 to 22, 89.72 to 90.65 degrees (cal).

Testbenches
-----------

The co-simulated logic tightened the time-step control of the whole circuit
   ngspice sets trtol to 1 for the whole circuit when any XSPICE device is present, seven times
   tighter than its default. The cal bench at tt then took 18,200 accepted and 5,660 rejected time
   points in its first 40 us, 4.3 Newton iterations a point, and 400 s for the whole run on one
   thread. Fix: ``set xtrtol=2`` in every cal bench, and a source whose corners put time points on
   every strobe. The run at tt takes 250 s.

A looser time step latched decisions against tens of millivolts
   With ``xtrtol=7`` the solver stepped across the StrongARM's regeneration in 1 to 2 ns, and some
   strobes latched the wrong way: at tt with the KLU solver a strobe with ``filt`` 14.7 mV above
   ``ref`` kept its bit, and a 60-degree run latched against 65 mV. Fix: the strobe grid, a
   zero-valued PWL source with a corner every 0.2 ns from 2 to 17 ns after each ``clk`` fall
   (``benches/strobe_grid.inc``, written by ``scripts/gen_strobe_grid.py``), and a row that counts
   every strobe whose decision contradicts ``filt - ref`` by more than 10 mV.

A looser time step moved ``filt`` at the strobes
   Against a run with reltol 1e-4, the default run's ``filt - ref`` at the last four strobes at tt
   agreed within 0.36 mV. With ``xtrtol`` 3 and 7 it moved by up to 3.1 and 4.3 mV (0.3 and 0.4
   degree), enough to flip the trial at code 22, which reads 1.34 mV above the trip point, and
   ``xtrtol=7`` with the strobe grid landed on code 22 at tt and code 16 instead of 14 at
   fast_cold. With ``xtrtol=2`` it moved by at most 1.6 mV, and every corner keeps its code.
   The KLU solver ran 25 % faster with ``xtrtol=2`` but landed slow_hot on code 46 instead of 47,
   solver bypass raised the ripple on ``vcm`` by 4 %, and a 10 ns maximum step moved the codes at
   tt and slow_hot; none of them was kept.

Peak-to-peak ripple on ``vcm`` read numerical spikes
   The ripple on ``vcm`` was the largest minus the smallest sample over twelve cycles after
   ``done``. It moved with the time-step control (0.130 mV at tt by default, 0.150 with
   ``xtrtol=2``, 0.172 with 7), while every harmonic below 20 MHz agreed to 0.1 uV. Fix: the
   ripple is taken with its content above 20 MHz (ten harmonics of the input) removed, which reads
   0.1241 mV by default and 0.1243 mV with ``xtrtol=2``.

fast_cold is bound by Newton iterations
   The cal run at fast_cold needs 6.6 Newton iterations a time point by default and about 10 with
   a looser time step, against 4.3 at tt, so a looser step saves it nothing. The first 20 us,
   before ``en``, cost the same at tt and fast_cold; with the squarers' output stages held off the
   iterations after ``en`` halve (102,000 to 48,000 in 30 us), so their fast edges at ff, 1.98 V
   and -40 C set the cost. A larger Newton iteration limit, vntol, abstol, gmin and rshunt changed
   it by less than 5 %, and the gear method raised it by 15 %. With ``xtrtol=2`` the whole run took
   1.07 million iterations against 0.92 million with the default step, because the looser step
   only adds rejected points there. Fix: the cal benches loosen the step only below 1.9 V, read
   from the high level of their clock source, so the runs at 1.98 V keep the default step and their
   release-3 run time, and their time-outs are set from it.

The detector bench latched 1 with ``filt`` 19 mV under ``ref`` at fast_cold
   In the CI run of commit 29bb039 the 60-degree detector bench at fast_cold read ``cmp`` high at
   62 degrees, where ``filt`` sat 19.1 mV under ``ref`` and the decision should be low; nothing
   judged the decision then, and the cal60 run at the same corner latched right at every strobe
   (-19.4 mV read low). The bench runs with trtol=1 and no co-simulation, and the solver stepped
   1.45 ns across the StrongARM's regeneration (from 15,002.25 to 15,003.70 ns), as the cal
   benches did before their strobe grid. Fix: ``detector.inc`` includes the strobe grid, which
   reads low there and right at every corner at both targets, and four rows now judge the
   decisions at 88 and 92 degrees and at 58 and 62 degrees (``detector_below``,
   ``detector_above``, ``detector_below60``, ``detector_above60``). The zero of the detector
   moved by at most 0.041 degree (recorded rows, CI run against ``signoff sim ... detector`` and
   ``detector60`` with the grid): 90.552, 90.427, 90.496 and 90.505 degrees became 90.513,
   90.401, 90.508 and 90.499 at tt, slow_hot, slow_cold and fast_cold, and 60.203, 60.160,
   60.039 and 60.241 became 60.216, 60.148, 59.998 and 60.235. The planted StrongARM fault (one
   input device at a tenth of its width) reads ``cmp`` high at 88 degrees at tt and is now caught
   by ``detector_below`` in about a minute; the model's phase at typical, which caught it before,
   took seven minutes alone at the end of CI.

Cheaper cal runs by solver options moved codes
   On the design of this release, with ``apf`` extracted and one thread a run, solver bypass
   (``.options bypass=1``) cut the cal run by 24 to 41 % at every corner with the same number of
   Newton iterations (at fast_cold at 60 degrees 400 s against 678 s for a run with the default's
   iterations beside it, at slow_cold 175 s against 251 s, eight runs on the machine) and kept
   the codes at tt, slow_hot and at fast_cold at 60 degrees, but landed slow_cold on code 40
   instead of 39, 0.43 degree away, and raised the ripple on ``vcm`` by 3 to 4 %. abstol of 1e-10
   saved 5 % of the iterations at tt and landed it on code 22 instead of 21. A Newton limit of 20
   left fast_cold's iterations as they were (964,154 in both), and the gear method took 88 % more
   time points at tt. At fast_cold at 60 degrees a maximum step of 2 or 1 ns took 890,484 and
   880,714 iterations against 964,154, and 616 and 624 s with one other run beside them, no
   faster than the default. None of them was kept.

The model's waveforms of ``apf`` took 400 points a period
   The model's agreement runs (``tracking.sp``, nine frequencies and five amplitudes at each
   target) took 70 s of the model's 8.5 minutes at each corner and target at a fixed step of 1/400
   of a period. At 1/200 the phase of every wave moved by at most 0.0037 degree at each of the
   four corners (the runs of the 90-degree target at the model's code at tt, and at codes 47, 39
   and 14 at slow_hot, slow_cold and fast_cold, with the model's netlists), and the runs took 35
   to 44 % less time. Fix: 200 points a period.

The model simulated ``apf``'s tables twice at three corners
   The held-code tables are taken at -40, 0, 40, 85 and 125 C, and slow_hot, slow_cold and
   fast_cold sit at one of those temperatures, where the table at that temperature repeated the
   corner's own table with the same deck. Fix: the corner's table serves there. The model at
   slow_cold printed every figure and wrote every table the same as in the CI run of commit
   20740b0 (``signoff sim ... model --corner slow_cold``), without the repeated run of about 18 s.

The figures of the calibration before and after these changes, on the design of release 3 with
``apf`` extracted, one run at each corner (before: the cal bench of release 3, ``signoff sim
signoff/bhira_phase.toml cal --corner X``; after: the same netlist with ``xtrtol=2`` below 1.9 V
and the strobe grid; the ripple on ``vcm`` below 20 MHz in both):

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - phase, deg
     - gain, dB
     - THD, %
     - ripple on ``vcm``, mV
     - run time, s
   * - tt
     - 21, 21
     - 89.910, 89.910
     - 0.2287, 0.2287
     - 0.600, 0.600
     - 0.124, 0.124
     - 400, 249
   * - slow_hot
     - 47, 47
     - 90.409, 90.408
     - 0.0744, 0.0744
     - 0.205, 0.205
     - 0.101 (after)
     - 244 (after)
   * - slow_cold
     - 40, 40
     - 90.409, 90.408
     - 0.2139, 0.2138
     - 0.532, 0.531
     - 0.128 (after)
     - 261 (after)
   * - fast_cold
     - 14, 14
     - 90.055, 90.055
     - 0.2686, 0.2686
     - 1.920, 1.920
     - 0.148 (after)
     - 727 (after)

Every code is the same, the phase moves by at most 0.001 degree, the gain by at most 0.0001 dB
and the THD by at most 0.001 % absolute. The run times are wall times on one thread with four to
eight other simulations on the machine; the release-3 run at tt took 400 s in the same way, and the
before runs at the other corners were not timed. The waveforms of the before runs at slow_hot,
slow_cold and fast_cold were not kept, so their ripple below 20 MHz is given for the after runs
only (the peak-to-peak ripple of release 3 there was 0.114, 0.156 and 0.150 mV).
