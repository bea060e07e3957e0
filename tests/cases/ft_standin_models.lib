.lib typ
* The collector draws 10 mA/V above a base of 0.8 V, so the bench's sweep up to 1.1 V reaches 3 mA at most, and the
* unit npn's fT is gm over the input capacitance, 10 mA/V / (2 pi 20 fF).
.subckt standin_npn c b e s
bcollector c e i = 10m * max(v(b, e) - 0.8, 0)
cin b e 20f
rin b e 100k
.ends
.endl typ
