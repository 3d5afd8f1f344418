* 2 mhz admittances of apf_a and apf_b at one dac code, both phase targets and each temperature

.param dac_code=@CODE@
vcode0 bit0 0 {vdd*(floor(dac_code/1) - 2*floor(dac_code/2))}
vcode1 bit1 0 {vdd*(floor(dac_code/2) - 2*floor(dac_code/4))}
vcode2 bit2 0 {vdd*(floor(dac_code/4) - 2*floor(dac_code/8))}
vcode3 bit3 0 {vdd*(floor(dac_code/8) - 2*floor(dac_code/16))}
vcode4 bit4 0 {vdd*(floor(dac_code/16) - 2*floor(dac_code/32))}
vcode5 bit5 0 {vdd*(floor(dac_code/32) - 2*floor(dac_code/64))}

vsupply vdd 0 {vdd}
vselect sel 0 0

* each cell as in apf_block.sp, with vin and z forced, x- tied to z and the 50 ff load; each has its own
* vcm and reference, so that the two share only ideal sources
vcommon_a vcm_src_a 0 1.0
rcommon_a vcm_src_a vcm_a 1k
xdecap_a vcm_a 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
vforce_in_a vforced_a 0 dc 1.0 ac 0
vforce_z_a zforced_a 0 dc 1.0 ac 0
biref_a iref_a 0 i = 5u*(temper+273.15)/300.15
riref_a iref_a 0 10meg
ciref_a iref_a 0 1p
xdac_a iref_a ib_a bit0 bit1 bit2 bit3 bit4 bit5 vdd 0 cal_dac
xapf_a vforced_a vcm_a z_a z_a xp_a ib_a vdd 0 sel apf_a
vsense_a zforced_a z_a 0
cload_a z_a 0 50f
rxp_a xp_a xp_src_a 10k
vxp_a xp_src_a 0 1.0

vcommon_b vcm_src_b 0 1.0
rcommon_b vcm_src_b vcm_b 1k
xdecap_b vcm_b 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
vforce_in_b vforced_b 0 dc 1.0 ac 0
vforce_z_b zforced_b 0 dc 1.0 ac 0
biref_b iref_b 0 i = 5u*(temper+273.15)/300.15
riref_b iref_b 0 10meg
ciref_b iref_b 0 1p
xdac_b iref_b ib_b bit0 bit1 bit2 bit3 bit4 bit5 vdd 0 cal_dac
xapf_b vforced_b vcm_b z_b z_b xp_b ib_b vdd 0 sel apf_b
vsense_b zforced_b z_b 0
cload_b z_b 0 50f
rxp_b xp_b xp_src_b 10k
vxp_b xp_src_b 0 1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let level = v(vdd)
set supply = "$&level"
foreach celsius @TEMPS@
  option temp=$celsius
  foreach target 90 60
    if $target = 60
      alter vselect dc = $supply
    end
    alter vforce_in_a ac = 1
    alter vforce_in_b ac = 1
    ac lin 1 2e6 2e6
    wrdata cascade_vin_{$target}_{$celsius}.txt i(vsense_a) i(vsense_b)
    alter vforce_in_a ac = 0
    alter vforce_in_b ac = 0
    alter vforce_z_a ac = 1
    alter vforce_z_b ac = 1
    ac lin 1 2e6 2e6
    wrdata cascade_z_{$target}_{$celsius}.txt i(vsense_a) i(vsense_b)
    alter vforce_z_a ac = 0
    alter vforce_z_b ac = 0
  end
  alter vselect dc = 0
end
.endc
