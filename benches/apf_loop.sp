apf z-node loop gain at the bench bias current that gives 90 degrees at 2.000 MHz

* the cell under test, and its replica unit (4.0 pf as the drawn capacitor extracts)
.subckt apf_under_test vin vcm z xm xp ib vdd vss sel
xcell vin vcm z xm xp ib vdd vss sel apf
.ends apf_under_test
.param replica_unit = 22.2

.include benches/apf_loop.inc

.end
