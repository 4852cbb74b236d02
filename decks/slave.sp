* uvtau settling time of the $pair pair of $cell from its metastable point at $corner, $view view
.include $models
.include $netlist
.temp $temp
.param vdd=$vdd cl=$load
* the start's differential offset is am + af, split as the master deck's D level is
.param sc=0 am=0 af=0
.options reltol=$reltol vntol=$vntol

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
$sources
xdut $ports $cell
cload $output 0 {cl}
.ic v($node_a)={$start_a+(am+af)/2} v($node_b)={$start_b-(am+af)/2}

.control
set num_threads=1
set numdgt=15
setplot const
let slope = 1
let p_c = 0

* balance point of the start's offset, by the pair's sign at the window's end
let lo = -$half_bracket
let hi = $half_bracket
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
  let m_end = $$s_end
  if n lt 2
    if n eq 0
      let high_sign = m_end gt 0
    else
      if high_sign eq (m_end gt 0)
        echo "uvtau: error: balance bracket ends agree"
        quit
      end
    end
  else
    if high_sign eq (m_end gt 0)
      let hi = at
    else
      let lo = at
    end
  end
  let n = n + 1
end
let centre = (lo + hi) / 2
let balance = centre
let balance_width = hi - lo
print balance balance_width

* settling times at offsets from the balance point
$points
.endc
.end
