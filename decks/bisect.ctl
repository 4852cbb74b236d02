let lo = $fail_end
let hi = $pass_end
let n = 0
while n < $halvings
  let at = (lo + hi) / 2
$run
  if $flag
    let hi = at
  else
    let lo = at
  end
  let n = n + 1
end
let $name = hi
print $name
