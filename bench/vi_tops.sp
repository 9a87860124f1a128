cusp-gain vi_tops: cg_vi's tops and current under the thd bench's tone
.include nominal.inc
* gsel from the command line ({gsel}), as in the thd bench
.param gsel_here={gsel}
.include top.inc
.csparam vin_cm={vin_cm}
Xdut vdd 0 inp inn outp outn vc vref vcm cusp_gain
Cl1 outp 0 1p
Cl2 outn 0 1p
.include opguess.inc
Vdd vdd 0 {vdd}
Vip inps 0 dc {vin_cm} ac 0.5 sin({vin_cm} 0 1meg)
Vin inns 0 dc {vin_cm} ac 0.5 180 sin({vin_cm} 0 1meg 0 0 180)
Rsp inps inp {rsrc_in}
Rsn inns inn {rsrc_in}
.control
set num_threads=1

* set the amplitude as the thd bench does
ac lin 1 1meg 1meg
let g1 = mag(v(outp)-v(outn))
let vin_ppd = 0.4
if 0.4/g1 < 0.4
  let vin_ppd = 0.4/g1
end
let amp = vin_ppd/4
echo "gain_1mhz = $&g1"
alter @vip[sin] = [ $&vin_cm $&amp 1meg 0 0 0 ]
alter @vin[sin] = [ $&vin_cm $&amp 1meg 0 0 180 ]

* read the top's model Vdsat at the operating point
op
let vdsat_top = @n.xdut.xvi.xmtp.nsg13_lv_pmos[vdss]
echo "vdsat_top = $&vdsat_top"
set s_vdsat = "$&vdsat_top"

* run the tone and find the crest of ip and in
save vdd inp inn xdut.xvi.sp xdut.ip xdut.xvi.sn xdut.in xdut.xvi.s1 xdut.xvi.s2
tran 5n 28u 0 5n
let vsdp = v(xdut.xvi.sp)-v(xdut.ip)
let vsdn = v(xdut.xvi.sn)-v(xdut.in)
meas tran vsdp_min min vsdp from=20u to=28u
meas tran vsdn_min min vsdn from=20u to=28u
meas tran ip_pp pp v(xdut.ip) from=20u to=28u
meas tran ip_max max v(xdut.ip) from=20u to=28u
meas tran in_max max v(xdut.in) from=20u to=28u
meas tran vdd_t avg v(vdd) from=20u to=28u

* report the least drop across a whole top and its PMOS against Vdsat
let crest = ip_max
if in_max > ip_max
  let crest = in_max
end
let topdrop_min = vdd_t - crest
echo "topdrop_min = $&topdrop_min"
let vsd_min = vsdp_min
if vsdn_min < vsdp_min
  let vsd_min = vsdn_min
end
let vsd_over_vdsat = vsd_min - $s_vdsat
echo "vsd_over_vdsat = $&vsd_over_vdsat"

* write the pair's current as the voltage across RS for meas.thd
let vout = v(xdut.xvi.s1)-v(xdut.xvi.s2)
let vin = v(inp)-v(inn)
write thd.raw vout vin
.endc
.end
