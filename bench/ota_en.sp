cusp-gain ota_en: input-referred noise of cg_ota2 at 1 MHz, in the attenuator's and the TIA's loops
* Each OTA holds its outputs as the attenuator holds its virtual grounds: outp fed back
* to inn, outn to inp (a differential follower, noise gain 1). The noise source is a
* 0 V source in the inn feedback wire, so inoise is the OTA's own en. Loads: the
* attenuator's R2 strips (4u x 20u) and 1.5 pF per side, the TIA's driver input strips
* (4u x 60u) and 1 pF, each to a bench source at vt, so no DC flows in them. The bias
* is cg_bias itself (its corners move the OTA's currents as in the whole circuit).
* A bench servo sets vcmref so the outputs sit at vt, as the outer CM loops do.
Vdd vdd 0 {vdd}
Vt vt 0 {vdd-0.25}

* bias
Xbias vdd 0 iba ibt ib3 ib4 ib5 ib6 ib7 ib8 cg_bias
XMd3 ib3 ib3 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMd4 ib4 ib4 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMd5 ib5 ib5 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMd6 ib6 ib6 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMd7 ib7 ib7 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMd8 ib8 ib8 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* attenuator OTA with cg_att's compensation
Vida vdd vdda 0
Vna inna aop dc 0 ac 1
Vpa inpa aon dc 0
Xa vdda 0 inpa inna aop aon agp agn acp acn avr iba aop aon cg_ota2
XCap aop acp cap_cmim w=32u l=32u
XCan aon acn cap_cmim w=32u l=32u
XCgap agp 0 cap_cmim w=14u l=14u
XCgan agn 0 cap_cmim w=14u l=14u
XR2p aop vt 0 rppd w=4u l=20u
XR2n aon vt 0 rppd w=4u l=20u
Cla aop 0 1.5p
Cln aon 0 1.5p
Bacm avr 0 v = v(vt) - 100*((v(aop)+v(aon))/2 - v(vt))

* TIA OTA with cg_out's instance sizes and Miller compensation
Vidt vdd vddt 0
Vnt innt top dc 0 ac 0
Vpt inpt ton dc 0
Xt vddt 0 inpt innt top ton tgp tgn tcp tcn tvr ibt top ton cg_ota2 lload=10u wsink=8u lsdeg=4u
XCmtp top tzp cap_cmim w=28u l=28u
XCmtn ton tzn cap_cmim w=28u l=28u
XRztp tzp tgp 0 rppd w=1u l=30u
XRztn tzn tgn 0 rppd w=1u l=30u
XRip top vt 0 rppd w=4u l=60u
XRin ton vt 0 rppd w=4u l=60u
Ctp top 0 1p
Ctn ton 0 1p
Btcm tvr 0 v = v(vt) - 100*((v(top)+v(ton))/2 - v(vt))

.control
set num_threads=1
op
let ocm_a_mv = 1000*((v(aop)+v(aon))/2 - v(vt))
let ocm_t_mv = 1000*((v(top)+v(ton))/2 - v(vt))
let idd_a_ua = 1e6*i(vida)
let idd_t_ua = 1e6*i(vidt)
let hf1_a_mv = 1000*(v(vdd) - v(xa.f1))
let vgp_a_mv = 1000*v(agp)
let vgp_t_mv = 1000*v(tgp)
echo "ocm_a_mv = $&ocm_a_mv"
echo "ocm_t_mv = $&ocm_t_mv"
echo "idd_a_ua = $&idd_a_ua"
echo "idd_t_ua = $&idd_t_ua"
echo "hf1_a_mv = $&hf1_a_mv"
echo "vgp_a_mv = $&vgp_a_mv"
echo "vgp_t_mv = $&vgp_t_mv"

* attenuator OTA
noise v(aop,aon) vna dec 1 1meg 1meg
setplot noise1
let en_nv = 1e9*inoise_spectrum
echo "en_nv = $&en_nv"

* TIA OTA
setplot const
alter @vna[acmag] = 0
alter @vnt[acmag] = 1
noise v(top,ton) vnt dec 1 1meg 1meg
setplot noise2
let en_tia_nv = 1e9*inoise_spectrum
echo "en_tia_nv = $&en_tia_nv"
.endc
.end
