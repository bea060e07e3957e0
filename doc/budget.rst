CI budget
=========

CI must end within 60 minutes on a machine with 2 cores. `make test` prints the wall time of each stage
(tools/stage.py). The figures below come from `bash .ci/run` in a clean clone of main at commit 2bca68e with an empty
HOME, once on all 8 cores of the development machine and once confined to 2 of them with `taskset -c 0,1`.

============================  ==============  ==============
stage                         8 cores         2 cores
============================  ==============  ==============
install (apt, pip) and make   9 s             8 s
build (GDS and LEF)           1 s             1 s
pytest                        22 s            23 s
signoff run                   117 s           258 s
whole .ci/run                 149 s           290 s
============================  ==============  ==============

Within sign-off on 2 cores, the kit's DRC over the five cells took 105 s, the abutment rows 78 s, the logic check
168 s and the spec benches 237 s; these overlap, since sign-off runs its checks side by side. The planted fault
rule_grid_step (a copy, a build and one DRC run) took 19 s. The buffer's bench, the only one so far, runs at typ and
slow and again at 2.625 V for the headroom rows, and each run holds nine transients of its fmax search. Within pytest
the pin-access check takes about 6 s, about 0.4 s for each OpenROAD run of one pin in one orientation.

Later stages (the paired rule-table test with its two DRC runs, characterisation, the slice and the routed block) are
not built yet and are not in these figures.
