headroom_core: on-state drain-source margins of m1 to m6, the core alone, both tsel
.param vs={vdd}
vdd vdd 0 {vs}

* resetb high and tsel from sources through 10k; vg joined to vb here
vhi hi 0 {vs}
vt0 t0 0 0
vt1 t1 0 {vs}
rr0 hi rb0 10k
rr1 hi rb1 10k
rt0 t0 ts0 10k
rt1 t1 ts1 10k
xc0 vdd 0 rb0 ts0 vb0 vb0 ctscore
xc1 vdd 0 rb1 ts1 vb1 vb1 ctscore

* 4kT/q at the run's temperature
bvt vt4 0 v=4*1.380649e-23*(temper+273.15)/1.602176634e-19
.nodeset v(vb0)=0.9 v(vb1)=0.9 v(xc0.pg)=1.0 v(xc1.pg)=1.0

.control
op
if v(vb0) < 0.3 or v(vb1) < 0.3
  echo "headroom_core: a core sits in its zero-current state"
  quit 1
end
let m = 10
let d1 = v(vdd) - v(vb0)
let d2 = v(vdd) - v(xc0.pg)
let d3 = v(vb0) - v(xc0.va)
let d5 = v(xc0.va)
let d4 = v(xc0.pg) - v(xc0.vc)
let d6 = v(xc0.vc) - v(xc0.vd)
echo "xc0 vds m1 m2 m3 m5 m4 m6: $&d1 $&d2 $&d3 $&d5 $&d4 $&d6"
foreach d d1 d2 d3 d5 d4 d6
  if $d < m
    let m = $d
  end
end
let d1 = v(vdd) - v(vb1)
let d2 = v(vdd) - v(xc1.pg)
let d3 = v(vb1) - v(xc1.va)
let d5 = v(xc1.va)
let d4 = v(xc1.pg) - v(xc1.vc)
let d6 = v(xc1.vc) - v(xc1.vd)
echo "xc1 vds m1 m2 m3 m5 m4 m6: $&d1 $&d2 $&d3 $&d5 $&d4 $&d6"
foreach d d1 d2 d3 d5 d4 d6
  if $d < m
    let m = $d
  end
end
let margin = (m - v(vt4)) * 1000
echo "margin_mv = $&margin"
.endc
.end
