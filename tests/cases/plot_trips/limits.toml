# two corners and the trip rows' limits, as in signoff/spelter_trip.limits.toml
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "hot"
process = "ff"
vdd = 1.98
temp = 125

[[spec]]
name = "trip_rise_t0"
figure = "trip.rise_t0_c"
min = 60
max = 90
at = {vdd = [1.62, 1.98]}

[[spec]]
name = "trip_rise_t1"
figure = "trip.rise_t1_c"
min = 85
max = 115
at = {vdd = [1.62, 1.98]}

[[spec]]
name = "trip_fall_t0"
figure = "trip.hyst_t0_c"
max = 2
at = {vdd = [1.62, 1.98]}

[[spec]]
name = "trip_fall_t1"
figure = "trip.hyst_t1_c"
max = 2
at = {vdd = [1.62, 1.98]}

[[spec]]
name = "hyst_t0"
figure = "trip.hyst_t0_c"
max = 1
at = {vdd = [1.62, 1.98]}
stretch = true

[[spec]]
name = "hyst_t1"
figure = "trip.hyst_t1_c"
max = 1
at = {vdd = [1.62, 1.98]}
stretch = true
