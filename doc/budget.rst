CI budget
=========

CI must end within 60 minutes on a machine with 2 cores. `make test` prints the wall time of each stage
(tools/stage.py). The figures below come from `bash .ci/run` in a clean clone of main with an empty HOME, once on
all 8 cores of the development machine and once confined to 2 of them with `taskset -c 0,1`. Both runs printed the
machine's 8 cores in their stage lines; the timer now counts the cores that the process may use.

============================  ==============  ==============
stage                         8 cores         2 cores
============================  ==============  ==============
install (apt, pip) and make   7 s             7 s
build (GDS and LEF)           0 s             1 s
pytest                        10 s            13 s
signoff run                   91 s            193 s
whole .ci/run                 108 s           214 s
============================  ==============  ==============

Within sign-off on 2 cores, the kit's DRC over the five cells took 114 s, the abutment rows 104 s, the logic check
167 s and the spec benches 175 s; these overlap, since sign-off runs its checks side by side. The planted fault
rule_grid_step (a copy, a build and one DRC run) took 17 s. The buffer's bench, the only one so far, runs at typ and slow
and again at 2.625 V for the headroom rows, and each run holds nine transients of its fmax search.

Later stages (the paired rule-table test with its two DRC runs, characterisation, the slice and the routed block) are
not built yet and are not in these figures.
