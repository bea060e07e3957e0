CI budget
=========

CI must end within 60 minutes on a machine with 2 cores. `make test` prints the wall time of each stage
(tools/stage.py). The figures below come from `bash .ci/run` in a clean clone of main at commit a8f171f with an empty
HOME, once on all 8 cores of the development machine and once confined to 2 of them with `taskset -c 0,1`. At that
commit the datasheets did not exist yet, so pytest failed on their 11 tests; every other stage ran in full.

=============================  ==============  ==============
stage                          8 cores         2 cores
=============================  ==============  ==============
install (apt, pip) and make    7 s             9 s
build (GDS and LEF)            1 s             0 s
characterise (make lib)        48 s            134 s
pytest                         76 s            54 s
signoff run                    218 s           756 s
whole .ci/run                  350 s           953 s
=============================  ==============  ==============

The characterise stage extracts the buffer and the bias cell and runs 20 ngspice decks, 10 for each corner, side by
side on every core.

pytest holds the paired rule-table test, whose two runs of the kit's run_drc.py (all structures at their values and
all a grid step past them) go side by side with half the cores each, and the pin-access check, about 0.4 s for each
OpenROAD run of one pin in one orientation. The pytest time on 8 cores was longer than on 2 in this pair of runs and
in the pair before it. We have not looked into why.

Within sign-off on 2 cores, the kit's DRC over the five cells took 68 s, the abutment rows 154 s, the arcs check
178 s, the logic check 323 s and the spec benches 706 s; these overlap, since sign-off runs its checks side by side.
The planted faults took 48 s. The spec benches are:

* benches/buf.sp at typ and slow, again at 2.625 V for the headroom rows, and at -40, 25 and 125 C at each corner
  for the swing-over-temperature row. Each run holds nine transients of its fmax search.
* benches/bias.sp at typ and slow and at 2.625 V: an operating point, a 1.1 ms start-up transient and a 1 us
  settling transient.
* benches/bias_loop.py at typ and slow: two AC runs and one 220 ns step transient, about 40 s at typ.
* benches/ft.py at typ and slow: eight bias points of one HBT, each a DC sweep and an AC run.

A run of `signoff run --only faults` takes much longer (585 s on 8 cores), because it must first run the clean spec
rows that a full run has already run.

Later stages (the slice and the routed block) are not built yet and are not in these figures.
