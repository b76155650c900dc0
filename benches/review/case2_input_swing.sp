case 2 input device current and gm over the buffer input swing
* ----------------------------------------------------------------------------
* case2_input_swing.sp   Input device ID and gm versus gate
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* ----------------------------------------------------------------------------
* Input devices
* ----------------------------------------------------------------------------

* Sources are grounded, as in the pseudo-differential stage. One device has
* its bulk at 0 V and the other has it forward biased by 0.2 V.
vd     d 0 0.3
vg     g 0 0.3
vbf    bf 0 0.2
xinz   d g 0 0  sky130_fd_pr__nfet_01v8_lvt W=20 L=2
xinf   d g 0 bf sky130_fd_pr__nfet_01v8_lvt W=20 L=2

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Gate sweep
* ----------------------------------------------------------------------------

save @m.xinz.msky130_fd_pr__nfet_01v8_lvt[id] @m.xinz.msky130_fd_pr__nfet_01v8_lvt[gm]
save @m.xinf.msky130_fd_pr__nfet_01v8_lvt[id] @m.xinf.msky130_fd_pr__nfet_01v8_lvt[gm]
dc vg 0.2 0.4 0.1

let id_z = @m.xinz.msky130_fd_pr__nfet_01v8_lvt[id] * 1e9
let gm_z = @m.xinz.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6
let id_f = @m.xinf.msky130_fd_pr__nfet_01v8_lvt[id] * 1e9
let gm_f = @m.xinf.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6

* ----------------------------------------------------------------------------
* Bulk at 0 V
* ----------------------------------------------------------------------------

let v = id_z[0]
echo "id_vb0_vg200_na = $&v"
let v = id_z[1]
echo "id_vb0_vg300_na = $&v"
let v = id_z[2]
echo "id_vb0_vg400_na = $&v"
let v = gm_z[0]
echo "gm_vb0_vg200_us = $&v"
let v = gm_z[1]
echo "gm_vb0_vg300_us = $&v"
let v = gm_z[2]
echo "gm_vb0_vg400_us = $&v"
let v = gm_z[1] / gm_z[0]
echo "gm_ratio_vb0_300_200 = $&v"
let v = gm_z[2] / gm_z[1]
echo "gm_ratio_vb0_400_300 = $&v"
let v = gm_z[2] / gm_z[0]
echo "gm_ratio_vb0_400_200 = $&v"
let v = id_z[2] / id_z[1]
echo "id_ratio_vb0_400_300 = $&v"

* ----------------------------------------------------------------------------
* Bulk at 0.2 V
* ----------------------------------------------------------------------------

let v = id_f[0]
echo "id_vb200_vg200_na = $&v"
let v = id_f[1]
echo "id_vb200_vg300_na = $&v"
let v = id_f[2]
echo "id_vb200_vg400_na = $&v"
let v = gm_f[0]
echo "gm_vb200_vg200_us = $&v"
let v = gm_f[1]
echo "gm_vb200_vg300_us = $&v"
let v = gm_f[2]
echo "gm_vb200_vg400_us = $&v"
let v = gm_f[1] / gm_f[0]
echo "gm_ratio_vb200_300_200 = $&v"
let v = gm_f[2] / gm_f[1]
echo "gm_ratio_vb200_400_300 = $&v"
let v = gm_f[2] / gm_f[0]
echo "gm_ratio_vb200_400_200 = $&v"
let v = id_f[2] / id_f[1]
echo "id_ratio_vb200_400_300 = $&v"
.endc
.end
