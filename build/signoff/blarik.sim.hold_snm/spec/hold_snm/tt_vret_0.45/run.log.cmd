cd /work/main/build/signoff/blarik.sim.hold_snm/spec/hold_snm/tt_vret_0.45 && stdbuf -oL ngspice -b /work/main/build/signoff/blarik.sim.hold_snm/spec/hold_snm/tt_vret_0.45/run.sp
