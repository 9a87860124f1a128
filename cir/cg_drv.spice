* cg_drv: the output driver's OTA, cg_ota2's circuit for the driver's loops
.subckt cg_drv vdd vss inp inn outp outn vcmref ib

* first stage: cg_ota2's folded pair with its cascode-gate CMFB; 20u/2u cascodes,
* since gp sits on the bare loads below (no load cascodes) and 20u keeps their Vsd
* within 0.15 V at ss_cold
Xfs vdd vss inp inn f1 f2 gp gn cms vcmref ib cg_ota_fs wc=20u ngc=2 lc=2u lpc=2u

* bottom loads, 10 uA each
* Two ib units with their 0.15 V of degeneration: a noise conductance near 1/15 kOhm
* against the pair's 0.6 mS. No cascode, since the degeneration raises ro fivefold.
XM7 gp ib n7 vss sg13_lv_nmos w=16u l=8u ng=2 as=5.44p ad=5.44p ps=32u pd=32u
XM8 gn ib n8 vss sg13_lv_nmos w=16u l=8u ng=2 as=5.44p ad=5.44p ps=32u pd=32u
XR7 n7 vss vss rppd w=2u l=115u
XR8 n8 vss vss rppd w=2u l=115u

* output CM sense: 2 x 100 kOhm rhigh (a 0.14 uA load per 28 mV of DM swing)
* loop probes (0 V, wires except in the stb benches, which put their AC there)
Vlpcm1 outp outpc dc 0
Vlpcm2 outn outnc dc 0
XRcp outpc cms vss rhigh w=1u l=74u
XRcn outnc cms vss rhigh w=1u l=74u

* CM-sense attenuator: rhigh 1u x 7.4u (10 kOhm) from cms to vcmref scales the CM loop
* gain by 10k/(10k + 50k) and leaves the CM operating point where it is (cms = vcmref
* only when the output CM is vcmref). The driver has no outer CM loop, and its own
* CM loop through Rfb needs the cut (docs/notes/out-cm-loops.md).
XRca cms vcmref vss rhigh w=1u l=7.4u

* second stage: sinks of W/L = 3.5 at L = 1u, no degeneration (no copies of these sinks)
* Their Vgs is gp's level, which has a narrow window at 1.08 V: above the bottom loads'
* 0.15 V of degeneration, their Vdsat and the swing (about 0.42 V), below f1 less the PMOS
* cascodes' Vsd and the swing (about 0.60 V). W/L 3.5 puts gp near 0.48 V there; W/L 2
* (4u/2u) held it at 0.57 V at ff, 1.08 V, 85 C, bcs, where the cascodes left saturation at
* the crest (docs/notes/thd-drv-lowv.md).
* Loads: 36 squares of 1u rppd (9.4 kOhm) from vdd, carrying (vdd - output level)/9.4 kOhm
* a side (64 uA with the outputs at vcm = 0.6 V, tt); the sinks' gm drives the 1 pF loads.
XMsp outp gp vss vss sg13_lv_nmos w=3.5u l=1u as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMsn outn gn vss vss sg13_lv_nmos w=3.5u l=1u as=1.19p ad=1.19p ps=7.68u pd=7.68u
XRlp vdd outp vss rppd w=1u l=36u
XRln vdd outn vss rppd w=1u l=36u

* compensation: Cc near 1.0 pF (26u x 26u at the kit's 1.5 fF/um2) from each output to
* its fold node
* With Go = 7 around it (feedback factor 1/8) the loop crosses at 9-17 MHz over the
* corners. Read with both injections (stb_out), 24u x 24u left 54 deg at ff_hot, the most
* bias, and 26u left 63 with 4u/2u sinks, 72 with the 3.5u/1u sinks (their gm moves the
* second pole up); Cc scales with the pair's gm. On the fold nodes Cc also passes
* the pair's current forward to the output (docs/notes/ota-first-stage.md); the driver
* keeps it there, since it has no load cascodes whose sources could take Cc.
XCcp outp f1 cap_cmim w=26u l=26u
XCcn outn f2 cap_cmim w=26u l=26u

* wire estimates
Cw_gp gp vss 3f
Cw_gn gn vss 3f
Cw_f1 f1 vss 3f
Cw_f2 f2 vss 3f
.ends cg_drv
