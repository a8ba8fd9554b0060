CPU time
========

CI
--

The CI run of commit 13cce20 (``.ci/run`` on a clean clone, empty HOME, nothing
else running on the machine's 8 cores) took 1569 s, 26.2 minutes, within the
specification's 30: 134.9 CPU-minutes of user time and 3.4 of system time.
The set-up (``make build``; ``make tests`` and ``make model`` beside
``make flow`` and its routed netlist) and the ctscore sign-off took under 2
minutes, spelter_trip's spec check 861 s (43 items; its last file was written
16.0 minutes after the clone) and its planted faults the remaining 10 minutes,
most of them the wrong-TSEL-group fault's trip searches at every corner. A machine of two cores has 240 CPU-minutes in CI's 120; this run
needed 138. The run of commit 094a7c9, which only moved the period check's
error message into ``tools/periods.py``, ended SIGNOFF PASS on both
configurations in 1581 s (135.7 CPU-minutes of user time). The run of commit
268e1dd, on a clone beside the project with the lock compared, which added the
model's late-reset row (four Icarus probe runs a corner), took 1750 s with
160.8 CPU-minutes of user time and 3.9 of system time.

Bench by bench: the runs of the CI run of commit 13cce20, when the last file of
each bench's runs was written (minutes after the clone; signoff starts the runs
in its own order), and each bench's CPU at tt measured by ``make cpu`` at the
same commit (``signoff sim`` of the bench at tt, four jobs at once, user and
system time of signoff and its children; the runs at tt are those that the
rows ask for there):

=============  =======  ==========  ==========  ===========================
bench          CI runs  last file   tt runs     CPU at tt, s (a run)
=============  =======  ==========  ==========  ===========================
trip           10       5.2         2           229 (115)
supply         1        5.5         1           126
trip_mc        30       7.7         30          1611 (54)
headroom_trip  10       15.5        2           151 (76)
whole_trip     1        9.2         1           109
near           10       12.0        2           74 (37)
cosim          4        14.2        4           498 (125)
model          5        14.2        1           547
whole          20       8.3         4           34 (8)
power          4        9.4         2           252 (126)
loop           5        8.3         1           3
startup        5        8.6         1           11
headroom       1        8.4         1           4
seq            1        9.9         1           30
flow           1        11.0        1           73
lod            5        16.0        1           84
=============  =======  ==========  ==========  ===========================

A ``whole`` run at tt (sequencer co-simulated, ngspice's default tolerances)
takes 8 CPU-seconds against 126 for a ``power`` run (the same circuit and
stimulus with the routed sequencer as transistors, gear, reltol 1e-5, a 100 ns
maximum step), a sixteenth; the ``cosim`` bench measures the same pair in one
job, 7.3 to 7.8 against 113 to 129 CPU-seconds in the CI run. ``cosim`` is one
co-simulated and one transistor run a job; ``model`` at tt holds three transistor
transients of 1.25 ms (the supply current) beside its fits and trip searches.

Earlier runs
------------

The CI run of commit ecbcd90 took 4127 s, 69 minutes, and that of 8e4b3d1
over 95, when every whole-circuit run took the transistor sequencer at about
200 to 330 CPU-seconds (Design failures, CI time). The run of 901cb8c, the
first with the co-simulated sequencer, took 1775 s and that of 7ae1d94 1804 s,
before the flow ran beside the tests.
