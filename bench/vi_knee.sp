cusp-gain vi_knee: knee of one cg_vi top with its degeneration
Vdd vdd 0 {vdd}
Ib pd 0 5u
XRpd vdd sd 0 rppd w=1u l=55u
XMpd pd pd sd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40u pd=40u
XRdp vdd sp 0 rppd w=24u l=55u
XMtp dp pd sp vdd sg13_lv_pmos w=480u l=1u ng=48 as=163.2p ad=163.2p ps=960u pd=960u
Vd dp 0 0
.control
set num_threads=1
op
let vdd_v = v(vdd)
set s_vdd = "$&vdd_v"

* sweep the drop across the whole top from 0 to 0.4 V
let lo = $s_vdd - 0.4
dc vd $&lo $s_vdd 0.001
let drop = $s_vdd - v(dp)
let itop = -i(vd)

* compare with the saturation line through the drops of 0.4 and 0.3 V
let i40 = itop[0]
let i30 = itop[100]
let sline = i40 + (drop - 0.4) * (i40 - i30) / 0.1
let ratio = itop / sline
meas dc vd95 when ratio=0.95 cross=1
meas dc vd98 when ratio=0.98 cross=1
meas dc vd99 when ratio=0.99 cross=1
let knee95 = $s_vdd - vd95
let knee98 = $s_vdd - vd98
let knee99 = $s_vdd - vd99
echo "knee95 = $&knee95"
echo "knee98 = $&knee98"
echo "knee99 = $&knee99"
.endc
.end
