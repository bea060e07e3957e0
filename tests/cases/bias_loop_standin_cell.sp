.subckt osv_bias_1 VCC VEE VBIAS
* The loop gain from F round through FM and X back to F is 1000 / (1 + s / (2 pi 100 kHz)), so its unity-gain
* frequency is 100 kHz times the square root of 1000^2 - 1. FM senses without drawing current, so the value of
* the rppd between F and FM does not enter the gain.
xrf f fm VEE rppd w=0.7u l=2.26u
gsense VEE x fm VEE 1m
rpole x VEE 1meg
cpole x VEE 1.591549p
efollow f VEE x VEE -1
rsupply VCC VEE 10k
rbias VBIAS VEE 10k
.ends
