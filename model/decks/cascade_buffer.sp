* phase_buffer from a's z into b's allpass at each dac code, both phase targets and each temperature,
* and the buffer's input admittance

.param dac_code=0
vcode0 bit0 0 {vdd*(floor(dac_code/1) - 2*floor(dac_code/2))}
vcode1 bit1 0 {vdd*(floor(dac_code/2) - 2*floor(dac_code/4))}
vcode2 bit2 0 {vdd*(floor(dac_code/4) - 2*floor(dac_code/8))}
vcode3 bit3 0 {vdd*(floor(dac_code/8) - 2*floor(dac_code/16))}
vcode4 bit4 0 {vdd*(floor(dac_code/16) - 2*floor(dac_code/32))}
vcode5 bit5 0 {vdd*(floor(dac_code/32) - 2*floor(dac_code/64))}

vsupply vdd 0 {vdd}
vselect sel 0 0

* a's z forced; the buffer's bias is a's reference node, the gate of the diode in a's dac
vforce_buffer z_a 0 dc 1.0 ac 1
biref_a iref_a 0 i = 5u*(temper+273.15)/300.15
riref_a iref_a 0 10meg
ciref_a iref_a 0 1p
xdac_a iref_a ib_a bit0 bit1 bit2 bit3 bit4 bit5 vdd 0 cal_dac
vib_a ib_a 0 @BIAS@
xbuffer z_a vin_b iref_a vdd 0 phase_buffer

* b's allpass as in its section, z free with x- tied to it and the 50 ff load. the parked output squarer
* is left off z: it moves the lag by about 0.001 degree, and makes every operating point step gmin
vcommon_b vcm_src_b 0 1.0
rcommon_b vcm_src_b vcm_b 1k
xdecap_b vcm_b 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
biref_b iref_b 0 i = 5u*(temper+273.15)/300.15
riref_b iref_b 0 10meg
ciref_b iref_b 0 1p
xdac_b iref_b ib_b bit0 bit1 bit2 bit3 bit4 bit5 vdd 0 cal_dac
xapf_b vin_b vcm_b z_b z_b xp_b ib_b vdd 0 sel apf_b
cload_b z_b 0 50f
rxp_b xp_b xp_src_b 10k
vxp_b xp_src_b 0 1.0

* a cold operating point can latch the buffer's output near vss, so every one starts at vcm
.nodeset v(vin_b)=1.0 v(z_b)=1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let level = v(vdd)
set supply = "$&level"

* the code and the temperature are altered in place: a reset reads the circuit again, which costs more
* than the analyses, and drops the temperature option
foreach celsius @TEMPS@
  option temp=$celsius
  alter vselect dc = 0
  op
  wrdata buffer_op_{$celsius}.txt v(vin_b) v(z_b)
  foreach code @CODES@
    let rest = $code
    foreach bit 0 1 2 3 4 5
      let level = $supply * (rest - 2 * floor(rest / 2))
      alter vcode{$bit} dc = $&level
      let rest = floor(rest / 2)
    end
    foreach target 90 60
      if $target = 60
        alter vselect dc = $supply
      else
        alter vselect dc = 0
      end
      ac lin 1 2e6 2e6
      wrdata buffer_ac_{$target}_{$celsius}_{$code}.txt v(vin_b) i(vforce_buffer)
    end
  end
end
.endc
