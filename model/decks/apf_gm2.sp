* gm2 of apf alone at every dac code and both phase targets, with x- held at 1.0 v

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

* vin held and z forced
vforce_in vforced 0 dc 1.0
vforce_z zforced 0 dc 1.0 ac 1

biref_b iref_b 0 i = 5u*(temper+273.15)/300.15
riref_b iref_b 0 10meg
ciref_b iref_b 0 1p
xdac_b iref_b ib_b bit0 bit1 bit2 bit3 bit4 bit5 vdd 0 cal_dac
xapf_b vforced vcm z_b xm_b xp_b ib_b vdd 0 sel apf
vsense_b zforced z_b 0
vxm_b xm_b 0 1.0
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
foreach code @CODES@
  alterparam dac_code = $code
  reset
  foreach target 90 60
    if $target = 60
      alter vselect dc = $supply
    end
    ac lin 1 2e6 2e6
    wrdata apf_gm2_{$target}_{$code}.txt i(vxm_b)
  end
  alter vselect dc = 0
end
.endc
