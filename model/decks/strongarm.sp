* one mismatch draw of the strongarm offset

vsupply vdd 0 {vdd}
venable en_src 0 {vdd}
renable en_src en 1k

* strongarm between the filter's two ladders, one strobe 50 ns into each run
vsa_x sa_x 0 {vdd/2}
xsa_filter sa_x sa_filt sa_ref vdd 0 phase_filter
vsa_clock sa_clock_src 0 pulse({vdd} 0 50n 5n 5n 1u 16u)
rsa_clock sa_clock_src sa_clock 1k
xsa sa_filt sa_ref sa_clock en sa_cmp vdd 0 strongarm

.control
set num_threads=1

* strongarm offset, binary search on the filt side
save v(sa_cmp) v(sa_ref) v(vdd)
op
let level = v(sa_ref)
set vcenter = "$&level"
let level = v(vdd)
set vsupply = "$&level"
set low = -0.4
set high = 0.4
repeat 15
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  let level = $vcenter + $middle
  alter vsa_x dc = $&level
  tran 50p 150n
  let decision = v(sa_cmp)[length(v(sa_cmp)) - 1] gt $vsupply / 2
  if decision
    set high = $middle
  else
    set low = $middle
  end
end
let offset = ($low + $high) / 2
echo "strongarm_offset_v = $&offset"
.endc
