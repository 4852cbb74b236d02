* node $moved stepped $direction
alter vfa dc = meta_a
alter vfb dc = meta_b
alter esa gain = $step_a
alter esb gain = $step_b
alter ima dc = rest_a
alter imb dc = rest_b
alter gma gain = into_a_${moved}_$direction - rest_a
alter gmb gain = into_b_${moved}_$direction - rest_b
tran $print_step $stop 0 $max_step
let m_reached = time[length(time) - 1]
if m_reached lt $reached
  echo "uvtau: error: the charge transient stopped at $$&m_reached before $stop"
end
let m_last = length(time) - 1
let m_start_a = abs(i(vfa)[0] - rest_a)
let m_start_b = abs(i(vfb)[0] - rest_b)
if m_start_a gt $abstol or m_start_b gt $abstol
  echo "uvtau: error: the charge transient starts $$&m_start_a and $$&m_start_b A off the point"
end
let m_a = v(meter_a)
let m_b = v(meter_b)
let m_charge_a = (m_a[m_last] - m_a[0]) * $meter
let m_charge_b = (m_b[m_last] - m_b[0]) * $meter
set s_plot = $$curplot
setplot const
let charge_a_${moved}_$direction = {$$s_plot}.m_charge_a
let charge_b_${moved}_$direction = {$$s_plot}.m_charge_b
destroy all
