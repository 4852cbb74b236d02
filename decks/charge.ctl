meas tran m_charge integ i(v$pin) from=$start to=$stop
let ${prefix}_charge = m_charge
print ${prefix}_charge
