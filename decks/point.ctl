* $label
alterparam cl=$load
$alters
reset
tran 1p $stop 0 $step
* an aborted transient is run once more at a smaller step
let m_reached = time[length(time) - 1]
if m_reached < $reached
  echo "uvtau: transient stopped at $$&m_reached, rerun at $retry"
  destroy all
  tran 1p $stop 0 $retry
end
$measures
destroy all
