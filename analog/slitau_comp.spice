* slitau_comp
.subckt slitau_comp in out rst vdd vss

* input stage
* x1 must stay a short local net, because every fF on it adds about 2 ns of fixed delay at slow.
XMn1 x1 in foot vss sg13_lv_nmos w=0.57u l=10.5u ng=1 as=0.194p ad=0.194p ps=1.82u pd=1.82u $ 6 um^2 for matching, weak W/L puts the trip near 0.65*VDD
XMp1 x1 in vdd vdd sg13_lv_pmos w=7.2u l=0.84u ng=2 as=2.448p ad=1.368p ps=15.76u pd=7.96u $ 6 um^2, as strong as the 5 uA peak at fast allows, shared drain halves the junction on x1

* hold while rst is high
* rst is high through every off-phase and in power-down, so the footer and clamp end the pulse
* that would follow the ex fall while the reset pulls the sense node below the trip point.
XMrn run rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, run only gates two small devices
XMrp run rst vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long PMOS leaks least while rst holds run low
XMfoot foot run vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ under 1 mV drop at the stage peak
XMclamp x1 run vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, only holds x1 and adds the least load to it

* second inverter
XMn2 x2 x1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so x2 trips early on the falling x1 and the crowbar stays small
XMp2 x2 x1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ strong against Mn2, small gate on x1

* output buffer
XMn3 x3 x2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, drives the last stage only
XMp3 x3 x2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice Mn3 for a centred trip
XMn4 out x3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ sharp edge into two XOR inputs and the core wiring
XMp4 out x3 vdd vdd sg13_lv_pmos w=1.55u l=0.18u ng=1 as=0.527p ad=0.527p ps=3.78u pd=3.78u $ Mn4's drive at L 0.18u, which leaks a third as much with en low
.ends
