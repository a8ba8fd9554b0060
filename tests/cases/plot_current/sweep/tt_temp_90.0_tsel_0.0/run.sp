* run at tt, 1.8 V, 90.0 C
.temp 90.0
.param vdd=1.8
.param tsel=0.0
.include cells.spice
.control
echo "power_uw = $&power_uw"
.endc
.param vdd=1.8
.param tsel=0.0
.end
