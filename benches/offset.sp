sense amplifier offset, zero-split floor and the Schmitt buffers' falling trips

vsupply vdd 0 {vdd}
vss vss 0 0
vse se 0 {vdd}
vpd pd 0 {vdd}

* dlb sits at vdd and dl is stepped around it, so the split is v(dl) - v(dlb)
vdlb dlb vdd 0
vsplit dl dlb 0

x1 vdd vss dl dlb se pd sa_out sa_outb mirror mirrorb sense_amp

* the buffers whose trips are measured, one for each output, on ramps of their own
vsel vsel 0 {vdd}
vtrip tin 0 dc {vdd} pwl(0 {vdd} 20n {vdd} 200n 0)
xtrip vdd vss tin vsel trip schmitt_buffer
xtripb vdd vss tin vsel trip_b schmitt_buffer

.control
set num_threads=1

* balance point
op
let vd = v(vdd)
let vhalf = vd / 2
set supply = "$&vd"
set half = "$&vhalf"
let floor_a = v(sa_out)
let floor_b = v(sa_outb)
set floor_a = "$&floor_a"
set floor_b = "$&floor_b"
let vds_margin_v = @m.x1.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let gm_n = @m.x1.xm1.msky130_fd_pr__nfet_01v8[gm]
let gm_p = @m.x1.xm3.msky130_fd_pr__pfet_01v8_lvt[gm]
let area_n = @m.x1.xm1.msky130_fd_pr__nfet_01v8[w] * @m.x1.xm1.msky130_fd_pr__nfet_01v8[l] * 1e12
let area_p = @m.x1.xm3.msky130_fd_pr__pfet_01v8_lvt[w] * @m.x1.xm3.msky130_fd_pr__pfet_01v8_lvt[l] * 1e12
let area_t1 = @m.xtrip.xm1.msky130_fd_pr__pfet_01v8[w] * @m.xtrip.xm1.msky130_fd_pr__pfet_01v8[l] * 1e12
let area_t2 = @m.xtrip.xm2.msky130_fd_pr__pfet_01v8[w] * @m.xtrip.xm2.msky130_fd_pr__pfet_01v8[l] * 1e12
let area_tf = @m.xtrip.xm5.msky130_fd_pr__pfet_01v8[w] * @m.xtrip.xm5.msky130_fd_pr__pfet_01v8[l] * 1e12
set area_t1 = "$&area_t1"
set area_t2 = "$&area_t2"
set area_tf = "$&area_tf"

* sigma shares, an estimate from pelgrom coefficients (3.36 mv um nfet, 13.9 mv um lvt pfet) and the measured gm ratio
let share_m1_mv = 3.36 / sqrt(2 * area_n)
let share_m2_mv = share_m1_mv
let share_m3_mv = 13.9 / sqrt(2 * area_p) * gm_p / gm_n
let share_m4_mv = share_m3_mv
let sigma_pair_mv = sqrt(share_m1_mv^2 + share_m2_mv^2)
let sigma_mirror_mv = sqrt(share_m3_mv^2 + share_m4_mv^2)
let sigma_estimate_mv = sqrt(sigma_pair_mv^2 + sigma_mirror_mv^2)
let gm_ratio = gm_p / gm_n

echo "vds_margin_v = $&vds_margin_v"
echo "gm_ratio = $&gm_ratio"
echo "share_m1_mv = $&share_m1_mv"
echo "share_m2_mv = $&share_m2_mv"
echo "share_m3_mv = $&share_m3_mv"
echo "share_m4_mv = $&share_m4_mv"
echo "sigma_pair_mv = $&sigma_pair_mv"
echo "sigma_mirror_mv = $&sigma_mirror_mv"
echo "sigma_estimate_mv = $&sigma_estimate_mv"

