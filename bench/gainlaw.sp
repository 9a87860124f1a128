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
.end
