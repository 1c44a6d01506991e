rutsa noise: input-referred noise of the sense amplifier at the start of a read, an estimate from .noise

* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* amplifier is linearized at the balance it holds at the start of a read. KLU breaks .noise
.option sparse

vsupply vdd 0 {vdd}
vss vss 0 0
vse se 0 {vdd}
vpd pd 0 {vdd}

* data lines at their precharge level, and the split v(dl) - v(dlb) is the input
vdlb dlb vdd 0
vsplit dl dlb 0 ac 1

x1 vdd vss dl dlb se pd sa_out sa_outb mirror mirrorb sense_amp

.control
set num_threads=1

* balance at zero split
op
let balance_out_v = v(sa_out)
let balance_outb_v = v(sa_outb)
let balance_mirror_v = v(mirror)
echo "balance_out_v = $&balance_out_v"
echo "balance_outb_v = $&balance_outb_v"
echo "balance_mirror_v = $&balance_mirror_v"

* band from 1 Hz, so flicker noise over any sequence shorter than a second counts, up to
* 1/(2 pi tau) of the shortest resolve delay of the drawn slice (0.77 ns at ff_hot, vhl_sel 0),
* which is the widest band at every corner
let tau_resolve = 0.77e-9
let band_top = 1 / (2 * pi * tau_resolve)
let band_mhz = band_top / 1e6
echo "band_mhz = $&band_mhz"
noise v(sa_out, sa_outb) vsplit dec 50 1 $&band_top
let noise_mv = inoise_total * 1000
echo "noise_mv = $&noise_mv"

* white input noise density where the band ends
setplot noise1
let density = inoise_spectrum[length(inoise_spectrum) - 1] * 1e9
echo "density_nv = $&density"
.endc
.end
