* Slitau excitation buffer with break-before-make reset output
.subckt slitau_exbuf exc en ex rst vdd vss

* gate the excitation with en
XMna1 onb exc na vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMna2 na en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpa1 onb exc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpa2 onb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMon_n on onb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMon_p on onb vdd vdd sg13_lv_pmos w=1.3u l=0.18u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u

* ex path: ex may rise only once rst_late is low
XMxn1 exs onb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMxn2 exs rst_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMxp1 xa onb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMxp2 exs rst_late xa vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMx1n exb exs vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMx1p exb exs vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* output stage: the PMOS keeps R_out under 500 Ohm at slow with both ladders on it, and its
* 0.25u length cuts its off leakage in power-down from 34 nA to 6 nA at fast. Both are drawn in
* fingers (2u and 3.25u) to keep the rows low, and written so here, since the extraction keeps
* every finger as a device of its own and the kit's model depends on the finger width.
XMx2n ex exb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMx2p ex exb vdd vdd sg13_lv_pmos w=13u l=0.25u ng=4 as=3.445p ad=2.47p ps=21.62u pd=14.52u

* rst path: rst may rise only once ex_late is low
XMrn1 rsts on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrn2 rsts ex_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrp1 ra on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrp2 rsts ex_late ra vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr1n rstb rsts vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr1p rstb rsts vdd vdd sg13_lv_pmos w=1.3u l=0.18u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
XMr2n rst rstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr2p rst rstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* feedback delays: long-L PMOS hold break-before-make at the fast corner
* The NMOS are minimum size, because a long NMOS leaks more on this kit, not less.
XMd1n rstd rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMd1p rstd rst vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd2n rst_late rstd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMd2p rst_late rstd vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd3n exd ex vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMd3p exd ex vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd4n ex_late exd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMd4p ex_late exd vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
