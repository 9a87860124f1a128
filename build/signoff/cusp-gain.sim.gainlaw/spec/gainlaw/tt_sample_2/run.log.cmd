cd /work/main/build/signoff/cusp-gain.sim.gainlaw/spec/gainlaw/tt_sample_2 && stdbuf -oL ngspice -b /work/main/build/signoff/cusp-gain.sim.gainlaw/spec/gainlaw/tt_sample_2/run.sp
