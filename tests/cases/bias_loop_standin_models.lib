.lib typ
.subckt rppd 1 2 bn w=1u l=1u
r1 1 2 1k
.ends
.endl typ
