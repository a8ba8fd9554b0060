self-bias loop: return ratio through the vb/vg break at the on-state
.include ../top/spelter_trip.spice

vdd vdd 0 {vdd}
* reset off, tsel = 0, sample-and-hold holding
vrb rbsrc 0 {vdd}
rrb rbsrc resetb 10k
vts tsrc 0 0
rts tsrc tsel 10k
vsp spsrc 0 0
rsp spsrc sample 10k
vsb sbsrc 0 {vdd}
rsb sbsrc sampleb 10k
xcore vdd 0 resetb tsel vb vg ctscore
xsh vdd 0 vb sample sampleb 0 vdd vh sh
xcmp vdd 0 vh cmp schmitt
xload cmp 0 0 vdd vdd cmpload sky130_fd_sc_hd__inv_1

* break: dc closed through lbrk, ac driven into vg alone
lbrk vb vg 1e9
cinj vg inj 1
vinj inj 0 dc 0 ac 1
.nodeset v(vb)=0.8 v(vg)=0.8

.control
op
if v(vb) < 0.3
  echo "loop: the core sits in its zero-current state"
  quit 1
end
let vb_op = v(vb)
echo "vb_on_v = $&vb_op"
ac dec 20 0.1 100meg
let ratio = mag(v(vb) / v(vg))
let gain_peak = vecmax(ratio)
let gain_dc = ratio[0]
echo "gain_peak = $&gain_peak"
echo "gain_dc = $&gain_dc"
.endc
.end
