set num_threads=1
set numdgt=15

* the reference where push-out needs one, a coarse scan down from the passing side to the
* first failure, then a fine scan up from there to the first pass
let phase = $phase
let at = $first
let clock = $first_clock
let stop = $first_stop
let limit = 0
let runs = 0
while phase lt 3 and runs lt $runs
  alterparam off=$$&at
  alterparam tclk=$$&clock
  reset
  tran 1p $$&stop 0 2p
  let final = v(q)[length(time) - 1]
  meas tran peak $extreme v(q) from=$watch to=$$&stop
  let delay = 0
  if final $compare $level and $timed
    meas tran m_delay trig v($trigger) val=$trigger_level td=$watch $trigger_edge=1 targ v(q) val=$q_level td=$watch $q_edge=1
    let delay = m_delay
  end
  set final = $$&final
  set peak = $$&peak
  set delay = $$&delay
  setplot const
  destroy all

  let final = $$final
  let peak = $$peak
  let delay = $$delay
  let stored = final $compare $level
  let quiet = peak $compare $level
  let passed = $verdict
  print phase at stored delay peak final passed
  let runs = runs + 1

  if phase eq 0
    let limit = $degrade * delay
    let phase = 1
    let at = $top
    let clock = $clock
    let stop = $stop
  else
    if phase eq 1
      if passed
        let at = at - $coarse
        if at lt $bottom
          let phase = 3
        end
      else
        let phase = 2
        let at = at + $fine
      end
    else
      if passed
        let phase = 3
      else
        let at = at + $fine
      end
    end
  end
end
