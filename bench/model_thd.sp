cusp-gain model_thd: the Verilog-A model's harmonics over 200 cycles of a 1 MHz tone
* Run by meas/record_model.py in a run folder that holds the compiled model
* (cusp_gain.osdi), its card with the third-order terms (model_card.inc) and the
* run's parameters (model_thd_at.inc: vdd, gsel and vin_ppd). The amplitude is the
* thd bench's, the lesser of 400 mVppd output or input from the gain at 1 MHz,
* unless vin_ppd > 0 sets it. 5 us settle, then 200 cycles at 256 steps a period.
.include nominal.inc
.include model_thd_at.inc
.include model_card.inc
.include ../model/cusp_gain.spice
.include dut.inc
.csparam vin_set={vin_ppd}
Vdd vdd 0 {vdd}
Vsig inps inns dc 0 ac 1 sin(0 0 1meg)
.control
pre_osdi cusp_gain.osdi
set num_threads=1

* amplitude by the thd bench's rule
ac lin 1 1meg 1meg
let g1 = mag(v(outp)-v(outn))
let vin_ppd = 0.4
if 0.4/g1 < 0.4
  let vin_ppd = 0.4/g1
end
if vin_set > 0
  let vin_ppd = vin_set
end
let amp = vin_ppd/2
echo "gain_1mhz = $&g1"
echo "vin_ppd = $&vin_ppd"

* tone, then the record
alter @vsig[sin] = [ 0 $&amp 1meg 0 0 0 ]
tran 3.90625n 205u 0 3.90625n
let vout = v(outp)-v(outn)
let vin = v(inp)-v(inn)
write model_thd.raw vout vin
.endc
.end
