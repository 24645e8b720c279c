cd /work/main/build/signoff/ordith/spec/tuning/tt && stdbuf -oL ngspice -b /work/main/build/signoff/ordith/spec/tuning/tt/run.sp
