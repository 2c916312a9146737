* Slitau sense reset switch
.subckt slitau_reset sense rst vss
* minimum L has the lowest off leakage here (0.43 nA at ff, 85 C, 0.95 V), and 0.3u wide
* still gives 3.2 kOhm at slow, far below the 11 kOhm that 52 pF in 4 us needs
XMreset sense rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
