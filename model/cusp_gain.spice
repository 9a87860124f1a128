* cusp_gain: the Verilog-A model in the transistor top's place
* The model card cusp_gain_fit is written by the model bench (meas/model.py) from the
* figures of the circuit; load the compiled model/cusp_gain.va with pre_osdi first.
.subckt cusp_gain vdd vss inp inn outp outn vc vref vcm
Ncg vdd vss inp inn outp outn vc vref vcm cusp_gain_fit
.ends cusp_gain
