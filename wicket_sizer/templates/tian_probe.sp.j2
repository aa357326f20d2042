{#- Tian's probe (Middlebrook's double injection) as ngspice control lines, included by bench_loop.sp.j2 and rendered by
    wicket_sizer.table.follower for the local loop. The netlist holds vp, a 0 V source from ret to fwd, and ip, a current
    source into ret. fwd: the loop's input side of the break; ret: the side that drives it; sweep: the ac line;
    pm, fu: the names printed; where: words for the error; wave (optional): a file in the run's folder that takes
    |T| in dB and its phase in degrees against frequency (wrdata), for the datasheet's plots. -#}
alter @{{ vp }}[acmag] = 1
alter @{{ ip }}[acmag] = 0
{{ sweep }}
let tv = -v({{ ret }}) / v({{ fwd }})
set vrun = $curplot
alter @{{ vp }}[acmag] = 0
alter @{{ ip }}[acmag] = 1
{{ sweep }}
let ti = -(1 + i({{ vp }})) / i({{ vp }})
let t = ({$vrun}.tv * ti - 1) / ({$vrun}.tv + ti + 2)
let t0 = real(t[0])
if t0 le 0
  echo "Error: the return ratio {{ where }}: no negative-feedback loop"
  quit 1
end
let tmag = mag(t)
let tph = cph(t)
meas ac fu when tmag=1 fall=1
meas ac tph_u find tph when tmag=1 fall=1
let {{ pm }} = 180 + tph_u * 180 / pi
let {{ fu }} = fu / 1e6
print {{ fu }}
print {{ pm }}
{%- if wave is defined and wave %}
let t_db = db(t)
let t_deg = tph * 180 / pi
set wr_singlescale
set wr_vecnames
wrdata {{ wave }} t_db t_deg
{%- endif %}