* uvtau settling time of the $pair pair of $cell at $corner, $view view
.include $models
.include $netlist
.temp $temp
.param vdd=$vdd cl=$load
* setup is the coarse time shift of D plus a fine one, made by raising D by its slope times the
* shift over its ramp, so that no breakpoint moves with the fine shift
.param sc=0 am=0 af=0
.options reltol=$reltol vntol=$vntol

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
$sources
vd d 0 pwl($data_points)
xdut $ports $cell
cload $output 0 {cl}

.control
set num_threads=1
set numdgt=15
setplot const
let slope = $slope

* pass-fail setup from the full bracket; both ends are simulated and must disagree
let lo = $fail_end
let hi = $pass_end
let p_m = 0
let p_f = 0
let n = 0
while n lt $pass_fail_halvings + 2
  if n eq 0
    let at = hi
  else
    if n eq 1
      let at = lo
    else
      let at = (lo + hi) / 2
    end
  end
  let p_c = at
$run
  let m_q = $$s_q
  if n lt 2
    if n eq 0
      let hi_stored = m_q gt $half
    else
      if hi_stored eq 0 or m_q gt $half
        echo "uvtau: error: pass-fail bracket ends agree"
      end
    end
  else
    if m_q gt $half
      let hi = at
    else
      let lo = at
    end
  end
  let n = n + 1
end
let pass_fail = hi
print pass_fail

* balance point from a bracket about the pass-fail setup, by the pair's sign at the window's end
let p_c = floor(pass_fail / $coarse) * $coarse
let lo = pass_fail - $half_bracket - p_c
let hi = pass_fail + $half_bracket - p_c
let n = 0
while n lt $balance_halvings + 2
  if n eq 0
    let at = hi
  else
    if n eq 1
      let at = lo
    else
      let at = (lo + hi) / 2
    end
  end
$fine
$balance_run
  let m_end = $balance_sign
  if n lt 2
    if n eq 0
      let early_sign = m_end gt 0
    else
      if early_sign eq (m_end gt 0)
        echo "uvtau: error: balance bracket ends agree"
      end
    end
  else
    if early_sign eq (m_end gt 0)
      let hi = at
    else
      let lo = at
    end
  end
  let n = n + 1
end
let centre = (lo + hi) / 2
let balance = p_c + centre
let balance_width = hi - lo
print balance balance_width

* settling times at offsets from the balance point
$points
.endc
.end
