meas tran m_peak $extreme v($output) from=$ready to=$$&m_settled
let m_quiet = m_peak $compare $level
set quiet = $$&m_quiet
