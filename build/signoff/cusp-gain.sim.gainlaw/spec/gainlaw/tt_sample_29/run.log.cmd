cd /work/main/build/signoff/cusp-gain.sim.gainlaw/spec/gainlaw/tt_sample_29 && stdbuf -oL ngspice -b /work/main/build/signoff/cusp-gain.sim.gainlaw/spec/gainlaw/tt_sample_29/run.sp
