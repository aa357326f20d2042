{#- The lowpass's tuning routine, written once and used by every bench of the cell (the plan's section 2c): IBIAS is
set inside [imin, imax] (the corner's ibias_min and ibias_max, brought in by .csparam) until the -3 dB frequency of
Vout/Vin (|H| = H_0 / sqrt 2, H_0 at f_h0) is on a cutoff. The unknown is x = ln(IBIAS / imin) (from 0, so that
the six digits a variable keeps resolve 1e-5 of IBIAS), the residual y = ln(f_-3dB / f_c).
First a scan from the range's bottom up, at {{ scan }} points evenly spaced in x from 0 to ln(imax / imin), that stops
at the first point where y >= 0: the crossing nearest the bottom of the range is the one taken, so a cell whose
response fails at the top of the range (the circuit out of its headroom at 100 uA, H_0 collapsed and its f_-3dB read
low) is still tuned where it works. A cutoff the range does not reach ends the routine at the range's end nearer to
it (the bottom where the first point is already above; the top where no point reaches it), where the bench's
fc_err_pct then fails the cutoff row. Then a fixed count of secant steps on the last two points, each kept inside the
bracket that the scan found (a step that leaves it is replaced by the bracket's middle: bisection); where the last
two points read the same y (the steps have converged to the digits kept), the step stays where it is, so that the
tuned point is never moved off a converged root. Each step is
alterparam ibias and reset inside the one run, so a Monte Carlo sample keeps its mismatch. State is held in
ngspice's variables (set), which no analysis's plot owns; a vector is carried into one by "$&". The measures tg0 and
tf3 of every step are the bench's may_fail: a step that misses them voids it. -#}

{%- macro measure(x) -%}
let tib = imin * exp({{ x }})
alterparam ibias = $&tib
reset
ac dec {{ step_per_decade }} {{ f_h0 }} {{ f_top }}
meas ac tg0 find vdb(out) at={{ f_h0 }}
let tg3 = tg0 - 10 * log10(2)
meas ac tf3 when vdb(out)=tg3 fall=1
{%- endmacro %}

{%- macro tune(fc) -%}
* tune to the cutoff {{ fc }}: x = ln(IBIAS / imin) in [0, ln(imax / imin)], y = ln(f_-3dB / f_c)
let t = {{ fc }}
set fc = "$&t"
let t = ln(imax / imin) / {{ scan - 1 }}
set dx = "$&t"
* the scan: xa, ya the last point below the cutoff, xb, yb the first at or above it
set found = 0
set below = 0
set k = 0
set xa = 0
set ya = -1
repeat {{ scan }}
  let t = $found
  if t eq 0
    let t = $k * $dx
    set xs = "$&t"
{{ measure("$xs") | indent(4, first=True) }}
    let t = ln(tf3 / ($fc))
    set ys = "$&t"
    if t ge 0
      set found = 1
      set xb = $xs
      set yb = $ys
    end
    if t lt 0
      set below = 1
      set xa = $xs
      set ya = $ys
    end
  end
  let t = $k + 1
  set k = "$&t"
end
* the tuned point x1: the bottom where the scan's first point is above, the top where no point reached
set x1 = $xa
set y1 = $ya
let t = $found
let u = $below
if t gt 0
  if u eq 0
    set x1 = $xb
    set y1 = $yb
  end
  if u gt 0
    set x0 = $xa
    set y0 = $ya
    set x1 = $xb
    set y1 = $yb
    repeat {{ steps }}
      let t = ($y1) - ($y0)
      let x2 = $x1
      if abs(t) gt 0
        let x2 = ($x1) - ($y1) * (($x1) - ($x0)) / t
        if x2 le ($xa)
          let x2 = (($xa) + ($xb)) / 2
        end
        if x2 ge ($xb)
          let x2 = (($xa) + ($xb)) / 2
        end
      end
      set x2 = "$&x2"
{{ measure("$x2") | indent(6, first=True) }}
      let t = ln(tf3 / ($fc))
      set y2 = "$&t"
      if t lt 0
        set xa = $x2
      end
      if t ge 0
        set xb = $x2
      end
      set x0 = $x1
      set y0 = $y1
      set x1 = $x2
      set y1 = $y2
    end
  end
end
{%- endmacro %}

{%- macro report(tag) -%}
* the tuned point of the cutoff $fc: Vout/Vin on the steps' own sweep, to tune_{{ tag }}.txt
let tib = imin * exp($x1)
alterparam ibias = $&tib
reset
let t = ($fc) * 10
set f10 = "$&t"
ac dec {{ step_per_decade }} {{ f_h0 }} {{ f_top }}
meas ac g0 find vdb(out) at={{ f_h0 }}
let g3 = g0 - 10 * log10(2)
meas ac f3 when vdb(out)=g3 fall=1
meas ac g10 find vdb(out) at=$f10
let fc_err_pct = abs(f3 / ($fc) - 1) * 100
print fc_err_pct
let stop_db = g10 - g0
print stop_db
let ibias_ua = imin * exp($x1) * 1e6
print ibias_ua
let hr = real(v(out))
let hi = imag(v(out))
wrdata tune_{{ tag }}.txt hr hi
{%- endmacro %}
