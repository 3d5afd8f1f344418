z-node loop gain of apf

* the loop is broken at xm. z is driven by the test source at its operating point, and xm feeds
* a replica of the load that z sees in the top (the 4 pf mim to vin, vin's 1 kohm source, the
* 50 ff output load, the 20 ff wire estimate and 30 ff estimated for the device drains on z),
* closed at dc through a large inductor. loop gain = -v(zr)/v(z)

* bias at each corner's 90-degree code (tt 20, slow_cold 20, fast_cold 8, slow_hot 53), picked
* from the temperature and supply so that one deck serves every corner
.param code_hot = 53
.param code_fast = 8
.param code_typical = 20
bcode code 0 v = temper > 75 ? code_hot : (temper < 0 && v(vdd) > 1.8 ? code_fast : code_typical)
bbit0 bit0 0 v = v(vdd) * (floor(v(code)) - 2 * floor(v(code) / 2))
bbit1 bit1 0 v = v(vdd) * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
bbit2 bit2 0 v = v(vdd) * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
bbit3 bit3 0 v = v(vdd) * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
bbit4 bit4 0 v = v(vdd) * (floor(v(code) / 16) - 2 * floor(v(code) / 32))
bbit5 bit5 0 v = v(vdd) * (floor(v(code) / 32) - 2 * floor(v(code) / 64))

vsupply vdd 0 {vdd}
vsig sig 0 1.0
rin sig vin 1k
vcmsrc cmsrc 0 1.0
rcm cmsrc vcm 1k
ccm vcm 0 10p
biref iref 0 i = 5u*(temper+273.15)/300.15
riref iref 0 10meg
ciref iref 0 1p
rxp xp xpsrc 10k
vxp xpsrc 0 1.0

xdac iref ib bit0 bit1 bit2 bit3 bit4 bit5 vdd 0 cal_dac
xapf vin vcm z xm xp ib vdd 0 apf

* test source at z, its dc taken from the replica node so that the operating point is the closed loop's
etest zdc 0 zr 0 1
vtest z zdc dc 0 ac 1

* replica load on xm, closed at dc
xcap_replica xm vinr sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
rin_replica vinr 0 1k
cload_replica xm 0 100f
lclose xm zr 1e3
czr zr 0 1

.control
set num_threads=1
op
let selected_code = v(code)
set code_used = "$&selected_code"
ac dec 50 1e4 1e9
let loop = -v(xm) / v(z)
let mag_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
meas ac crossover when mag_db = 0 fall = 1
meas ac phase_at_crossover find phase_deg at = crossover
let pm_deg = 180 + phase_at_crossover
let crossover_mhz = crossover / 1e6
let dc_gain_db = mag_db[0]
echo "pm_deg = $&pm_deg"
echo "crossover_mhz = $&crossover_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "code = $code_used"
.endc
.end
