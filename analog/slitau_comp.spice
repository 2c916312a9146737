* slitau_comp
.subckt slitau_comp in out en vdd vss

* input stage
Mn1 x1 in foot vss sg13_lv_nmos w=0.57u l=10.5u ng=1 as=0.194p ad=0.194p ps=1.82u pd=1.82u $ 6 um^2 for matching, weak W/L puts the trip near 0.65*VDD
Mp1 x1 in vdd vdd sg13_lv_pmos w=7.2u l=0.84u ng=2 as=2.448p ad=1.368p ps=15.76u pd=7.96u $ 6 um^2, as strong as the 5 uA peak at fast allows, shared drain halves the junction on x1

* power-down
Mfoot foot en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ under 1 mV drop at the stage peak
Mclamp x1 en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, only holds x1 and adds the least load to it

* second inverter
Mn2 x2 x1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so x2 trips early on the falling x1 and the crowbar stays small
Mp2 x2 x1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ strong against Mn2, small gate on x1

* output buffer
Mn3 x3 x2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, drives the last stage only
Mp3 x3 x2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice Mn3 for a centred trip
Mn4 out x3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ sharp edge into two XOR inputs and the core wiring
Mp4 out x3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ twice Mn4

* wire loads
* x1 must stay a short local net, because every fF on it adds about 2 ns of fixed delay at slow.
Cw_in in vss 3f
Cw_x1 x1 vss 1f
Cw_x2 x2 vss 1f
Cw_x3 x3 vss 1f
Cw_out out vss 3f
.ends
