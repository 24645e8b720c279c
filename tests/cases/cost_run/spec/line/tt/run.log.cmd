cd /work/main/build/signoff/ordith/spec/line/tt && stdbuf -oL ngspice -b /work/main/build/signoff/ordith/spec/line/tt/run.sp
