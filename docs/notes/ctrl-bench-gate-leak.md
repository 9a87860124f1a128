# ctrl: bench load cells on the vt net fed gate leakage back into vt

Failure (stb_ctrl, tt): the buffer loop read a return ratio of -4770 at DC while a
DC break of the same loop showed about +5000 (negative feedback). Cause: the 22
load units had their channel ends on the vt net. Their gate leakage (0.19 nA per
unit at tt, 0.82 nA at ff_hot, from a 1-unit op) then flowed through the level
string and tied vg back into vt, vtp and vtm: a DC path between the replica loop
and A3 that the whole circuit does not have (there the cells' channels sit at
virtual grounds held by other loops).
Fix: in ctrl_x and stb_ctrl the load units keep their wells on vt but their channel
ends go to vtl, a bench follower of vt. Tian then agrees with the DC break.
