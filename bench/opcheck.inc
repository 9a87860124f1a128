* cusp-gain: operating-point proof, included after a deck's own analyses
* Solve the DC point again from the deck's initial state, exactly as its first analysis
* did, then hold the circuit in a transient for 200 us from a second fresh solve. At a
* true DC point no node moves; a point left by ngspice's transient-op fallback still
* carries cap currents and the hold walks away from it. op_drift_mv is the largest
* move of the watched nodes (opcheck_nodes, set by the deck; by default the whole
* circuit's triode gate line, cell level and outputs). A row of the configuration holds it.
.control
if $?opcheck_nodes = 0
  set opcheck_nodes = ( xdut.vg xdut.vt outp outn )
end
reset
op
set opcheck_plot = $curplot
reset
tran 1u 200u
let op_drift_mv = 0
foreach node $opcheck_nodes
  let move = 1000*abs(v($node)[length(time)-1] - {$opcheck_plot}.v($node))
  if move > op_drift_mv
    let op_drift_mv = move
  end
end
echo "op_drift_mv = $&op_drift_mv"
.endc
