cd /project/build/signoff/ordith/spec/tuning/tt && stdbuf -oL ngspice -b /project/build/signoff/ordith/spec/tuning/tt/run.sp
