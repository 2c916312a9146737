# Reset switch sizing against leakage at fast

The first reset switch, 0.5 µm × 0.5 µm, leaked 7.3 nA at fast with its drain at 1.32 V, against
a budget of 1 nA. A sweep of width and length at ss and ff showed that a longer NMOS leaks more
here, not less (0.69 nA at 0.13 µm and 6.2 nA at 1 µm, both 0.5 µm wide, 0.95 V, ff, 85 C), while
the on-resistance at slow grows with length. The switch is now 0.3 µm × 0.13 µm: 3.2 kΩ at
slow, far below the 11 kΩ that discharging 52 pF in 4 µs needs, and 0.43 nA at 0.95 V at fast
(operating-point sweeps of the device alone).
