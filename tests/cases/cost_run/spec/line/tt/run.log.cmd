cd /project/build/signoff/ordith/spec/line/tt && stdbuf -oL ngspice -b /project/build/signoff/ordith/spec/line/tt/run.sp
