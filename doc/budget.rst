CI budget
=========

CI must end within 60 minutes on a machine with 2 cores. `make test` prints the wall time of each stage
(tools/stage.py). The figures below come from `bash .ci/run` in clean clones of main with an empty HOME, each confined
to 2 of the development machine's 8 cores with `taskset`, and from `make test` on all 8 cores in the working tree.

=============================  ==============  ===============  ===============
stage                          8 cores,        2 cores,         2 cores,
                               7cec606         13d7570          eee9db1
=============================  ==============  ===============  ===============
build (GDS and LEF)            2 s             2 s              2 s
characterise (make lib)        242 s           871 s            714 s
block                          40 s            31 s             34 s
pytest                         202 s           170 s            161 s
signoff run                    1099 s          2601 s           2489 s
whole run                      1586 s          3684 s           3407 s
=============================  ==============  ===============  ===============

The run at 7cec606 had no datasheets of the latch and the divider yet, so its block stage stopped at the rail-current
check and four datasheet tests failed; every other stage ran in full. The 2-core run at 13d7570 took 61 minutes,
over the limit, so eee9db1 shortened the kit toggle flop's search from six halvings to four and left the buffer's
fmax search out of its runs at the highest supply.

The characterise stage extracts the buffer, the bias cell, the latch and the divider. Each corner runs 36 transients
side by side (nine each of the buffer, the transparent latch, the clocked latch and the divider), and then the
latch's setup and hold searches: 36 searches of 9 runs each, which take most of the stage.

pytest holds the paired rule-table test, whose two runs of the kit's run_drc.py go side by side with half the cores
each, the pin-access check (about 0.4 s for each OpenROAD run of one pin in one orientation), and the bench tests on
stand-in cells.

Within sign-off on 2 cores at eee9db1 the logic check took 557 s, the arcs check 1060 s and the spec benches
2265 s; these overlap, since sign-off runs its checks side by side. The planted faults took 222 s. The spec
benches are:

* benches/buf.sp at typ and slow, again at 2.625 V for the headroom rows, and at -40, 25 and 125 C at each corner
  for the swing-over-temperature row. Each run but those at 2.625 V holds nine transients of its fmax search.
* benches/latch.sp at typ and slow with nine transients of its fmax search, and at 2.625 V without them.
* benches/div2.sp at typ and slow: a 6.5 ns run at 1 GHz, the checks at 10 and 20 GHz and seven runs of its fmax
  search, and at 2.625 V the first run only.
* benches/kit_toggle.sp at typ and slow: our divider's seven-run search again, for the ratio, and five runs of the
  kit toggle flop's search beside it.
* benches/bias.sp at typ and slow and at 2.625 V: an operating point, a 1.1 ms start-up transient and a 1 us
  settling transient.
* benches/bias_loop.py at typ and slow: two AC runs and one 220 ns step transient, about 40 s at typ.
* benches/ft.py at typ and slow: eight bias points of one HBT, each a DC sweep and an AC run.

A run of `signoff run --only faults` takes much longer than the faults' share of a full run, because it must first
run the clean spec rows that a full run has already run.
