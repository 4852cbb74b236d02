$alters
let m_settled = lead + $settled
$window
let m_stop = m_settled + $after
let m_read = $$&m_settled
tran 1p $$&m_stop 0 $step
* a transient aborted before Q is read is run once more at a smaller step
let m_reached = time[length(time) - 1]
if m_reached lt m_read
  echo "uvtau: transient stopped at $$&m_reached before its reading at $$&m_read, rerun at $retry"
  destroy all
  tran 1p $$&m_stop 0 $retry
  let m_reached = time[length(time) - 1]
end
* ngspice exits 1 if its last transient aborted, even after Q was read
if m_reached lt m_read
  echo "uvtau: error: transient stopped at $$&m_reached before its reading at $$&m_read"
else
  if $$sim_status ne 0
    echo "uvtau: transient aborted at $$&m_reached after its reading at $$&m_read"
    set sim_status = 0
  end
end
meas tran m_end find v($output) at=$$&m_settled
let m_stored = m_end $compare $level
set stored = $$&m_stored
$measures
setplot const
destroy all
let stored = $$stored
$verdict
