sense amplifier offset, zero-split floor and pair margin

vsupply vdd 0 {vdd}
vss vss 0 0
vse se 0 {vdd}
vpd pd 0 {vdd}

* dlb sits at vdd and dl is stepped around it, so the split is v(dl) - v(dlb)
vdlb dlb vdd 0
vsplit dl dlb 0

x1 vdd vss dl dlb se pd sa_out sa_outb mirror mirrorb sense_amp

.control
set num_threads=1

* balance point
op
let floor_v = v(x1.tail_a)
let vds_margin_v = @m.x1.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let gm_n = @m.x1.xm1.msky130_fd_pr__nfet_01v8[gm]
let gm_p = @m.x1.xm3.msky130_fd_pr__pfet_01v8_lvt[gm]
let area_n = @m.x1.xm1.msky130_fd_pr__nfet_01v8[w] * @m.x1.xm1.msky130_fd_pr__nfet_01v8[l] * 1e12
let area_p = @m.x1.xm3.msky130_fd_pr__pfet_01v8_lvt[w] * @m.x1.xm3.msky130_fd_pr__pfet_01v8_lvt[l] * 1e12

* sigma shares, an estimate from pelgrom coefficients (3.36 mv um nfet, 13.9 mv um lvt pfet) and the measured gm ratio
let share_m1_mv = 3.36 / sqrt(2 * area_n)
let share_m2_mv = share_m1_mv
let share_m3_mv = 13.9 / sqrt(2 * area_p) * gm_p / gm_n
let share_m4_mv = share_m3_mv
let sigma_pair_mv = sqrt(share_m1_mv^2 + share_m2_mv^2)
let sigma_mirror_mv = sqrt(share_m3_mv^2 + share_m4_mv^2)
let sigma_estimate_mv = sqrt(sigma_pair_mv^2 + sigma_mirror_mv^2)
let gm_ratio = gm_p / gm_n

echo "floor_v = $&floor_v"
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
.endc
.end
