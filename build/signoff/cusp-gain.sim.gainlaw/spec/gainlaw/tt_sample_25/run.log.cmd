cd /work/main/build/signoff/cusp-gain.sim.gainlaw/spec/gainlaw/tt_sample_25 && stdbuf -oL ngspice -b /work/main/build/signoff/cusp-gain.sim.gainlaw/spec/gainlaw/tt_sample_25/run.sp
