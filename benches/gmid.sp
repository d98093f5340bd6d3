gm/ID sweep of nfet_01v8 and pfet_01v8 at tt
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* vg is |VGS| of both kinds, |VDS| is 0.9 V
vg g 0 0.9
vs vs 0 1.8
ep gp vs 0 g 1
vdn dn 0 0.9
vdp dp 0 0.9

* one device of each kind and length, written in by scripts/gmid.py
{devices}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=6
save {vectors}
dc vg 0.2 1.8 0.01
wrdata {out} {vectors}
.endc
.end
