gm/ID sweep of nfet_01v8 and pfet_01v8 at tt
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* w = 5 um everywhere; vg is |VGS| of both kinds
vg g 0 0.9
vs vs 0 1.8
ep gp vs 0 g 1
vdn dn 0 0.9
vdp dp 0 0.9

xn015 dn g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn025 dn g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn050 dn g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn100 dn g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn200 dn g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp015 dp gp vs vs sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp025 dp gp vs vs sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp050 dp gp vs vs sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp100 dp gp vs vs sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp200 dp gp vs vs sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=6
save @m.xn015.msky130_fd_pr__nfet_01v8[id] @m.xn015.msky130_fd_pr__nfet_01v8[gm] @m.xn015.msky130_fd_pr__nfet_01v8[gds] @m.xn015.msky130_fd_pr__nfet_01v8[cgg] @m.xn015.msky130_fd_pr__nfet_01v8[vth] @m.xn015.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xn025.msky130_fd_pr__nfet_01v8[id] @m.xn025.msky130_fd_pr__nfet_01v8[gm] @m.xn025.msky130_fd_pr__nfet_01v8[gds] @m.xn025.msky130_fd_pr__nfet_01v8[cgg] @m.xn025.msky130_fd_pr__nfet_01v8[vth] @m.xn025.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xn050.msky130_fd_pr__nfet_01v8[id] @m.xn050.msky130_fd_pr__nfet_01v8[gm] @m.xn050.msky130_fd_pr__nfet_01v8[gds] @m.xn050.msky130_fd_pr__nfet_01v8[cgg] @m.xn050.msky130_fd_pr__nfet_01v8[vth] @m.xn050.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xn100.msky130_fd_pr__nfet_01v8[id] @m.xn100.msky130_fd_pr__nfet_01v8[gm] @m.xn100.msky130_fd_pr__nfet_01v8[gds] @m.xn100.msky130_fd_pr__nfet_01v8[cgg] @m.xn100.msky130_fd_pr__nfet_01v8[vth] @m.xn100.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xn200.msky130_fd_pr__nfet_01v8[id] @m.xn200.msky130_fd_pr__nfet_01v8[gm] @m.xn200.msky130_fd_pr__nfet_01v8[gds] @m.xn200.msky130_fd_pr__nfet_01v8[cgg] @m.xn200.msky130_fd_pr__nfet_01v8[vth] @m.xn200.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xp015.msky130_fd_pr__pfet_01v8[id] @m.xp015.msky130_fd_pr__pfet_01v8[gm] @m.xp015.msky130_fd_pr__pfet_01v8[gds] @m.xp015.msky130_fd_pr__pfet_01v8[cgg] @m.xp015.msky130_fd_pr__pfet_01v8[vth] @m.xp015.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xp025.msky130_fd_pr__pfet_01v8[id] @m.xp025.msky130_fd_pr__pfet_01v8[gm] @m.xp025.msky130_fd_pr__pfet_01v8[gds] @m.xp025.msky130_fd_pr__pfet_01v8[cgg] @m.xp025.msky130_fd_pr__pfet_01v8[vth] @m.xp025.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xp050.msky130_fd_pr__pfet_01v8[id] @m.xp050.msky130_fd_pr__pfet_01v8[gm] @m.xp050.msky130_fd_pr__pfet_01v8[gds] @m.xp050.msky130_fd_pr__pfet_01v8[cgg] @m.xp050.msky130_fd_pr__pfet_01v8[vth] @m.xp050.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xp100.msky130_fd_pr__pfet_01v8[id] @m.xp100.msky130_fd_pr__pfet_01v8[gm] @m.xp100.msky130_fd_pr__pfet_01v8[gds] @m.xp100.msky130_fd_pr__pfet_01v8[cgg] @m.xp100.msky130_fd_pr__pfet_01v8[vth] @m.xp100.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xp200.msky130_fd_pr__pfet_01v8[id] @m.xp200.msky130_fd_pr__pfet_01v8[gm] @m.xp200.msky130_fd_pr__pfet_01v8[gds] @m.xp200.msky130_fd_pr__pfet_01v8[cgg] @m.xp200.msky130_fd_pr__pfet_01v8[vth] @m.xp200.msky130_fd_pr__pfet_01v8[vdsat]
dc vg 0.2 1.8 0.01
wrdata {out} @m.xn015.msky130_fd_pr__nfet_01v8[id] @m.xn015.msky130_fd_pr__nfet_01v8[gm] @m.xn015.msky130_fd_pr__nfet_01v8[gds] @m.xn015.msky130_fd_pr__nfet_01v8[cgg] @m.xn015.msky130_fd_pr__nfet_01v8[vth] @m.xn015.msky130_fd_pr__nfet_01v8[vdsat] @m.xn025.msky130_fd_pr__nfet_01v8[id] @m.xn025.msky130_fd_pr__nfet_01v8[gm] @m.xn025.msky130_fd_pr__nfet_01v8[gds] @m.xn025.msky130_fd_pr__nfet_01v8[cgg] @m.xn025.msky130_fd_pr__nfet_01v8[vth] @m.xn025.msky130_fd_pr__nfet_01v8[vdsat] @m.xn050.msky130_fd_pr__nfet_01v8[id] @m.xn050.msky130_fd_pr__nfet_01v8[gm] @m.xn050.msky130_fd_pr__nfet_01v8[gds] @m.xn050.msky130_fd_pr__nfet_01v8[cgg] @m.xn050.msky130_fd_pr__nfet_01v8[vth] @m.xn050.msky130_fd_pr__nfet_01v8[vdsat] @m.xn100.msky130_fd_pr__nfet_01v8[id] @m.xn100.msky130_fd_pr__nfet_01v8[gm] @m.xn100.msky130_fd_pr__nfet_01v8[gds] @m.xn100.msky130_fd_pr__nfet_01v8[cgg] @m.xn100.msky130_fd_pr__nfet_01v8[vth] @m.xn100.msky130_fd_pr__nfet_01v8[vdsat] @m.xn200.msky130_fd_pr__nfet_01v8[id] @m.xn200.msky130_fd_pr__nfet_01v8[gm] @m.xn200.msky130_fd_pr__nfet_01v8[gds] @m.xn200.msky130_fd_pr__nfet_01v8[cgg] @m.xn200.msky130_fd_pr__nfet_01v8[vth] @m.xn200.msky130_fd_pr__nfet_01v8[vdsat] @m.xp015.msky130_fd_pr__pfet_01v8[id] @m.xp015.msky130_fd_pr__pfet_01v8[gm] @m.xp015.msky130_fd_pr__pfet_01v8[gds] @m.xp015.msky130_fd_pr__pfet_01v8[cgg] @m.xp015.msky130_fd_pr__pfet_01v8[vth] @m.xp015.msky130_fd_pr__pfet_01v8[vdsat] @m.xp025.msky130_fd_pr__pfet_01v8[id] @m.xp025.msky130_fd_pr__pfet_01v8[gm] @m.xp025.msky130_fd_pr__pfet_01v8[gds] @m.xp025.msky130_fd_pr__pfet_01v8[cgg] @m.xp025.msky130_fd_pr__pfet_01v8[vth] @m.xp025.msky130_fd_pr__pfet_01v8[vdsat] @m.xp050.msky130_fd_pr__pfet_01v8[id] @m.xp050.msky130_fd_pr__pfet_01v8[gm] @m.xp050.msky130_fd_pr__pfet_01v8[gds] @m.xp050.msky130_fd_pr__pfet_01v8[cgg] @m.xp050.msky130_fd_pr__pfet_01v8[vth] @m.xp050.msky130_fd_pr__pfet_01v8[vdsat] @m.xp100.msky130_fd_pr__pfet_01v8[id] @m.xp100.msky130_fd_pr__pfet_01v8[gm] @m.xp100.msky130_fd_pr__pfet_01v8[gds] @m.xp100.msky130_fd_pr__pfet_01v8[cgg] @m.xp100.msky130_fd_pr__pfet_01v8[vth] @m.xp100.msky130_fd_pr__pfet_01v8[vdsat] @m.xp200.msky130_fd_pr__pfet_01v8[id] @m.xp200.msky130_fd_pr__pfet_01v8[gm] @m.xp200.msky130_fd_pr__pfet_01v8[gds] @m.xp200.msky130_fd_pr__pfet_01v8[cgg] @m.xp200.msky130_fd_pr__pfet_01v8[vth] @m.xp200.msky130_fd_pr__pfet_01v8[vdsat]
.endc
.end