* offset of half a: the split at which sa_out equals its own diode node
dc vsplit -0.08 0.08 0.0002
let balance = v(sa_out) - v(mirror)
meas dc vos when balance=0
meas dc vmid find v(sa_out) when balance=0
let vos_mv = vos * 1000
let vmid_v = vmid

echo "vos_mv = $&vos_mv"
echo "vmid_v = $&vmid_v"

* falling trips along a slow ramp, upper pair first. A measure on a falling dc sweep gave
* crossings that were not on the curve, so the trips come from a transient
save v(tin) v(xtrip.x) v(xtripb.x) @m.xtrip.xm1.msky130_fd_pr__pfet_01v8[gm] @m.xtrip.xm5.msky130_fd_pr__pfet_01v8[gm]
tran 0.5n 200n
meas tran vhl_upper_a find v(tin) when v(xtrip.x)=$half rise=1
meas tran vhl_upper_b find v(tin) when v(xtripb.x)=$half rise=1
meas tran t_upper when v(xtrip.x)=$half rise=1

* trip sigma, an estimate: each ratioed device's pelgrom sigma (5.86 mv um pfet) times its share,
* d(trip) = (gm1 dvt1 + gmf (dvt2 - dvtf)) / (gm1 + gmf), the gm read 2 ns (about 20 mV) above the trip
let t_probe = t_upper - 2e-9
meas tran gm_1 find @m.xtrip.xm1.msky130_fd_pr__pfet_01v8[gm] at=$&t_probe
meas tran gm_f find @m.xtrip.xm5.msky130_fd_pr__pfet_01v8[gm] at=$&t_probe
let share_1 = gm_1 / (gm_1 + gm_f)
let share_f = gm_f / (gm_1 + gm_f)
let sigma_1_mv = 5.86 / sqrt($area_t1)
let sigma_2_mv = 5.86 / sqrt($area_t2)
let sigma_f_mv = 5.86 / sqrt($area_tf)
let trip_sigma_estimate_mv = sqrt((share_1 * sigma_1_mv)^2 + (share_f * sigma_2_mv)^2 + (share_f * sigma_f_mv)^2)
set vhl_upper_a = "$&vhl_upper_a"
set vhl_upper_b = "$&vhl_upper_b"
set share_1 = "$&share_1"
set share_f = "$&share_f"
set trip_sigma = "$&trip_sigma_estimate_mv"

alter vsel dc=0
tran 0.5n 200n
meas tran vhl_lower_a find v(tin) when v(xtrip.x)=$half rise=1
meas tran vhl_lower_b find v(tin) when v(xtripb.x)=$half rise=1
set vhl_lower_a = "$&vhl_lower_a"
set vhl_lower_b = "$&vhl_lower_b"

let floor_v = min($floor_a, $floor_b)
let vhl_upper_v = max($vhl_upper_a, $vhl_upper_b)
let vhl_lower_v = max($vhl_lower_a, $vhl_lower_b)
let gap_upper_mv = min($floor_a - $vhl_upper_a, $floor_b - $vhl_upper_b) * 1000
let gap_lower_mv = min($floor_a - $vhl_lower_a, $floor_b - $vhl_lower_b) * 1000
let trip_sigma_estimate_mv = $trip_sigma
let gap_upper_sigmas = gap_upper_mv / trip_sigma_estimate_mv

echo "note: floor_v, the trips and the gaps are DC, the floor at balance with no split; the dip after se rises is the zerosplit bench's sa_min_v"
echo "floor_v = $&floor_v"
echo "vhl_upper_v = $&vhl_upper_v"
echo "vhl_lower_v = $&vhl_lower_v"
echo "gap_upper_mv = $&gap_upper_mv"
echo "gap_lower_mv = $&gap_lower_mv"
echo "trip_share_m1 = $share_1"
echo "trip_share_m5 = $share_f"
echo "trip_sigma_estimate_mv = $&trip_sigma_estimate_mv"
echo "gap_upper_sigmas = $&gap_upper_sigmas"
.endc
.end
