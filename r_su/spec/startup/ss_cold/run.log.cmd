cd /work/main/r_su/spec/startup/ss_cold && stdbuf -oL ngspice -b /work/main/r_su/spec/startup/ss_cold/run.sp
