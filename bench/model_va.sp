cusp-gain model_va: the Verilog-A model on the whole circuit's bench conditions
* Run by the model bench's command (meas/model.py) in its run folder, which holds the
* compiled model (cusp_gain.osdi), its fitted card (model_card.inc) and the points of the
* 0.5 dB sweep (model_sweep_points.raw). The vc grid is the one of bench/model_tr.sp.
.include nominal.inc
.include model_card.inc
.include ../model/cusp_gain.spice
.include dut.inc
Vdd vdd 0 {vdd}
Vsig inps inns dc 0 ac 1
.control
pre_osdi cusp_gain.osdi
set num_threads=1

* gain on the transistors' vc grid
alter vsig dc = 0.5m
dc vvc 0.15626 0.8371 0.00674
set p1 = $curplot
alter vsig dc = -0.5m
dc vvc 0.15626 0.8371 0.00674
set p2 = $curplot
setplot new
let vc = {$p1}.v(vc_s)
let vodp = {$p1}.v(outp) - {$p1}.v(outn)
let vodn = {$p2}.v(outp) - {$p2}.v(outn)
let vc_check = {$p2}.v(vc_s)
write model_va_dc.raw vc vodp vodn vc_check

* response and noise at maximum gain
alter vsig dc = 0
alter vvc dc = 0.163
ac dec 40 10k 1g
let vout = v(outp)-v(outn)
write model_va_ac_top.raw vout
noise v(outp,outn) vsig dec 1 1meg 1meg 1
write model_va_noise.raw inoise_spectrum onoise_spectrum

* the control sweep in 0.5 dB steps, an operating point and one AC point at 100 kHz a step
load model_sweep_points.raw
set points = $curplot
setplot const
let sweep_vc = {$points}.vc
let steps = length(sweep_vc)
let sweep_gain = vector(steps)
let sweep_x_pin = vector(steps)
let i = 0
while i < steps
  alter vvc dc = sweep_vc[i]
  op
  let sweep_x_pin[i] = v(vc)/(2*v(vref))
  ac lin 1 100k 100k
  let sweep_gain[i] = mag(v(outp)-v(outn))
  let i = i + 1
end
setplot new
let vc = const.sweep_vc
let gain = const.sweep_gain
let x_pin = const.sweep_x_pin
write model_va_sweep.raw vc gain x_pin
.endc
.end
