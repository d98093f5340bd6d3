.subckt bias vdd vss nbias ncas pcas pbias pramp

* beta-multiplier core, 5 uA a branch at tt
* pmos mirror: gm/ID 13 at L 1 (make gmid): 0.55 uA/um, the unit of the amplifier's fold sources
xp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xp2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* nbias diode: gm/ID 14 at L 1 (make gmid): 2 uA/um, the unit of the tail and sinks
xn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
* four units against the diode
xn2 pbias nbias deg vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 14 kohm, which sets 5 uA with K = 4
xr deg vss vss sky130_fd_pr__res_high_po w=1.41 l=60

* cascode gate levels
* pcas sits |Vgs| of the amplifier's pmos cascode plus 0.22 V below vdd
xpc_src pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xpc pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ncas sits Vgs of the amplifier's nmos cascode plus 0.25 V above vss
xnc_src ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xnc ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ramp reference
* pramp is the gate-drain node of a diode-connected pfet_01v8 W=1 L=4 with its source at vdd,
* carrying 150 nA at tt in proportion to the core current. The ramp copies that device 1:1.
xpr_src pramp nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpr pramp pramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* about 0.5 uA pulls start up while the core is off, and the core pulls it down once nbias is up
xsu_pu start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_pd start nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu pbias start nbias vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
