# cusp-gain blocks

This page tells you what each subcircuit in `cir/` does and how the blocks meet. The
reasons for each device's size stand beside the device in its file; the figures come
from the runs that the datasheet names.

## cusp_gain (top)

You drive `inp`/`inn` differentially at 0.90 V of common mode and read `outp`/`outn`
into 1 pF a side at `vcm`. `vc` against `vref` sets the gain. The chain is
cg_vi, then cg_att (inside cg_core, with cg_ctrl), then cg_out; cg_bias feeds every
block 5 uA.

## cg_vi: the V-to-I input stage

A degenerated NMOS pair turns the input voltage into the currents ip/in, i = vid/RS_eff.
RS is two Ru strips, matched to R2 in cg_att, with one 240 uA tail at its centre tap;
a cg_cmamp loop holds ip/in at the cell level vt. A fast AC-coupled path beside it (a
20 uA pair on ip/in's CM, sensed through 400 kOhm strips, into the tail gate through 5 pF)
holds that CM at twice the signal frequency, where the R1 cells' even-order current would
otherwise return as third order (`docs/notes/vi-cm-hold.md`). kS' = RS_eff/R2 is about 2.7.

## cg_att: the current-mode attenuator

From each of ip/in, R2 (one Ru) goes to its own virtual ground and R1 (five triode unit
cells on vg, wells on vt) to the opposite one, so ia = i (R1 - R2)/(R1 + R2) =
i (1 - x)/(1 + x). cg_ota2 holds the virtual grounds vgp/vgn at vt: its DM loop runs
through its sinks, and copies of the sinks (same size, gates on gp/gn, drains at the
TIA's summing nodes, which also sit at vt) hand the sink currents on to cg_out. The law
needs Gm (R1 + R2) >> 1. The OTA's own CMFB has a few tens of mV of systematic offset,
so an outer loop (cg_cmamp) senses vgp/vgn against vt and sets the OTA's CM reference.

## cg_ctrl: the replica-servoed control generator

cg_ctrl makes the gate line vg from vc and vref so that a replica triode cell holds
x = R2/R1 on a straight line in vc, and it makes vt = vdd - 0.25 V for every block.

## cg_out: the 1/x transimpedance stage and the Go driver

The TIA (cg_ota2 at the cell level) turns ia into a voltage across RF, eleven triode
units in parallel on the same gate line as R1 (kF = RF/R1 = 5/11), from each summing
node to the opposite-sign TIA output. Its CMFB holds the TIA outputs at vt, and a
cg_cmamp loop holds the summing nodes at vt by trimming the cancel current, so no DC
flows in any RF cell. The copies sink (Isink + ia) from the summing nodes; rppd strips
from vdd supply slightly more, and NMOS trim sinks take the rest. The driver, cg_drv,
has Rin = 6 Ru and Rfb = 42 Ru around it (Go = 7, so the RF cells see a seventh of the
output swing) and a CMFB to vcm. The whole gain is
A = 2 Go (RF/RS)(1 - x)/(1 + x) = K (1/x)(1 - x)/(1 + x), with K = 2 x 7 x (5/11)/kS'.

## cg_ota_fs, cg_ota2 and cg_drv: the OTAs

Both OTAs are fully differential two-stage OTAs for inputs at vt, and both are built on
one first stage, cg_ota_fs: an NMOS pair folded at rppd tops into PMOS cascodes, with
degenerated tail and mirrors; its CMFB moves the cascodes' shared gate, so its noise
reaches the outputs as common mode only. Its parameters set the cascodes' width, length
and fingers and the gate replica's length. The cascodes are short (1u in cg_ota2) so that
the shared gate's pole stays well above the CMFB loop's crossing, and cg_ota2 halves its
CMFB gain with a strip from the sense node to the reference (`docs/notes/ota-cmfb-loops.md`).

cg_ota2 adds degenerated NMOS loads with cascodes, whose sources cp/cn are ports, and a
second stage of NMOS sinks into rppd loads; the instance parameters lload, wsink and
lsdeg size that stage. It carries no compensation: each block places its own for the
loop it closes. The attenuator puts cascode-source capacitors from its virtual grounds
to cp/cn and a shunt on gp/gn; the TIA puts Miller capacitors with nulling strips from
its outputs to gp/gn.

cg_drv adds bare degenerated loads, an undegenerated output stage, a CM-sense
attenuator and its Miller capacitors to the fold nodes. Its sinks' Vgs is the level of gp/gn,
which at 1.08 V must stay between the PMOS cascodes' limit and the bottom loads'; the
3.5u/1u sinks put it mid-way (`docs/notes/thd-drv-lowv.md`).

## cg_cmamp and cg_bias

cg_cmamp is the small CM amplifier of the four CM loops. cg_bias is a beta multiplier
whose current, mixed half PTAT and half Vgs/R, gives eight 5 uA outputs; the mix keeps
the OTAs' weak-inversion gm within about 1.45 x over the corners.
