* stimulus shared by the testbenches that hold a code set by the parameter dac_code, with
* the detector held off; each deck sets the supply, the signal and target_high (0 or 1)

* common mode, 1.0 V through 1 kOhm
vcommon vcm_src 0 1.0
rcommon vcm_src vcm 1k

* reference current drawn out of iref, ptat, 10 MOhm parallel 1 pF
biref iref 0 i = 5u*(temper+273.15)/300.15
riref iref 0 10meg
ciref iref 0 1p

* code from the bench; detector held off by en low, done high and track low
vcode0 code0 0 {vdd*(floor(dac_code/1) - 2*floor(dac_code/2))}
vcode1 code1 0 {vdd*(floor(dac_code/2) - 2*floor(dac_code/4))}
vcode2 code2 0 {vdd*(floor(dac_code/4) - 2*floor(dac_code/8))}
vcode3 code3 0 {vdd*(floor(dac_code/8) - 2*floor(dac_code/16))}
vcode4 code4 0 {vdd*(floor(dac_code/16) - 2*floor(dac_code/32))}
vcode5 code5 0 {vdd*(floor(dac_code/32) - 2*floor(dac_code/64))}
venable en 0 0
vdone done 0 {vdd}
vtrack track 0 0
vclock clk 0 {vdd}

* target as the search logic holds it
vtarget target_held 0 {vdd*target_high}

* loads
cload vout 0 50f
riout iout iout_src 10k
viout iout_src 0 1.0

xdut vdd 0 vin vcm vout iout iref clk en done code0 code1 code2 code3 code4 code5 cmp sq_in sq_out track
+ target_held vin bhira_phase
