* one mismatch draw of the strongarm offset, with ref on the tap of each phase target

vsupply vdd 0 {vdd}
venable en_src 0 {vdd}
renable en_src en 1k
vtap tap 0 0

* strongarm between the filter's two ladders, one strobe 50 ns into each run, read 100 ns after it
vsa_x sa_x 0 {vdd/2}
xsa_filter sa_x sa_filt sa_ref vdd 0 tap phase_filter
vsa_clock sa_clock_src 0 pulse({vdd} 0 50n 5n 5n 1u 16u)
rsa_clock sa_clock_src sa_clock 1k
xsa sa_filt sa_ref sa_clock en sa_cmp vdd 0 strongarm

.control
set num_threads=1
save v(sa_cmp) v(sa_ref) v(vdd)

* binary search on the filt side about ref, at the 1/2 tap and then at the 2/3 tap
foreach target 90 60
  if $target = 60
    alter vtap dc = $vsupply
  end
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
  echo "strongarm_offset{$target}_v = $&offset"
end
.endc
