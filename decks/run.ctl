$alters
let m_settled = lead + $settled
$window
let m_stop = m_settled + $after
let m_reach = m_settled + $reached
tran 1p $$&m_stop 0 $step
* an aborted transient is run once more at a smaller step
let m_reached = time[length(time) - 1]
if m_reached < m_reach
  echo "uvtau: transient stopped at $$&m_reached, rerun at $retry"
  destroy all
  tran 1p $$&m_stop 0 $retry
end
meas tran m_end find v($output) at=$$&m_settled
let m_stored = m_end $compare $level
set stored = $$&m_stored
$measures
setplot const
destroy all
let stored = $$stored
$verdict
