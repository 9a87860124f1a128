* cusp-gain: nominal bench conditions (architecture: blocks, ports and budgets)
* vref 0.50 V through 10 kOhm; vcm 0.60 V through 1 kOhm; vc through 1 kOhm;
* inputs 0.90 V DC through 50 Ohm per side (the input sources are in each bench).
* gsel = 1, 0.5, 0 reaches the top, centre and bottom of the designed window:
* x = vc/(2 vref) runs 0.163 .. 0.837 (the design window of the plan), so
* vc = 0.837 - 0.674 gsel. signoff passes gsel where a row names it; the
* default below is overridden by a later .param gsel line.
.param gsel=1
.param vref_v=0.5 vcm_v=0.6 vin_cm=0.9 rsrc_in=50
.param vc_top=0.163 vc_bot=0.837
* gsel leads the expression: signoff reads a parameter's use from the first word after '='
.param vc_v={gsel*(vc_top - vc_bot) + vc_bot}
Vvref vref_s 0 {vref_v}
Rvref vref_s vref 10k
Vvcm vcm_s 0 {vcm_v}
Rvcm vcm_s vcm 1k
* the pwl form lets a bench reshape vc in time (func: alter @vvc[pwl])
Vvc vc_s 0 dc {vc_v} pwl(0 {vc_v} 1 {vc_v})
Rvc vc_s vc 1k
