  alterparam sc = $$&p_c
  alterparam am = $$&p_m
  alterparam af = $$&p_f
  reset
  tran 1p $stop 0 $step
  let m_reached = time[length(time) - 1]
  if m_reached lt $read
    echo "uvtau: error: transient stopped at $$&m_reached before its reading at $read"
  else
    if $$sim_status ne 0
      echo "uvtau: transient aborted at $$&m_reached after its reading at $read"
      set sim_status = 0
    end
  end
  let m_pair = v($node_a) - v($node_b)
  meas tran m_end find m_pair at=$read
  meas tran m_q find v($output) at=$read
  set s_end = $$&m_end
  set s_q = $$&m_q
$measures
  setplot const
  destroy all
