* apf static curves at every dac code, and its small-signal admittances at both phase targets
* gm2 alone comes from apf_gm2.sp, which keeps the second copy out of the dc sweeps

.param dac_code=0
vcode0 bit0 0 {vdd*(floor(dac_code/1) - 2*floor(dac_code/2))}
vcode1 bit1 0 {vdd*(floor(dac_code/2) - 2*floor(dac_code/4))}
vcode2 bit2 0 {vdd*(floor(dac_code/4) - 2*floor(dac_code/8))}
vcode3 bit3 0 {vdd*(floor(dac_code/8) - 2*floor(dac_code/16))}
vcode4 bit4 0 {vdd*(floor(dac_code/16) - 2*floor(dac_code/32))}
vcode5 bit5 0 {vdd*(floor(dac_code/32) - 2*floor(dac_code/64))}

vsupply vdd 0 {vdd}
vselect sel 0 0
vcommon vcm_src 0 1.0
rcommon vcm_src vcm 1k
xdecap vcm 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* vin and z forced
vforce_in vforced 0 dc 1.0 ac 0
vforce_z zforced 0 dc 1.0 ac 0

* x- tied to z as in the top, with the 50 ff load
biref_a iref_a 0 i = 5u*(temper+273.15)/300.15
riref_a iref_a 0 10meg
ciref_a iref_a 0 1p
xdac_a iref_a ib_dac_a bit0 bit1 bit2 bit3 bit4 bit5 vdd 0 cal_dac
vbias_a ib_dac_a ib_a 0
xapf_a vforced vcm z_a z_a xp_a ib_a vdd 0 sel apf
vsense_a zforced z_a 0
cload_a z_a 0 50f
rxp_a xp_a xp_src_a 10k
vxp_a xp_src_a 0 1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
foreach code @CODES@
  alterparam dac_code = $code
  reset
  dc vforce_in 0.65 1.35 0.01
  wrdata apf_vin_{$code}.txt i(vsense_a)
  dc vforce_z 0.65 1.35 0.01
  wrdata apf_z_{$code}.txt i(vsense_a)
  op
  wrdata apf_op_{$code}.txt i(vbias_a) v(ib_a)
  let level = v(vdd)
  set supply = "$&level"

  * admittances at each target, sel low for 90 degrees and high for 60
  foreach target 90 60
    if $target = 60
      alter vselect dc = $supply
    end
    alter vforce_in ac = 1
    ac lin 1 2e6 2e6
    wrdata apf_ac_vin_{$target}_{$code}.txt i(vsense_a)
    alter vforce_in ac = 0
    alter vforce_z ac = 1
    ac lin 1 2e6 2e6
    wrdata apf_ac_z_{$target}_{$code}.txt i(vsense_a)
    alter vforce_z ac = 0
  end
  alter vselect dc = 0
end
.endc
