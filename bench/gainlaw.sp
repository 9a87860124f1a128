cusp-gain gainlaw: differential gain against vc, 0.10 .. 0.90 V in 81 steps
* The gain is the incremental differential gain, from two DC sweeps of vc with
* the input difference at +0.5 mV and at -0.5 mV: (vod+ - vod-)/1 mV. A DC sweep
* carries each operating point on to the next, where 81 separate AC runs each
* start their operating point afresh and a few of them settled in a latched
* state of a loop (docs/notes/op-guess.md). The response is flat from DC to
* well past 100 kHz (bw bench: -3 dB above 9 MHz at every corner), so this is
* the gain at 100 kHz to within the sweep's resolution. The offset cancels.
.include nominal.inc
.include top.inc
.include dut.inc
.include opguess.inc
Vdd vdd 0 {vdd}
Vsig inps inns dc 0 ac 1
.control
set num_threads=1
* Each sweep starts one step early, at 0.09 V, and that point is dropped: ngspice
* solved the first point of the second sweep at the source's own value (vc read
* 0.163 V there, not the swept 0.10 V; docs/notes/gainlaw-first-point.md).
alter vsig dc = 0.5m
dc vvc 0.09 0.90 0.01
set p1 = $curplot
let vc_read = v(vc_s)
alter vsig dc = -0.5m
dc vvc 0.09 0.90 0.01
set p2 = $curplot
let vc_read = v(vc_s)
setplot new
let vc = vector(81)*0.01 + 0.10
let vodp = {$p1}.v(outp) - {$p1}.v(outn)
let vodn = {$p2}.v(outp) - {$p2}.v(outn)
let gain = abs(vodp[1,81] - vodn[1,81])/1m
write gainlaw.raw vc gain
let vc_sweep1 = 1000*{$p1}.vc_read[1,81]
let vc_sweep2 = 1000*{$p2}.vc_read[1,81]
let vc = 1000*vc
* the swept source (vc_s, before the 1 kOhm of nominal.inc) must read its own value at every kept point
let vc_err_mv = vecmax(abs(vc_sweep1 - vc))
if vecmax(abs(vc_sweep2 - vc)) > vc_err_mv
  let vc_err_mv = vecmax(abs(vc_sweep2 - vc))
end
echo "vc_err_mv = $&vc_err_mv"

* prove the first kept point (vc 0.10 V, the last sweep's input): hold it in a
* 200 us transient from a fresh solve, as bench/opcheck.inc does for a single point
reset
alter vsig dc = -0.5m
alter @vvc[pwl] = [ 0 0.10 1 0.10 ]
tran 1u 200u
let op_drift_mv = 0
foreach node xdut.vg xdut.vt outp outn
  let move = 1000*abs(v($node)[length(time)-1] - {$p2}.v($node)[1])
  if move > op_drift_mv
    let op_drift_mv = move
  end
end
echo "op_drift_mv = $&op_drift_mv"
.endc
.end
