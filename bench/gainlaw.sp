cusp-gain gainlaw: differential gain at 100 kHz against vc, 0.10 .. 0.90 V in 81 steps
.include nominal.inc
.include top.inc
.include dut.inc
Vdd vdd 0 {vdd}
Vsig inps inns dc 0 ac 1
.control
set num_threads=1
let n = 81
let vc = vector(n)
let gain = vector(n)
set home = $curplot
let k = 0
while k < n
  let vck = 0.10 + 0.01*k
  alter vvc dc = $&vck
  ac lin 1 100k 100k
  let gk = mag(v(outp)-v(outn))
  set gval = "$&gk"
  set acp = $curplot
  setplot $home
  destroy $acp
  let gain[k] = $gval
  let vc[k] = vck
  let k = k + 1
end
setplot $home
write gainlaw.raw vc gain
.endc
.end
