headroom: on-state drain-source margins of m1 to m6, both tsel
.include ../top/spelter_trip.spice
.param vs={vdd}
vdd vdd 0 {vs}

* both tsel in one run: two front ends with the reset released
vrst rst 0 0
vsam sam 0 0
vt0 t0 0 0
vt1 t1 0 {vs}
xf0 vdd 0 rst sam 0 t0 cmp0 vb0 vh0 spelter_front
xf1 vdd 0 rst sam 0 t1 cmp1 vb1 vh1 spelter_front
xl0 cmp0 0 0 vdd vdd l0 sky130_fd_sc_hd__inv_1
xl1 cmp1 0 0 vdd vdd l1 sky130_fd_sc_hd__inv_1

* 4kT/q at the run's temperature
bvt vt4 0 v=4*1.380649e-23*(temper+273.15)/1.602176634e-19
.nodeset v(vb0)=0.9 v(vb1)=0.9 v(xf0.xcore.pg)=1.0 v(xf1.xcore.pg)=1.0

.control
op
if v(vb0) < 0.3 or v(vb1) < 0.3
  echo "headroom: a core sits in its zero-current state"
  quit 1
end
let m = 10
let d1 = v(vdd) - v(vb0)
let d2 = v(vdd) - v(xf0.xcore.pg)
let d3 = v(vb0) - v(xf0.xcore.va)
let d5 = v(xf0.xcore.va)
let d4 = v(xf0.xcore.pg) - v(xf0.xcore.vc)
let d6 = v(xf0.xcore.vc) - v(xf0.xcore.vd)
echo "xf0 vds m1 m2 m3 m5 m4 m6: $&d1 $&d2 $&d3 $&d5 $&d4 $&d6"
foreach d d1 d2 d3 d5 d4 d6
  if $d < m
    let m = $d
  end
end
let d1 = v(vdd) - v(vb1)
let d2 = v(vdd) - v(xf1.xcore.pg)
let d3 = v(vb1) - v(xf1.xcore.va)
let d5 = v(xf1.xcore.va)
let d4 = v(xf1.xcore.pg) - v(xf1.xcore.vc)
let d6 = v(xf1.xcore.vc) - v(xf1.xcore.vd)
echo "xf1 vds m1 m2 m3 m5 m4 m6: $&d1 $&d2 $&d3 $&d5 $&d4 $&d6"
foreach d d1 d2 d3 d5 d4 d6
  if $d < m
    let m = $d
  end
end
let margin = (m - v(vt4)) * 1000
echo "margin_mv = $&margin"
.endc
.end
