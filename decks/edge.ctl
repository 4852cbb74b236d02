meas tran m_settled find v($output) at=$settled
if m_settled $compare $level
  meas tran m_delay trig v($related) val=$related_level td=$start $related_edge=1 targ v($output) val=$output_level td=$start $output_edge=1
  meas tran m_slew trig v($output) val=$slew_first td=$start $output_edge=1 targ v($output) val=$slew_second td=$start $output_edge=1
  let ${prefix}_delay = m_delay
  let ${prefix}_slew = m_slew
  print ${prefix}_delay ${prefix}_slew
end
