cd /work/main/build/signoff/cusp-gain.sim.gainlaw/spec/gainlaw/tt && stdbuf -oL ngspice -b /work/main/build/signoff/cusp-gain.sim.gainlaw/spec/gainlaw/tt/run.sp
