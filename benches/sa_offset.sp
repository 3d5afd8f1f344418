strongarm offset through the phase filter ladders

vdd vdd 0 {vdd}
vss vss 0 0

* filt side held by a dc source at x, so the operating point settles both ladders
vx x 0 {vdd/2}
xfilter x filt ref vdd vss 0 phase_filter

* one strobe: clk falls at 50 ns, and the decision is read 100 ns later
vclk clksrc 0 pulse({vdd} 0 50n 5n 5n 1u 16u)
rclk clksrc clk 1k
ven ensrc 0 {vdd}
ren ensrc en 1k
xcomparator filt ref clk en cmp vdd vss strongarm

.control
set num_threads=1
save v(cmp) v(filt) v(ref) v(vdd)

* reference level from the divider
* control variables are kept, since vectors vanish when a new plot starts
op
let level = v(ref)
set vcenter = "$&level"
let level = v(vdd)
set vsupply = "$&level"

* decisions 1 mv apart in both orders
let level = $vcenter + 1e-3
alter vx dc = $&level
tran 20p 150n
let decision = v(cmp)[length(v(cmp)) - 1] gt $vsupply / 2
set above = "$&decision"
let level = $vcenter - 1e-3
alter vx dc = $&level
tran 20p 150n
let decision = v(cmp)[length(v(cmp)) - 1] gt $vsupply / 2
echo "sa_plus_1mv_cmp = $above"
echo "sa_minus_1mv_cmp = $&decision"

* binary search for the input that flips the decision
set low = -20e-3
set high = 20e-3
repeat 14
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  let level = $vcenter + $middle
  alter vx dc = $&level
  tran 20p 150n
  let decision = v(cmp)[length(v(cmp)) - 1] gt $vsupply / 2
  if decision
    set high = $middle
  else
    set low = $middle
  end
end
let offset = 1e3 * ($low + $high) / 2
echo "sa_offset_mv = $&offset"
.endc

.end
