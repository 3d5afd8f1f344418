apf_b, the allpass of the multiphase reference's second section, z-node loop gain at the bench bias current that gives 90 degrees at 2.000 MHz

* the cell under test, and its replica unit (apf's 22.2 um scaled by the side of its units)
.subckt apf_under_test vin vcm z xm xp ib vdd vss sel
xcell vin vcm z xm xp ib vdd vss sel apf_b
.ends apf_under_test
.param replica_unit = 21.74

.include benches/apf_loop.inc

.end
