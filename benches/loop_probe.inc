* Loop gain at a break between probe_y (driver side) and probe_x (load side)
* Voltage and current injection are combined, so the loading on both sides of the break counts:
* T = (Tv Ti - 1)/(Tv + Ti + 2).
vinj probe_x probe_y dc 0 ac 1
iinj 0 probe_x dc 0 ac 0

.control
ac dec 40 10 2g
let tv = -v(probe_y)/v(probe_x)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10 2g
let ti = i(vinj)/(1 - i(vinj))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_mag = abs(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover_hz when loop_mag=1 cross=last
meas ac phase_at_crossover find loop_phase at=$&crossover_hz
meas ac dc_loop_gain find loop_mag at=1k
meas ac dc_loop_phase find loop_phase at=1k
let phase_margin_deg = 180 + phase_at_crossover
let crossover_mhz = crossover_hz/1e6
print phase_margin_deg crossover_mhz dc_loop_gain dc_loop_phase
rusage time
.endc
