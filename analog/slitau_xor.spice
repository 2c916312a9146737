* slitau_xor
.subckt slitau_xor a b y vdd vss

* input buffers
* The first inverter is wide and skewed low, so a rising 5 ns excitation edge is picked up
* within 0.25 ns of a 1 ns comparator edge at every corner. Falling edges never set a pulse width.
Mna1 an a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast pick-up of slow rising edges
Mpa1 an a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half of Mna1, lowers the trip
Mna2 ad an vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ near minimum, sharp edges already
Mpa2 ad an vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice Mna2
Mnb1 bn b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as Mna1
Mpb1 bn b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as Mpa1
Mnb2 bd bn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as Mna2
Mpb2 bd bn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as Mpa2

* pull-up, inverted inputs next to y
Mpu1 pu1 bd vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ stack of two, about matches the pull-down
Mpu2 y an pu1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as Mpu1
Mpu3 pu2 ad vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as Mpu1
Mpu4 y bn pu2 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as Mpu1

* pull-down
* Each series pair is built in both stacking orders, so a and b see the same gate.
Mpd1 y ad pd1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ near minimum, two stacks in parallel per state
Mpd2 pd1 bd vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as Mpd1
Mpd3 y bd pd2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as Mpd1
Mpd4 pd2 ad vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as Mpd1
Mpd5 y an pd3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as Mpd1
Mpd6 pd3 bn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as Mpd1
Mpd7 y bn pd4 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as Mpd1
Mpd8 pd4 an vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as Mpd1

* wire loads
Cw_a a vss 1f
Cw_b b vss 1f
Cw_an an vss 1f
Cw_bn bn vss 1f
Cw_ad ad vss 1f
Cw_bd bd vss 1f
Cw_y y vss 2f
.ends
