* $label
alterparam cl=$load
$alters
reset
let m_read = $read
tran 1p $stop 0 $step
* a transient aborted before its last reading is run once more at a smaller step
let m_reached = time[length(time) - 1]
if m_reached lt m_read
  echo "uvtau: transient stopped at $$&m_reached before its reading at $$&m_read, rerun at $retry"
  destroy all
  tran 1p $stop 0 $retry
  let m_reached = time[length(time) - 1]
end
* ngspice exits 1 if its last transient aborted, even after the last reading
if m_reached lt m_read
  echo "uvtau: error: transient stopped at $$&m_reached before its reading at $$&m_read"
else
  if $$sim_status ne 0
    echo "uvtau: transient aborted at $$&m_reached after its reading at $$&m_read"
    set sim_status = 0
  end
end
$measures
destroy all
