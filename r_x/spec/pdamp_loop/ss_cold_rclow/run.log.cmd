cd /work/main/r_x/spec/pdamp_loop/ss_cold_rclow && stdbuf -oL ngspice -b /work/main/r_x/spec/pdamp_loop/ss_cold_rclow/run.sp
