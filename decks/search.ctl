* $label: $method
let s_lo = $fail_end
let s_hi = $pass_end
let s_narrow = 0
let s_count = $halvings
let s_step = 0
$start
while s_step lt s_count + 2
  if s_step eq 0
    let at = s_hi
  else
    if s_step eq 1
      let at = s_lo
    else
      let at = (s_lo + s_hi) / 2
    end
  end
$run
  if s_step lt 2
    if s_step eq 0
      let s_hiflag = $flag
      let s_histored = stored
    else
      let s_loflag = $flag
      let s_lostored = stored
      if s_hiflag eq 0 or s_loflag ne 0
$agree
      end
    end
  else
    if $flag
      let s_hi = at
    else
      let s_lo = at
    end
  end
  let s_step = s_step + 1
end
$after
let $name = s_hi
print $name
