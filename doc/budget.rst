CI budget
=========

CI must end within 60 minutes on a machine with 2 cores. `make test` prints the wall time of each stage
(tools/stage.py). The 2-core figures below come from `bash .ci/run` in a clean clone of main at commit 5a5f62a with an
empty HOME, confined to 2 of the development machine's 8 cores with `taskset -c 0,1`, while other runs used the other
six. The 8-core figures come from `make test` at commit faea15e in the working tree, before the latch's datasheet
existed, so its block stage stopped at the rail-current check and three datasheet tests failed.

=============================  ==============  ==============
stage                          8 cores         2 cores
=============================  ==============  ==============
build (GDS and LEF)            1 s             1 s
characterise (make lib)        276 s           1000 s
block                          22 s            30 s
pytest                         105 s           85 s
signoff run                    663 s           1443 s
whole run                      1068 s          2565 s
=============================  ==============  ==============

The characterise stage extracts the buffer, the bias cell and the latch. Each corner runs 27 transients side by
side (nine each of the buffer, the transparent latch and the clocked latch), and then the latch's setup and hold
searches: 36 searches of 11 runs each, which take most of the stage.

pytest holds the paired rule-table test, whose two runs of the kit's run_drc.py (all structures at their values and
all a grid step past them) go side by side with half the cores each, and the pin-access check, about 0.4 s for each
OpenROAD run of one pin in one orientation.

Within sign-off on 2 cores the logic check took 798 s, the arcs check 1056 s and the spec benches 1306 s; these
overlap, since sign-off runs its checks side by side. The planted faults took 135 s. The spec benches are:

* benches/buf.sp at typ and slow, again at 2.625 V for the headroom rows, and at -40, 25 and 125 C at each corner
  for the swing-over-temperature row. Each run holds nine transients of its fmax search.
* benches/latch.sp at typ and slow with nine transients of its fmax search, and at 2.625 V without them.
* benches/bias.sp at typ and slow and at 2.625 V: an operating point, a 1.1 ms start-up transient and a 1 us
  settling transient.
* benches/bias_loop.py at typ and slow: two AC runs and one 220 ns step transient, about 40 s at typ.
* benches/ft.py at typ and slow: eight bias points of one HBT, each a DC sweep and an AC run.

A run of `signoff run --only faults` takes much longer than the faults' share of a full run, because it must first
run the clean spec rows that a full run has already run.
