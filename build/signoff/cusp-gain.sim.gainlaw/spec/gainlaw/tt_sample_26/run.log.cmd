cd /work/main/build/signoff/cusp-gain.sim.gainlaw/spec/gainlaw/tt_sample_26 && stdbuf -oL ngspice -b /work/main/build/signoff/cusp-gain.sim.gainlaw/spec/gainlaw/tt_sample_26/run.sp
