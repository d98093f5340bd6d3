.subckt bias vdd vss nbias ncas pcas pbias pramp

* beta-multiplier core, 5 uA a branch at tt
* pmos mirror: gm/ID 13 at L 1.5 (make gmid): 0.37 uA/um, the unit of the amplifier's fold sources
xp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=1.5 ad=3.91 as=3.91 pd=27.58 ps=27.58
xp2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=1.5 ad=3.91 as=3.91 pd=27.58 ps=27.58
* nbias diode: gm/ID 14 at L 1 (make gmid): 2 uA/um, the unit of the tail and sinks
xn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
* four units against the diode
xn2 pbias nbias deg vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 14 kohm, which sets 5 uA with K = 4
xr deg vss vss sky130_fd_pr__res_high_po w=1.41 l=60

* cascode gate levels
* Each level is a diode replica of the amplifier's cascode at its current density, lifted off its
* rail by the core current through res_high_po. The core sets I R_deg to the delta Vgs of its own
* pair, so the drop left across the fold sources and sinks keeps close to twice their saturation
* voltage over process and temperature (0.21 V at 0 C, 0.26 V at 70 C).
* pcas: fold sources 3.4 I R_deg below vdd, replica at 0.38 uA/um as the pmos cascodes
xpc_src pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xpc pcas pcas pcshift vdd sky130_fd_pr__pfet_01v8 w=13.0 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58
xrpc vdd pcshift vss sky130_fd_pr__res_high_po w=1.41 l=190
* ncas: sinks 3 I R_deg above vss, replica at 0.54 uA/um as the nmos cascodes
xnc_src ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=1.5 ad=3.91 as=3.91 pd=27.58 ps=27.58
xnc ncas ncas ncshift vss sky130_fd_pr__nfet_01v8 w=9.3 l=1 ad=2.7 as=2.7 pd=19.18 ps=19.18
xrnc ncshift vss vss sky130_fd_pr__res_high_po w=1.41 l=180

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
