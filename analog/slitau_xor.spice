* slitau_xor
.subckt slitau_xor a b y vdd vss

* input buffers
* The first inverter is wide and skewed low, so a rising 5 ns excitation edge is picked up
* within 0.25 ns of a 1 ns comparator edge at every corner. Falling edges never set a pulse width.
XMna1 an a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast pick-up of slow rising edges
XMpa1 an a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half of Mna1, lowers the trip
XMna2 ad an vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ near minimum, sharp edges already
XMpa2 ad an vdd vdd sg13_lv_pmos w=0.78u l=0.18u ng=1 as=0.265p ad=0.265p ps=2.24u pd=2.24u $ L 0.18u leaks a third of minimum L in power-down, W keeps twice Mna2's drive
XMnb1 bn b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as Mna1
XMpb1 bn b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as Mpa1
XMnb2 bd bn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as Mna2
XMpb2 bd bn vdd vdd sg13_lv_pmos w=0.78u l=0.18u ng=1 as=0.265p ad=0.265p ps=2.24u pd=2.24u $ as Mpa2

* pull-up, inverted inputs next to y
XMpu1 pu1 bd vdd vdd sg13_lv_pmos w=1.04u l=0.18u ng=1 as=0.354p ad=0.354p ps=2.76u pd=2.76u $ stack of two, about matches the pull-down; L 0.18u for power-down leakage
XMpu2 y an pu1 vdd sg13_lv_pmos w=1.04u l=0.18u ng=1 as=0.354p ad=0.354p ps=2.76u pd=2.76u $ as Mpu1
XMpu3 pu2 ad vdd vdd sg13_lv_pmos w=1.04u l=0.18u ng=1 as=0.354p ad=0.354p ps=2.76u pd=2.76u $ as Mpu1
XMpu4 y bn pu2 vdd sg13_lv_pmos w=1.04u l=0.18u ng=1 as=0.354p ad=0.354p ps=2.76u pd=2.76u $ as Mpu1

* pull-down
* Each series pair is built in both stacking orders, so a and b see the same gate.
XMpd1 y ad pd1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ near minimum, two stacks in parallel per state
XMpd2 pd1 bd vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as Mpd1
XMpd3 y bd pd2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as Mpd1
XMpd4 pd2 ad vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as Mpd1
XMpd5 y an pd3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as Mpd1
XMpd6 pd3 bn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as Mpd1
XMpd7 y bn pd4 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as Mpd1
XMpd8 pd4 an vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as Mpd1
.ends
