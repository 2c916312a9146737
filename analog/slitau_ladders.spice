* Slitau ladder array: both branches as unit rhigh resistors, 63 units a branch
.subckt slitau_ladders ta0 ta1 ta2 ta3 ta4 ta5 ta6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vss
* unit 23 kOhm: w 1.5u for branch matching, l from R = 106 Ohm + 957.75 Ohm/um at typ
* segments from the sense end: 32, 16, 8, 4, 2 and 1 units between t0 and t6
* the string climbs in pairs of units, odd pairs in row 1 and even pairs in row 0, and
* the last two pairs share row 0
* row 0 (bottom, sense end and taps): a dummy at each end, A and B alternating left to right
XRd_0_0 vss vss vss rhigh w=1.5e-6 l=23.905e-6
XRa_0 ta0 a1 vss rhigh w=1.5e-6 l=23.905e-6
XRb_0 tb0 b1 vss rhigh w=1.5e-6 l=23.905e-6
XRa_3 a3 a4 vss rhigh w=1.5e-6 l=23.905e-6
XRb_3 b3 b4 vss rhigh w=1.5e-6 l=23.905e-6
XRa_4 a4 a5 vss rhigh w=1.5e-6 l=23.905e-6
XRb_4 b4 b5 vss rhigh w=1.5e-6 l=23.905e-6
XRa_7 a7 a8 vss rhigh w=1.5e-6 l=23.905e-6
XRb_7 b7 b8 vss rhigh w=1.5e-6 l=23.905e-6
XRa_8 a8 a9 vss rhigh w=1.5e-6 l=23.905e-6
XRb_8 b8 b9 vss rhigh w=1.5e-6 l=23.905e-6
XRa_11 a11 a12 vss rhigh w=1.5e-6 l=23.905e-6
XRb_11 b11 b12 vss rhigh w=1.5e-6 l=23.905e-6
XRa_12 a12 a13 vss rhigh w=1.5e-6 l=23.905e-6
XRb_12 b12 b13 vss rhigh w=1.5e-6 l=23.905e-6
XRa_15 a15 a16 vss rhigh w=1.5e-6 l=23.905e-6
XRb_15 b15 b16 vss rhigh w=1.5e-6 l=23.905e-6
XRa_16 a16 a17 vss rhigh w=1.5e-6 l=23.905e-6
XRb_16 b16 b17 vss rhigh w=1.5e-6 l=23.905e-6
XRa_19 a19 a20 vss rhigh w=1.5e-6 l=23.905e-6
XRb_19 b19 b20 vss rhigh w=1.5e-6 l=23.905e-6
XRa_20 a20 a21 vss rhigh w=1.5e-6 l=23.905e-6
XRb_20 b20 b21 vss rhigh w=1.5e-6 l=23.905e-6
XRa_23 a23 a24 vss rhigh w=1.5e-6 l=23.905e-6
XRb_23 b23 b24 vss rhigh w=1.5e-6 l=23.905e-6
XRa_24 a24 a25 vss rhigh w=1.5e-6 l=23.905e-6
XRb_24 b24 b25 vss rhigh w=1.5e-6 l=23.905e-6
XRa_27 a27 a28 vss rhigh w=1.5e-6 l=23.905e-6
XRb_27 b27 b28 vss rhigh w=1.5e-6 l=23.905e-6
XRa_28 a28 a29 vss rhigh w=1.5e-6 l=23.905e-6
XRb_28 b28 b29 vss rhigh w=1.5e-6 l=23.905e-6
XRa_31 a31 ta1 vss rhigh w=1.5e-6 l=23.905e-6
XRb_31 b31 tb1 vss rhigh w=1.5e-6 l=23.905e-6
XRa_32 ta1 a33 vss rhigh w=1.5e-6 l=23.905e-6
XRb_32 tb1 b33 vss rhigh w=1.5e-6 l=23.905e-6
XRa_35 a35 a36 vss rhigh w=1.5e-6 l=23.905e-6
XRb_35 b35 b36 vss rhigh w=1.5e-6 l=23.905e-6
XRa_36 a36 a37 vss rhigh w=1.5e-6 l=23.905e-6
XRb_36 b36 b37 vss rhigh w=1.5e-6 l=23.905e-6
XRa_39 a39 a40 vss rhigh w=1.5e-6 l=23.905e-6
XRb_39 b39 b40 vss rhigh w=1.5e-6 l=23.905e-6
XRa_40 a40 a41 vss rhigh w=1.5e-6 l=23.905e-6
XRb_40 b40 b41 vss rhigh w=1.5e-6 l=23.905e-6
XRa_43 a43 a44 vss rhigh w=1.5e-6 l=23.905e-6
XRb_43 b43 b44 vss rhigh w=1.5e-6 l=23.905e-6
XRa_44 a44 a45 vss rhigh w=1.5e-6 l=23.905e-6
XRb_44 b44 b45 vss rhigh w=1.5e-6 l=23.905e-6
XRa_47 a47 ta2 vss rhigh w=1.5e-6 l=23.905e-6
XRb_47 b47 tb2 vss rhigh w=1.5e-6 l=23.905e-6
XRa_48 ta2 a49 vss rhigh w=1.5e-6 l=23.905e-6
XRb_48 tb2 b49 vss rhigh w=1.5e-6 l=23.905e-6
XRa_51 a51 a52 vss rhigh w=1.5e-6 l=23.905e-6
XRb_51 b51 b52 vss rhigh w=1.5e-6 l=23.905e-6
XRa_52 a52 a53 vss rhigh w=1.5e-6 l=23.905e-6
XRb_52 b52 b53 vss rhigh w=1.5e-6 l=23.905e-6
XRa_55 a55 ta3 vss rhigh w=1.5e-6 l=23.905e-6
XRb_55 b55 tb3 vss rhigh w=1.5e-6 l=23.905e-6
XRa_56 ta3 a57 vss rhigh w=1.5e-6 l=23.905e-6
XRb_56 tb3 b57 vss rhigh w=1.5e-6 l=23.905e-6
XRa_59 a59 ta4 vss rhigh w=1.5e-6 l=23.905e-6
XRb_59 b59 tb4 vss rhigh w=1.5e-6 l=23.905e-6
XRa_60 ta4 a61 vss rhigh w=1.5e-6 l=23.905e-6
XRb_60 tb4 b61 vss rhigh w=1.5e-6 l=23.905e-6
XRa_61 a61 ta5 vss rhigh w=1.5e-6 l=23.905e-6
XRb_61 b61 tb5 vss rhigh w=1.5e-6 l=23.905e-6
XRa_62 ta5 ta6 vss rhigh w=1.5e-6 l=23.905e-6
XRb_62 tb5 tb6 vss rhigh w=1.5e-6 l=23.905e-6
XRd_0_67 vss vss vss rhigh w=1.5e-6 l=23.905e-6
* row 1 (top): a dummy at the left end and seven at the right end, A and B alternating left to right
XRd_1_0 vss vss vss rhigh w=1.5e-6 l=23.905e-6
XRa_1 a1 a2 vss rhigh w=1.5e-6 l=23.905e-6
XRb_1 b1 b2 vss rhigh w=1.5e-6 l=23.905e-6
XRa_2 a2 a3 vss rhigh w=1.5e-6 l=23.905e-6
XRb_2 b2 b3 vss rhigh w=1.5e-6 l=23.905e-6
XRa_5 a5 a6 vss rhigh w=1.5e-6 l=23.905e-6
XRb_5 b5 b6 vss rhigh w=1.5e-6 l=23.905e-6
XRa_6 a6 a7 vss rhigh w=1.5e-6 l=23.905e-6
XRb_6 b6 b7 vss rhigh w=1.5e-6 l=23.905e-6
XRa_9 a9 a10 vss rhigh w=1.5e-6 l=23.905e-6
XRb_9 b9 b10 vss rhigh w=1.5e-6 l=23.905e-6
XRa_10 a10 a11 vss rhigh w=1.5e-6 l=23.905e-6
XRb_10 b10 b11 vss rhigh w=1.5e-6 l=23.905e-6
XRa_13 a13 a14 vss rhigh w=1.5e-6 l=23.905e-6
XRb_13 b13 b14 vss rhigh w=1.5e-6 l=23.905e-6
XRa_14 a14 a15 vss rhigh w=1.5e-6 l=23.905e-6
XRb_14 b14 b15 vss rhigh w=1.5e-6 l=23.905e-6
XRa_17 a17 a18 vss rhigh w=1.5e-6 l=23.905e-6
XRb_17 b17 b18 vss rhigh w=1.5e-6 l=23.905e-6
XRa_18 a18 a19 vss rhigh w=1.5e-6 l=23.905e-6
XRb_18 b18 b19 vss rhigh w=1.5e-6 l=23.905e-6
XRa_21 a21 a22 vss rhigh w=1.5e-6 l=23.905e-6
XRb_21 b21 b22 vss rhigh w=1.5e-6 l=23.905e-6
XRa_22 a22 a23 vss rhigh w=1.5e-6 l=23.905e-6
XRb_22 b22 b23 vss rhigh w=1.5e-6 l=23.905e-6
XRa_25 a25 a26 vss rhigh w=1.5e-6 l=23.905e-6
XRb_25 b25 b26 vss rhigh w=1.5e-6 l=23.905e-6
XRa_26 a26 a27 vss rhigh w=1.5e-6 l=23.905e-6
XRb_26 b26 b27 vss rhigh w=1.5e-6 l=23.905e-6
XRa_29 a29 a30 vss rhigh w=1.5e-6 l=23.905e-6
XRb_29 b29 b30 vss rhigh w=1.5e-6 l=23.905e-6
XRa_30 a30 a31 vss rhigh w=1.5e-6 l=23.905e-6
XRb_30 b30 b31 vss rhigh w=1.5e-6 l=23.905e-6
XRa_33 a33 a34 vss rhigh w=1.5e-6 l=23.905e-6
XRb_33 b33 b34 vss rhigh w=1.5e-6 l=23.905e-6
XRa_34 a34 a35 vss rhigh w=1.5e-6 l=23.905e-6
XRb_34 b34 b35 vss rhigh w=1.5e-6 l=23.905e-6
XRa_37 a37 a38 vss rhigh w=1.5e-6 l=23.905e-6
XRb_37 b37 b38 vss rhigh w=1.5e-6 l=23.905e-6
XRa_38 a38 a39 vss rhigh w=1.5e-6 l=23.905e-6
XRb_38 b38 b39 vss rhigh w=1.5e-6 l=23.905e-6
XRa_41 a41 a42 vss rhigh w=1.5e-6 l=23.905e-6
XRb_41 b41 b42 vss rhigh w=1.5e-6 l=23.905e-6
XRa_42 a42 a43 vss rhigh w=1.5e-6 l=23.905e-6
XRb_42 b42 b43 vss rhigh w=1.5e-6 l=23.905e-6
XRa_45 a45 a46 vss rhigh w=1.5e-6 l=23.905e-6
XRb_45 b45 b46 vss rhigh w=1.5e-6 l=23.905e-6
XRa_46 a46 a47 vss rhigh w=1.5e-6 l=23.905e-6
XRb_46 b46 b47 vss rhigh w=1.5e-6 l=23.905e-6
XRa_49 a49 a50 vss rhigh w=1.5e-6 l=23.905e-6
XRb_49 b49 b50 vss rhigh w=1.5e-6 l=23.905e-6
XRa_50 a50 a51 vss rhigh w=1.5e-6 l=23.905e-6
XRb_50 b50 b51 vss rhigh w=1.5e-6 l=23.905e-6
XRa_53 a53 a54 vss rhigh w=1.5e-6 l=23.905e-6
XRb_53 b53 b54 vss rhigh w=1.5e-6 l=23.905e-6
XRa_54 a54 a55 vss rhigh w=1.5e-6 l=23.905e-6
XRb_54 b54 b55 vss rhigh w=1.5e-6 l=23.905e-6
XRa_57 a57 a58 vss rhigh w=1.5e-6 l=23.905e-6
XRb_57 b57 b58 vss rhigh w=1.5e-6 l=23.905e-6
XRa_58 a58 a59 vss rhigh w=1.5e-6 l=23.905e-6
XRb_58 b58 b59 vss rhigh w=1.5e-6 l=23.905e-6
XRd_1_61 vss vss vss rhigh w=1.5e-6 l=23.905e-6
XRd_1_62 vss vss vss rhigh w=1.5e-6 l=23.905e-6
XRd_1_63 vss vss vss rhigh w=1.5e-6 l=23.905e-6
XRd_1_64 vss vss vss rhigh w=1.5e-6 l=23.905e-6
XRd_1_65 vss vss vss rhigh w=1.5e-6 l=23.905e-6
XRd_1_66 vss vss vss rhigh w=1.5e-6 l=23.905e-6
XRd_1_67 vss vss vss rhigh w=1.5e-6 l=23.905e-6
.ends
