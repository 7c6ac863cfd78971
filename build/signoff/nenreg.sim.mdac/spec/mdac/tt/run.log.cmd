cd /work/main/build/signoff/nenreg.sim.mdac/spec/mdac/tt && stdbuf -oL ngspice -b /work/main/build/signoff/nenreg.sim.mdac/spec/mdac/tt/run.sp
