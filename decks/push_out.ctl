* a delay is measured only after a capture
let m_time = 0
let m_rail = 0
if m_stored
  meas tran m_delay trig v($related) val=$related_level td=$start $related_edge=1 targ v($output) val=$output_level td=$start $output_edge=1
  meas tran m_swing trig v($output) val=$output_level td=$start $output_edge=1 targ v($output) val=$level td=$start $output_edge=1
  let m_time = m_delay
  let m_rail = m_swing
end
set delay = $$&m_time
set rail = $$&m_rail
