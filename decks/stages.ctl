let supply = $vdd
print supply

* stage currents over the grid, node A inside node B
* Each figure is dropped once printed, because a plot of thousands of vectors makes every
* later let slow.
dc vfa 0 $vdd $grid vfb 0 $vdd $grid
let m_a = i(vfa)
let m_b = i(vfb)
let m_count = length(m_a)
if m_count ne $points
  echo "uvtau: error: the grid has $$&m_count points, not $points"
end
let k = 0
while k lt $points
  let current_a_$$&k = m_a[k]
  let current_b_$$&k = m_b[k]
  print current_a_$$&k current_b_$$&k
  unlet current_a_$$&k current_b_$$&k
  let k = k + 1
end
destroy all

* metastable point
* The current into the copy's node A crosses zero rising where the loop gain exceeds one.
dc vfree 0 $vdd $grid
meas dc m_cross when i(vfree)=0 rise=1
$refine
set s_plot = $$curplot
setplot const
let meta_a = {$$s_plot}.m_cross
destroy all
alter vfree dc = meta_a
op
let m_b = v(xfree.$node_b)
set s_plot = $$curplot
setplot const
let meta_b = {$$s_plot}.m_b
destroy all
print meta_a meta_b

* currents at the point and a step away on each node
$neighbours
let go_a = (into_a_a_down - into_a_a_up) / (2 * $step)
let gm_a = (into_a_b_down - into_a_b_up) / (2 * $step)
let go_b = (into_b_b_down - into_b_b_up) / (2 * $step)
let gm_b = (into_b_a_down - into_b_a_up) / (2 * $step)
print rest_a rest_b go_a gm_a go_b gm_b

* charge that each source supplies after a step of one node, less the conductive current
$charges
let c_aa = (charge_a_a_up - charge_a_a_down) / (2 * $step)
let c_ab = (charge_a_b_up - charge_a_b_down) / (2 * $step)
let c_ba = (charge_b_a_up - charge_b_a_down) / (2 * $step)
let c_bb = (charge_b_b_up - charge_b_b_down) / (2 * $step)
print c_aa c_ab c_ba c_bb
