cd /work/main/build/signoff/cusp-gain.sim.gainlaw/spec/gainlaw/tt_sample_16 && stdbuf -oL ngspice -b /work/main/build/signoff/cusp-gain.sim.gainlaw/spec/gainlaw/tt_sample_16/run.sp
