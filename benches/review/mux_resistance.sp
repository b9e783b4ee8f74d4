Range mux on-resistance against tap voltage
.include ../quantizer.spice

* 1 mV across the selected gate, swept with the tap
vdd vdd 0 {vdd}
vtap wide 0 1.0
vacross out wide 1m
vnarrow narrow wide 0
vrange range 0 0
vrange_b range_b 0 {vdd}
xmux wide narrow out range range_b vdd 0 range_mux

.control
set num_threads=1
dc vtap 0.8 1.6 0.005
let resistance = 1m / abs(i(vacross))
meas dc wide_max_ohm max resistance from=0.9 to=1.5
meas dc wide_at_0v9_ohm find resistance at=0.9
meas dc wide_at_1v5_ohm find resistance at=1.5
alter vrange dc = {vdd}
alter vrange_b dc = 0
dc vtap 0.8 1.6 0.005
let resistance = 1m / abs(i(vacross))
meas dc narrow_max_ohm max resistance from=0.9 to=1.5
.endc
.end
