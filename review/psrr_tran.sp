* olive_ref VREF supply rejection at 100 Hz in the time domain, against the AC figure of the psrr bench
.param amplitude=10m
.param settle=10m
.param periods=5
vsup vdd 0 dc {vdd} sin({vdd} {amplitude} 100 0)
xdut vdd 0 vref iout trim3 trim2 trim1 trim0 olive_ref
cload vref 0 1p
vmeas iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=20
etrim3 trim3 0 vdd 0 {trim_bit3}
etrim2 trim2 0 vdd 0 {trim_bit2}
etrim1 trim1 0 vdd 0 {trim_bit1}
etrim0 trim0 0 vdd 0 {trim_bit0}
.csparam ripple = {amplitude}
.csparam t_settle = {settle}
.csparam t_stop = {settle + periods / 100}

.control
option method=gear
tran 10u $&t_stop 0 10u

* uniform 10 us grid, so the window holds whole periods exactly
linearize v(vref)
let step = time[1] - time[0]
let first = floor(t_settle / step + 0.5)
let last = length(time) - 1
let window_time = time[first,last]
let vref_window = v(vref)[first,last]

* 100 Hz component by trapezoidal correlation
let phase = 2 * pi * 100 * window_time
let vref_dev = vref_window - mean(vref_window)
let in_phase = vref_dev * sin(phase)
let quadrature = vref_dev * cos(phase)
let points = length(window_time)
let span = window_time[points - 1] - window_time[0]
let sine_part = step * (mean(in_phase) * points - (in_phase[0] + in_phase[points - 1]) / 2) * 2 / span
let cosine_part = step * (mean(quadrature) * points - (quadrature[0] + quadrature[points - 1]) / 2) * 2 / span
let amplitude_uv = 1e6 * sqrt(sine_part^2 + cosine_part^2)
let rejection = -20 * log10(amplitude_uv * 1e-6 / ripple)
echo "tran_vref_amplitude_uv = $&amplitude_uv"
echo "tran_psrr_100hz_db = $&rejection"
.endc
.end
