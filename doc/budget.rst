CI budget
=========

CI must end within 60 minutes on a machine with 2 cores. `make test` prints the wall time of each stage
(tools/stage.py). The figures below come from `bash .ci/run` in a clean clone of main at commit a94c4e5 with an empty
HOME, once on all 8 cores of the development machine and once confined to 2 of them with `taskset -c 0,1`.

============================  ==============  ==============
stage                         8 cores         2 cores
============================  ==============  ==============
install (apt, pip) and make   7 s             8 s
build (GDS and LEF)           1 s             1 s
pytest                        80 s            55 s
signoff run                   240 s           711 s
whole .ci/run                 328 s           775 s
============================  ==============  ==============

pytest holds the paired rule-table test, whose two runs of the kit's run_drc.py (all structures at their values and
all a grid step past them) go side by side with half the cores each, and the pin-access check, about 0.4 s for each
OpenROAD run of one pin in one orientation. The pytest time on 8 cores was longer than on 2 in this pair of runs.
We have not looked into why.

Within sign-off on 2 cores, the kit's DRC over the five cells took 31 s, the abutment rows 162 s, the logic check
301 s and the spec benches 662 s; these overlap, since sign-off runs its checks side by side. The two planted faults
(each a copy, a build and the check it must fail) took 48 s. The spec benches are now:

* benches/buf.sp at typ and slow, again at 2.625 V for the headroom rows, and at -40, 25 and 125 C at each corner
  for the swing-over-temperature row. Each run holds nine transients of its fmax search.
* benches/bias.sp at typ and slow and at 2.625 V: an operating point, a 1.1 ms start-up transient and a 1 us
  settling transient.
* benches/bias_loop.py at typ and slow: two AC runs and one 220 ns step transient, about 40 s at typ.

Later stages (characterisation, the slice and the routed block) are not built yet and are not in these figures.
