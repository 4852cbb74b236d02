alterparam tclk=$clock
alterparam off=$offset
reset
tran 1p $stop 0 $step
* a transient stopped by a source corner a rounding error from a step is run once more at a
* smaller step
let reached = time[length(time) - 1]
if reached lt $end
  echo "$label stopped at $$&reached, rerun at $retry"
  destroy all
  tran 1p $stop 0 $retry
  let reached = time[length(time) - 1]
end
* ngspice exits 1 after an aborted transient unless its status is cleared
if reached ge $end
  set sim_status = 0
end
meas tran q_start find v(q) at=$start
meas tran q_end find v(q) at=$end
echo "$label start $$&q_start end $$&q_end"
if q_end $compare $level
  meas tran q_delay trig v($trigger) val=$trigger_level td=$start $trigger_edge=1 targ v(q) val=$q_level td=$start $q_edge=1
  echo "$label delay $$&q_delay"
end
destroy all
