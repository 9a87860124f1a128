cusp-gain model_tr: the whole circuit's figures that the Verilog-A model takes, and its gain on the model's vc grid
* Run by the model bench's command (meas/model.py), which puts the corner's header and
* the cells' netlist in front of this deck. The gain against vc is taken as in the gainlaw
* bench, from two DC sweeps at +0.5 mV and -0.5 mV, on a grid of 101 points that spans
* the design window (vc 0.163 .. 0.837 V) exactly; each sweep starts one step early and
* that point is dropped (docs/notes/gainlaw-first-point.md).
.include nominal.inc
.include top.inc
.include dut.inc
.include opguess.inc
Vdd vdd 0 {vdd}
Vsig inps inns dc 0 ac 1
.control
set num_threads=1

* gain and offset on the vc grid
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
write model_tr_dc.raw vc vodp vodn vc_check

* response, noise and supply current at maximum gain
reset
op
let idd = -i(vdd)
settype voltage idd
let vc_pin = v(vc)
let vref_pin = v(vref)
let vc_source = v(vc_s)
write model_tr_op_top.raw idd vc_pin vref_pin vc_source
ac dec 40 10k 1g
let vout = v(outp)-v(outn)
write model_tr_ac_top.raw vout
noise v(outp,outn) vsig dec 1 1meg 1meg 1
write model_tr_noise.raw inoise_spectrum onoise_spectrum

* response at minimum gain
alterparam gsel=0
reset
op
let idd = -i(vdd)
settype voltage idd
let vc_pin = v(vc)
let vref_pin = v(vref)
let vc_source = v(vc_s)
write model_tr_op_bottom.raw idd vc_pin vref_pin vc_source
ac dec 40 10k 1g
let vout = v(outp)-v(outn)
write model_tr_ac_bottom.raw vout
.endc
.end
