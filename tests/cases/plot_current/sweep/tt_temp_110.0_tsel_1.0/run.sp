* run at tt, 1.8 V, 110.0 C
.temp 110.0
.param vdd=1.8
.param tsel=1.0
.include cells.spice
.control
echo "power_uw = $&power_uw"
.endc
.param vdd=1.8
.param tsel=1.0
.end
