cd build/signoff/small/spec/short/fast_hot_lv && stdbuf -oL ngspice -b run.sp
