* Slitau ladder switches, one branch: switch k shorts t_k to t_k+1 while s_k is low and en is high
.subckt slitau_ladder_sw t0 t1 t2 t3 t4 t5 t6 s0 s1 s2 s3 s4 s5 en vdd vss
* L 0.3u, since at ss the 0.13u devices have the higher threshold. The kit's model depends on the
* finger width, so every device is written in the fingers that the slice draws (3u for the NMOS,
* 6u for the PMOS). An open switch's NMOS leaks only pA, because its source sits above vss.
* A single 12u PMOS leaked 4.7 nA at ff and 85 C from a tap at ex into one at 0.65*VDD, so the
* PMOS is split in two 24u halves in series (on-resistance as one 12u device, 1.77 kOhm at
* mid-rail at slow with the NMOS), and a minimum NMOS on gp pulls their middle node to vss while
* the switch is open. The half on the lower tap then sits with its gate well above its source,
* and the upper half leaks to vss instead of into the lower tap: 0.85 nA at fast.
* Taps on the inner contacts of each PMOS half, the middle node on the outer ones.
XMn0 t0 gn0 t1 vss sg13_lv_nmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMp0a t0 gp0 mid0 vdd sg13_lv_pmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMp0b mid0 gp0 t1 vdd sg13_lv_pmos w=24u l=0.3u ng=4 as=4.56p ad=6.36p ps=25.52u pd=38.12u
XMm0 mid0 gp0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMn1 t1 gn1 t2 vss sg13_lv_nmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMp1a t1 gp1 mid1 vdd sg13_lv_pmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMp1b mid1 gp1 t2 vdd sg13_lv_pmos w=24u l=0.3u ng=4 as=4.56p ad=6.36p ps=25.52u pd=38.12u
XMm1 mid1 gp1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMn2 t2 gn2 t3 vss sg13_lv_nmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMp2a t2 gp2 mid2 vdd sg13_lv_pmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMp2b mid2 gp2 t3 vdd sg13_lv_pmos w=24u l=0.3u ng=4 as=4.56p ad=6.36p ps=25.52u pd=38.12u
XMm2 mid2 gp2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMn3 t3 gn3 t4 vss sg13_lv_nmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMp3a t3 gp3 mid3 vdd sg13_lv_pmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMp3b mid3 gp3 t4 vdd sg13_lv_pmos w=24u l=0.3u ng=4 as=4.56p ad=6.36p ps=25.52u pd=38.12u
XMm3 mid3 gp3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMn4 t4 gn4 t5 vss sg13_lv_nmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMp4a t4 gp4 mid4 vdd sg13_lv_pmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMp4b mid4 gp4 t5 vdd sg13_lv_pmos w=24u l=0.3u ng=4 as=4.56p ad=6.36p ps=25.52u pd=38.12u
XMm4 mid4 gp4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMn5 t5 gn5 t6 vss sg13_lv_nmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMp5a t5 gp5 mid5 vdd sg13_lv_pmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMp5b mid5 gp5 t6 vdd sg13_lv_pmos w=24u l=0.3u ng=4 as=4.56p ad=6.36p ps=25.52u pd=38.12u
XMm5 mid5 gp5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Gate drivers, gn = NOR(s, enb) and gp its complement. In power-down every switch opens, because
* a closed 6u NMOS draws about 9 nA of gate current at ff and 85 C. Minimum NMOS and 0.5u-long
* PMOS keep the drivers' own leakage small; the code settles in the off-phase, so speed is no issue.
XMebn enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMebp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdn0a gn0 s0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdn0b gn0 enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdp0a dp0 s0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdp0b gn0 enb dp0 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMin0 gp0 gn0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMip0 gp0 gn0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdn1a gn1 s1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdn1b gn1 enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdp1a dp1 s1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdp1b gn1 enb dp1 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMin1 gp1 gn1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMip1 gp1 gn1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdn2a gn2 s2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdn2b gn2 enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdp2a dp2 s2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdp2b gn2 enb dp2 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMin2 gp2 gn2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMip2 gp2 gn2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdn3a gn3 s3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdn3b gn3 enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdp3a dp3 s3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdp3b gn3 enb dp3 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMin3 gp3 gn3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMip3 gp3 gn3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdn4a gn4 s4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdn4b gn4 enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdp4a dp4 s4 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdp4b gn4 enb dp4 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMin4 gp4 gn4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMip4 gp4 gn4 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdn5a gn5 s5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdn5b gn5 enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdp5a dp5 s5 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdp5b gn5 enb dp5 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMin5 gp5 gn5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMip5 gp5 gn5 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
