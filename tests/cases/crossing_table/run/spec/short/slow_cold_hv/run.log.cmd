cd build/signoff/small/spec/short/slow_cold_hv && stdbuf -oL ngspice -b run.sp
