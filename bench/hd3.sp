cusp-gain hd3: third harmonic against amplitude at the attenuator's and the output stage's nodes
* The thd bench's tone (the lesser of 400 mVppd out or 400 mVppd in, from the gain at
* 1 MHz) times hd3_scale. Writes the differential input, the attenuator's input nodes
* ip/in, the attenuator's output current (the copies' drain currents), the TIA's
* outputs and the outputs; meas.hd3 gives the HD3 of each. No row reads it (D1, D2).
* The copies are read on twins, so that the reading names no device inside the core (an
* extracted core renumbers them): a bench copy of each with its own degeneration strip,
* drain and gate following the real copy's through E sources.
.include nominal.inc
.param gsel_here={gsel}
.param hd3_scale=1
.include top.inc
.csparam vin_cm={vin_cm}
.csparam scale={hd3_scale}
Xdut vdd 0 inp inn outp outn vc vref vcm cusp_gain
Cl1 outp 0 1p
Cl2 outn 0 1p
.include opguess.inc
Vdd vdd 0 {vdd}
Vip inps 0 dc {vin_cm} ac 0.5 sin({vin_cm} 0 1meg)
Vin inns 0 dc {vin_cm} ac 0.5 180 sin({vin_cm} 0 1meg 0 0 180)
Rsp inps inp {rsrc_in}
Rsn inns inn {rsrc_in}

* twins of the copies XMcp/XMcn in cg_att
Etwin_iop twin_iop 0 xdut.iop 0 1
Etwin_ion twin_ion 0 xdut.ion 0 1
* The copies' gates are read by their name in the core's extraction (xatt_gp), so
* this bench runs on the drawn core only.
Etwin_gp twin_gp 0 xdut.xcore.xatt_gp 0 1
Etwin_gn twin_gn 0 xdut.xcore.xatt_gn 0 1
XTwinP twin_iop twin_gp twin_sp 0 sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XTwinN twin_ion twin_gn twin_sn 0 sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XTwinRP twin_sp 0 0 rppd w=2u l=24u
XTwinRN twin_sn 0 0 rppd w=2u l=24u

.control
set num_threads=1

* amplitude from the gain at 1 MHz, as the thd bench
ac lin 1 1meg 1meg
let g1 = mag(v(outp)-v(outn))
let vin_ppd = 0.4
if 0.4/g1 < 0.4
  let vin_ppd = 0.4/g1
end
let amp = scale*vin_ppd/4
echo "gain_1mhz = $&g1"
alter @vip[sin] = [ $&vin_cm $&amp 1meg 0 0 0 ]
alter @vin[sin] = [ $&vin_cm $&amp 1meg 0 0 180 ]

* tone with the copies' currents saved
save inp inn xdut.ip xdut.in xdut.xout.tp xdut.xout.tn outp outn @n.xtwinp.nsg13_lv_nmos[ids] @n.xtwinn.nsg13_lv_nmos[ids]
tran 5n 28u 0 5n
let vin = v(inp)-v(inn)
let vip = v(xdut.ip)-v(xdut.in)
let iatt = @n.xtwinp.nsg13_lv_nmos[ids] - @n.xtwinn.nsg13_lv_nmos[ids]
let vtia = v(xdut.xout.tp)-v(xdut.xout.tn)
let vout = v(outp)-v(outn)
write hd3.raw vin vip iatt vtia vout
.endc
.end
