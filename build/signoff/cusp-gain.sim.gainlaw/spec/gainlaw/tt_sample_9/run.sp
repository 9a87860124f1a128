* run at tt, 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=9 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.include cells.spice
.param gsel=1
.param vref_v=0.5 vcm_v=0.6 vin_cm=0.9 rsrc_in=50
.param vc_top=0.163 vc_bot=0.837
.param vc_v={vc_bot + gsel*(vc_top - vc_bot)}
Vvref vref_s 0 {vref_v}
Rvref vref_s vref 10k
Vvcm vcm_s 0 {vcm_v}
Rvcm vcm_s vcm 1k
Vvc vc_s 0 dc {vc_v} pwl(0 {vc_v} 1 {vc_v})
Rvc vc_s vc 1k
.subckt cg_vi vdd vss inp inn ip in vt ib
XM1 ip inp s1 vss sg13_lv_nmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=80u pd=80u
XM2 in inn s2 vss sg13_lv_nmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=80u pd=80u
XRS1 s1 rs1 vss rppd w=4u l=20u
XRS2 rs1 rs2 vss rppd w=4u l=20u
XRS3 rs2 s2 vss rppd w=4u l=20u
XMt1 s1 cmg vss vss sg13_lv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80u pd=80u
XMt2 s2 cmg vss vss sg13_lv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80u pd=80u
XMbd ib ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbn pd ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRpd vdd sd vss rppd w=1u l=52u
XMpd pd pd sd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRdp vdd sp vss rppd w=20u l=52u
XMtp ip pd sp vdd sg13_lv_pmos w=200u l=1u ng=20 as=68p ad=68p ps=400u pd=400u
XRdn vdd sn vss rppd w=20u l=52u
XMtn in pd sn vdd sg13_lv_pmos w=200u l=1u ng=20 as=68p ad=68p ps=400u pd=400u
Vlpc1 ip ipc dc 0
Vlpc2 in inc dc 0
Xcm vdd vss ipc inc vt cmg ibc cg_cmamp
XCcg cmg vss cap_cmim w=58u l=58u
XRpc vdd sc vss rppd w=1u l=52u
XMpc ibc pd sc vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Cw_ip ip vss 10f
Cw_in in vss 10f
.ends cg_vi
.subckt cg_att vdd vss ip in iop ion vg vt ib ib2
XR2p ip vgp vss rppd w=4u l=20u
XR2n in vgn vss rppd w=4u l=20u
XR1p1 ip vg vgn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XR1p2 ip vg vgn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XR1p3 ip vg vgn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XR1p4 ip vg vgn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XR1p5 ip vg vgn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XR1n1 in vg vgp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XR1n2 in vg vgp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XR1n3 in vg vgp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XR1n4 in vg vgp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XR1n5 in vg vgp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
Vlpa vgp vgpf dc 0
Vlpb vgn vgnf dc 0
Xota vdd vss vgnf vgpf vgp vgn gp gn vr ib cg_ota2
Vlpo1 vgp vgpc dc 0
Vlpo2 vgn vgnc dc 0
Xcma vdd vss vgpc vgnc vt cmo ib2 cg_cmamp
XMls vr cmo vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRls vdd vr vss rppd w=1u l=170u
XCcm cmo vss cap_cmim w=130u l=130u
XMcp iop gp vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcn ion gn vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_vgp vgp vss 5f
Cw_vgn vgn vss 5f
.ends cg_att
.subckt cg_out vdd vss iop ion outp outn vg vt vcm ib1 ib2 ib3 ib4
XRcap vdd iop vss rppd w=4u l=100u
XRcan vdd ion vss rppd w=4u l=100u
XMtp iop cmg vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtn ion cmg vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vlps1 iop iopc dc 0
Vlps2 ion ionc dc 0
Xcm vdd vss iopc ionc vt cmg ib2 cg_cmamp
XCcg cmg vss cap_cmim w=36u l=36u
Vlpt1 iop iopf dc 0
Vlpt2 ion ionf dc 0
Xtia vdd vss iopf ionf tp tn gtp gtn vr ib1 cg_ota2 cw=49u
Vlpo1 tp tpc dc 0
Vlpo2 tn tnc dc 0
Xcmt vdd vss tpc tnc vt cmo ib4 cg_cmamp
XMls vr cmo vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRls vdd vr vss rppd w=1u l=170u
XCcm cmo vss cap_cmim w=130u l=130u
XRFp1 iop vg tn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFp2 iop vg tn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFp3 iop vg tn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFp4 iop vg tn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFp5 iop vg tn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFp6 iop vg tn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFp7 iop vg tn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFp8 iop vg tn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFp9 iop vg tn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFn1 ion vg tp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFn2 ion vg tp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFn3 ion vg tp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFn4 ion vg tp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFn5 ion vg tp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFn6 ion vg tp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFn7 ion vg tp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFn8 ion vg tp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFn9 ion vg tp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRinp tn dp vss rppd w=4u l=120u
XRinn tp dn vss rppd w=4u l=120u
XRfbp1 dp fbp1 vss rppd w=4u l=120u
XRfbp2 fbp1 fbp2 vss rppd w=4u l=120u
XRfbp3 fbp2 fbp3 vss rppd w=4u l=120u
XRfbp4 fbp3 fbp4 vss rppd w=4u l=120u
XRfbp5 fbp4 fbp5 vss rppd w=4u l=120u
XRfbp6 fbp5 fbp6 vss rppd w=4u l=120u
XRfbp7 fbp6 outnf vss rppd w=4u l=120u
Vlpd3 outn outnf dc 0
XRfbn1 dn fbn1 vss rppd w=4u l=120u
XRfbn2 fbn1 fbn2 vss rppd w=4u l=120u
XRfbn3 fbn2 fbn3 vss rppd w=4u l=120u
XRfbn4 fbn3 fbn4 vss rppd w=4u l=120u
XRfbn5 fbn4 fbn5 vss rppd w=4u l=120u
XRfbn6 fbn5 fbn6 vss rppd w=4u l=120u
XRfbn7 fbn6 outpf vss rppd w=4u l=120u
Vlpd4 outp outpf dc 0
Vlpd1 dp dpf dc 0
Vlpd2 dn dnf dc 0
Xdrv vdd vss dpf dnf outp outn vcm ib3 cg_drv
Cw_iop iop vss 10f
Cw_ion ion vss 10f
Cw_tp tp vss 10f
Cw_tn tn vss 10f
.ends cg_out
.subckt cg_core vdd vss vc vref ip in iop ion vg vt ib1 ib2 ib3
Xctrl vdd vss vc vref vg vt ib1 cg_ctrl
Xatt vdd vss ip in iop ion vg vt ib2 ib3 cg_att
Cw_vg vg vss 40f
.ends cg_core
.subckt cusp_gain vdd vss inp inn outp outn vc vref vcm
Xbias vdd vss b1 b2 b3 b4 b5 b6 b7 b8 cg_bias
Xcore vdd vss vc vref ip in iop ion vg vt b1 b2 b3 cg_core
Xvi vdd vss inp inn ip in vt b4 cg_vi
Xout vdd vss iop ion outp outn vg vt vcm b5 b6 b7 b8 cg_out
Cw_vt vt vss 60f
.ends cusp_gain
Xdut vdd 0 inp inn outp outn vc vref vcm cusp_gain
Cl1 outp 0 1p
Cl2 outn 0 1p
Vicm inns 0 {vin_cm}
Rsp inps inp {rsrc_in}
Rsn inns inn {rsrc_in}
.nodeset v(xdut.vt)={vdd-0.25} v(xdut.ip)={vdd-0.25} v(xdut.in)={vdd-0.25}  v(xdut.xcore.xatt.vgp)={vdd-0.25} v(xdut.xcore.xatt.vgn)={vdd-0.25}  v(xdut.iop)={vdd-0.25} v(xdut.ion)={vdd-0.25}  v(xdut.xout.tp)={vdd-0.25} v(xdut.xout.tn)={vdd-0.25}  v(xdut.xout.dp)={vdd-0.25-(vdd-0.85)/8} v(xdut.xout.dn)={vdd-0.25-(vdd-0.85)/8}  v(outp)=0.6 v(outn)=0.6
Vdd vdd 0 {vdd}
Vsig inps inns dc 0 ac 1
.control
set num_threads=1
alter vsig dc = 0.5m
dc vvc 0.10 0.90 0.01
set p1 = $curplot
alter vsig dc = -0.5m
dc vvc 0.10 0.90 0.01
set p2 = $curplot
setplot new
let vc = vector(81)*0.01 + 0.10
let gain = abs(({$p1}.v(outp) - {$p1}.v(outn)) - ({$p2}.v(outp) - {$p2}.v(outn)))/1m
write gainlaw.raw vc gain
.endc
.param vdd=1.2
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
