Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix that was kept.
Figures are from the schematic.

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
   resistor's temperature coefficient). Not fixed. Sections of 1.5 us leave 1.5 mV p-p of ripple
   at tt and a residue of 0.9 % at slow_cold and 1.4 % at slow_hot, against 1 mV and 0.5 %.

Second capacitor sized for too much gate
   C2 was first sized for 60 fF of comparator input, but an idle StrongARM input is 20 fF, so the
   second section came out fast. Fix: C2 of 0.72 pF with 10 fF of wire and 20 fF of gate.

Search logic
------------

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

Vectors lost between analyses
   Vectors made with `let` in a control block are attached to the current plot, and a result
   kept across several transients read as missing. Fix: results carried from run to run are
   kept in control variables (`set`).

Floating copies of inner nodes
   Controlled sources that copied inner nodes of the apf (xapf.tail1 on an element line) created
   new floating nodes, and the operating point failed. Fix: the headroom bench reads inner node
   voltages as vectors in the control block.
