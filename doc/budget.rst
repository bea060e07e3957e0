CI budget
=========

CI must end within 60 minutes on a machine with 2 cores. `make test` prints the wall time of each stage
(tools/stage.py). The figures below come from `bash .ci/run` in clean clones of main with an empty HOME, each confined
to 2 of the development machine's 8 cores with `taskset`, and from `make test` on all 8 cores in the working tree.
The run at ab2398f had no other job on the machine.

=============================  ==============  ===============  ===============  ===============
stage                          8 cores,        2 cores,         2 cores,         2 cores,
                               21a1642         13d7570          eee9db1          ab2398f
=============================  ==============  ===============  ===============  ===============
build (GDS and LEF)            3 s             2 s              2 s              2 s
characterise (make lib)        247 s           871 s            714 s            687 s
block                          31 s            31 s             34 s             28 s
pytest                         206 s           170 s            161 s            201 s
signoff run                    1041 s          2601 s           2489 s           2097 s
whole run                      1528 s          3684 s           3407 s           3022 s
=============================  ==============  ===============  ===============  ===============

The run at 21a1642 had stale datasheets, so three datasheet tests and the datasheet_tail fault failed; every other
stage ran in full. The 2-core run at 13d7570 took 61 minutes, over the limit, so eee9db1 shortened the kit toggle
flop's search from six halvings to four. The 2-core run at ab2398f took 50 minutes, with faults 5 of 5 and every
open item on signoff/pending.

Three changes between eee9db1 and ab2398f bear on the time:

* The characteriser ran eight ngspice processes at once whatever cores it had. On two cores of their own, eight at
  once took 789 s for the characteriser alone at eb95974, where the whole stage, two at once, takes 687 s at
  ab2398f, and a clone that shared its two cores with another run took 1796 s for the stage. It now runs one process per core that it
  may use.
* The buffer's and the latch's runs at 2.625 V ran their fmax searches, because the bench kept its supply current in
  the variable that the test of the highest supply reads. They leave the search out now, as their comments say.
* Each hold search of the latch runs one more trial, in which D stays (18 runs in each corner), and the hold trials
  run at the lightest load.

The characterise stage extracts the buffer, the bias cell, the latch, the divider and the fillers. Each corner runs
36 transients side by side (nine each of the buffer, the transparent latch, the clocked latch and the divider), and
then the latch's setup and hold searches: 36 searches of 9 runs each, and a run in which D stays before each of the
18 hold searches. The searches take most of the stage.

pytest holds the paired rule-table test, whose two runs of the kit's run_drc.py go side by side with half the cores
each, the pin-access check (one OpenROAD run for each signal pin, in every orientation that its LEF allows), the bench
tests on stand-in cells, and the seven planted defects, each applied to a copy of the tree with its named test files
run there (28 s on 4 cores).

Within sign-off on 2 cores at ab2398f the logic check took 510 s, the arcs check 861 s and the spec benches 1902 s;
these overlap, since sign-off runs its checks side by side. The planted faults took 193 s. The spec benches are:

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

The searches of the swing-over-temperature runs and the divider's second search in the kit comparison are still
run, and the budget for every cell that the specification names is not met yet.

A run of `signoff run --only faults` takes much longer than the faults' share of a full run, because it must first
run the clean spec rows that a full run has already run.
