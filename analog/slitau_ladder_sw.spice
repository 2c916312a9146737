* Slitau ladder switches, one branch: gate i shorts segment i (t_i to t_i+1) while code bit i is 0
.subckt slitau_ladder_sw t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 b4 b5 vdd vss
* L 0.3u, since at ss the 0.13u devices have the higher threshold; 6u/12u give about 1.5 kOhm at
* mid-rail at slow. Off leakage stays in the pA range because an open gate's source sits above vss.
Mn0 t0 nb0 t1 vss sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Mp0 t0 b0 t1 vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
Mn1 t1 nb1 t2 vss sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Mp1 t1 b1 t2 vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
Mn2 t2 nb2 t3 vss sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Mp2 t2 b2 t3 vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
Mn3 t3 nb3 t4 vss sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Mp3 t3 b3 t4 vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
Mn4 t4 nb4 t5 vss sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Mp4 t4 b4 t5 vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
Mn5 t5 nb5 t6 vss sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Mp5 t5 b5 t6 vdd sg13_lv_pmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* local bit inverters, minimum size
Mi0n nb0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Mi0p nb0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Mi1n nb1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Mi1p nb1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Mi2n nb2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Mi2p nb2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Mi3n nb3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Mi3p nb3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Mi4n nb4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Mi4p nb4 b4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Mi5n nb5 b5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Mi5p nb5 b5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate wires
Cwn0 nb0 vss 2f
Cwn1 nb1 vss 2f
Cwn2 nb2 vss 2f
Cwn3 nb3 vss 2f
Cwn4 nb4 vss 2f
Cwn5 nb5 vss 2f
.ends
