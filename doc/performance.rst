Simulation cost
===============

This manual gives the cost of the training sets, which every build simulates, the cost benchmark, the time that the model command takes against a direct simulation, and the time of the component command and of the package and component benches. ``inbisfit study cost --out build`` measures what the in-process alter loop saves against a fresh ngspice process for each run, how two workers on two cores slow each other, and what the run cache saves. It writes its report to ``build/study/cost.txt``. It is a benchmark and no test, and CI does not run it.

Method
------

Every simulation is of sg13g2_IOPadOut16mA at the typ condition, with the build's own decks. The I-V job holds the 2 DC sweeps and the V-t job the 4 captures that the build runs at one condition. At commit 39c4933, where the figures below come from, a capture lasted 20 ns and a job of the build held one condition. The benchmark pins itself to the first two cores that it may use, so that every process it starts inherits them, and every ngspice run has one thread.

.. list-table::
   :header-rows: 1

   * - part
     - what runs
     - figure
   * - fresh process
     - ``ngspice -b`` for each run, with the kit's .spiceinit and ``set num_threads=1``
     - seconds per run
   * - alter loop
     - the job in one worker, timed inside the worker without the cache
     - seconds per run, and the load of the deck
   * - two workers
     - the V-t job in each of two workers at once
     - each worker's seconds per run over those of one worker alone
   * - run cache
     - the build of the cell, twice with one cache that starts empty
     - the wall time of the cold build over that of the warm one

The first three parts run three times in turn and each figure is the median. The loop's figure per run carries the load of the deck shared over the runs of the build's job. A fresh run fails the benchmark when it exits with an error, prints a failure, leaves no complete raw file or uses more processor time than 1.2 times its wall time. A pair of workers fails it when both jobs ran in one worker or their busy spans overlap for less than half the shorter one. The cache part fails it unless the cold build simulates every run and the warm build takes every run from the cache.

Results
-------

The figures come from one run of ``inbisfit study cost`` at commit 39c4933 on this machine, which has 8 cores. The run used cores 0 and 1 while nothing else ran.

.. list-table::
   :header-rows: 1

   * - figure
     - I-V
     - V-t
     - goal
   * - fresh process over alter loop, load shared over the build's job
     - 1.54
     - 1.19
     - at least 3
   * - the same with the load shared over nine conditions, computed
     - 2.80
     - 1.26
     -
   * - the same with no load
     - 3.12
     - 1.27
     -
   * - share of a fresh run outside the analysis
     - 0.68
     - 0.22
     -
   * - share of a fresh run in the process start with the OSDI files
     - 0.028
     - 0.009
     -

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - goal
   * - worker 1 of two over one worker alone
     - 1.040
     - at most 1.5
   * - worker 2 of two over one worker alone
     - 1.028
     - at most 1.5
   * - wall time of the pair over the busy time of both workers
     - 0.504
     -
   * - cold build over warm build, 24 runs
     - 18.8
     -

Two workers on two cores meet their goal. The alter loop misses its goal for both kinds of run, so the command exits with status 1, and signoff/pending lists the miss.

The loop saves only what a fresh process spends outside the analysis, and most of that is the parse of the kit's corner libraries. Starting ngspice and loading the OSDI files costs under 3% of a fresh run. The loop pays the parse once per job, and the study's jobs hold 2 sweeps or 4 captures. The build's jobs now hold every condition of a cell and process corner, as section Training set describes, and the study has not been run again since. A capture spends 78% of a fresh run in its analysis, which costs the same in both ways, so no job size can bring its ratio to 3. A sweep spends less time in its analysis than in the parse, and even with no load at all its ratio stays near 3.

Training set
------------

``inbisfit build`` simulates every cell at every condition of its training sets, the three columns of the written models among them, in one pool, and then fits the surrogates in a second pool of the same size. A job of the pool holds every condition of one cell and process corner for one kind of run, so that a worker parses the kit's libraries once for all of them. Each capture lasts the cell's capture window, as the method manual's section Transient windows gives it. At its end the build prints the CPU time of the ngspice workers for each cell and kind of run, the CPU time of the fits and their wall time, and the wall time of the build. .ci/run shows these lines in its log.

The figures below come from two builds of all six cells into an empty cache, each pinned to two cores of this machine with 2 workers. The build of commit b8e02f7 ran on cores 0 and 1, and the build of commit abd221c on cores 4 and 5, in one session. Each shared the machine with other runs on its other cores. Both built 228 cell conditions with the same training sets and simulated 1896 runs.

.. list-table::
   :header-rows: 1

   * - kind of run
     - b8e02f7, CPU s
     - abd221c, CPU s
     - share
   * - DC sweep
     - 323.3
     - 70.1
     - 0.22
   * - capture
     - 1082.2
     - 382.6
     - 0.35
   * - AC
     - 400.3
     - 15.9
     - 0.04
   * - transfer
     - 214.1
     - 164.6
     - 0.77
   * - all
     - 2019.9
     - 633.2
     - 0.31

.. list-table::
   :header-rows: 1

   * - cell
     - b8e02f7, CPU s
     - abd221c, CPU s
   * - Out4mA
     - 465.1
     - 58.4
   * - Out16mA
     - 228.2
     - 56.1
   * - Out30mA
     - 321.8
     - 119.6
   * - TriOut16mA
     - 283.1
     - 79.6
   * - InOut30mA
     - 557.5
     - 303.5
   * - In
     - 164.2
     - 16.0

.. list-table::
   :header-rows: 1

   * - figure
     - b8e02f7
     - abd221c
   * - CPU time of the fits
     - 107 s
     - 60 s
   * - wall time of the fits
     - 56 s
     - 37 s
   * - wall time of the build
     - 1074 s
     - 358 s

The goal of a training set at most half of the CPU time of b8e02f7 is met with 0.31. Two changes make it. At b8e02f7 a job held one condition, so each worker parsed the kit's libraries once for every condition and kind of run, which was most of a DC sweep's and an AC run's cost. A capture of Out4mA lasted 100 ns and 10,064 time points, and a capture of the other cells 20 ns. A capture now ends where the pad has settled, and Out4mA's took 1,113 time points at max. A run of Out16mA, InOut30mA and Out4mA at their 12 training conditions at ss, once with one job for each condition and once with one job for all of them, gave every vector of every kind of run equal bit for bit, and test_runner holds such a case for the DC sweeps and C_comp. The 1 mV transfer sweeps of InOut30mA are now the largest part left, 151 s of the 633 s.

At 476cce3 the p2c transfer sweeps the pad in 50 mV steps and then in 1 mV steps over a window of its switching region only, as the method manual's section Input thresholds describes. Two builds of InOut30mA and the In pad into an empty cache, each with 2 workers on cores 0 and 1 of this machine in one session, gave the transfer these CPU times.

.. list-table::
   :header-rows: 1

   * - cell
     - ab34ab2, CPU s
     - 476cce3, CPU s
     - share
   * - InOut30mA
     - 189.5
     - 15.9
     - 0.084
   * - In
     - 18.9
     - 2.0
     - 0.11

The goal of at most a fifth of the earlier CPU time for InOut30mA's transfer is met. Over the 72 conditions of both builds Vinl and Vinh moved by at most 7.4e-11 V, and at the three columns by at most 1.7e-12 V.

The whole .ci/run took 1578 s at b8e02f7 on cores 2 and 3 and 860 s at 04bb834 on cores 0 and 1, each from a clean clone with an empty HOME while other runs used other cores. Its build took 1101 s and 349 s, its tests 105 s and 214 s, and the sign-off's spec check 274 s and 202 s. The goal of .ci/run within 40 minutes on 2 cores is met. The tests grew by test_windows, which runs every capture of each driver at min and max at a 2 ps maximum step over 20 ns.

At 5e0e5f7, which adds the kit benches, .ci/run took 1492 s on cores 0 and 1 from a clean clone with an empty HOME, while tests and a reviewer's runs used cores 2 to 7 for part of that time. Its build took 551 s, its tests 354 s, the sign-off's spec check 389 s and the fault entries 85 s. The build's ngspice workers spent 947 CPU s on the same 1896 runs that took 633 CPU s at abd221c, with no change to the build between the two commits, so a run took half again as much CPU time in this session as in that of abd221c. The 15 runs of the kit benches took 91 s in all, from the first file that each wrote to its last, within the plan's budget of 4 minutes on 2 cores.

At ebfcd6f, which adds the path benches, .ci/run took 1091 s on cores 0 and 1 from a clean clone with an empty HOME. Its build took 407 s, on ngspice workers that spent 717 CPU s on the same 1896 runs, its tests 274 s, the sign-off's spec check 302 s and the fault entries 46 s. The 15 path benches took 55 s in all, from the first file that each wrote to its last, within the plan's budget of 5 minutes on 2 cores.

At 2ddcf48, with the stage folders, the windowed transfer and the tests under pytest-xdist, .ci/run took 925 s on cores 0 and 1 from a clean clone with an empty HOME, while three other builds and test runs used cores 2 to 7. Its tests took 231 s, its build 304 s, the sign-off's spec check 278 s and the fault entries 49 s. The build's ngspice workers spent 513 CPU s, of which the transfers of InOut30mA and In took 16.0 and 2.2 CPU s. A clean clone of d408b9e had taken 1080 s on 2 pinned cores.

The fits use 60 CPU s in 37 s on 2 workers, within the goal of their wall time times the number of workers. Their worker processes start with OPENBLAS_NUM_THREADS, OMP_NUM_THREADS and MKL_NUM_THREADS set to 1. The effect shows where the cores outnumber the workers. ``inbisfit build --jobs 2`` from a warm cache on cores 4 to 7 spent 201 CPU s fitting at b8e02f7, in a build of 74 s, and 64 CPU s in 38 s at abd221c, in a build of 41 s.

Ten cells
~~~~~~~~~

The figures below come from ``inbisfit build --out build --jobs 2`` with an empty cache and then ``signoff run signoff/sg13g2_io.toml``, both at commit 55ef9f6 and pinned to cores 2 and 3 of this machine, while other runs used its other cores. The build simulated the ten cells at 390 cell conditions in 3984 runs.

A second sign-off of the same build, after the pending list had lost the rows of the four cells, gave every value of the first to the last digit, SIGNOFF OPEN with only the rows of the analog pad, the package, the pairs and the component open, and took 534 s.

.. list-table::
   :header-rows: 1

   * - cell
     - DC sweep, CPU s
     - capture, CPU s
     - AC, CPU s
     - transfer, CPU s
     - all, CPU s
   * - Out4mA
     - 7.2
     - 49.7
     - 4.1
     - 0.0
     - 61.0
   * - Out16mA
     - 8.6
     - 57.4
     - 3.6
     - 0.0
     - 69.5
   * - Out30mA
     - 14.2
     - 113.1
     - 3.4
     - 0.0
     - 130.7
   * - TriOut4mA
     - 13.4
     - 89.7
     - 4.0
     - 0.0
     - 107.2
   * - TriOut16mA
     - 15.5
     - 84.1
     - 3.7
     - 0.0
     - 103.2
   * - TriOut30mA
     - 22.7
     - 126.0
     - 4.5
     - 0.0
     - 153.2
   * - InOut4mA
     - 16.3
     - 97.6
     - 5.1
     - 12.2
     - 131.1
   * - InOut16mA
     - 18.1
     - 98.8
     - 3.7
     - 12.1
     - 132.8
   * - InOut30mA
     - 25.8
     - 143.4
     - 4.9
     - 18.8
     - 192.8
   * - In
     - 1.8
     - 0.0
     - 2.2
     - 2.6
     - 6.6
   * - all
     - 143.5
     - 859.8
     - 39.2
     - 45.7
     - 1088.2

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - budget on 2 cores
   * - wall time of the build
     - 626 s
     -
   * - CPU time of the fits
     - 121 s, in 67 s
     -
   * - wall time of the sign-off
     - 515 s
     -
   * - its spec check, every bench of the ten cells
     - 466 s
     -
   * - its seven fault entries
     - 49 s
     -
   * - build and sign-off of six cells, section Budgets of the architecture
     - 422 s and about 330 s
     -
   * - what the four cells add to the build and the sign-off
     - 204 s and 185 s, 6.5 minutes
     - about 10 minutes for the five buffers

The four cells add 524 CPU s of the 1088 s. A pad with a disabled state spends 1.6 to 1.9 times the DC time of the output-only pad with its output stage, because it sweeps three states, the enabled ones over the disabled range. Its captures take 1.5 to 1.8 times as long at the same number of training conditions. TriOut4mA and InOut4mA run 600 capture steps against Out4mA's 500, and the rest of the difference has not been studied. The windowed transfer costs 12.1 to 18.8 CPU s for each I/O pad, against the 159 s of InOut30mA's full 1 mV transfer that the architecture gives. The four cells fit within the plan's 10 minutes for the five buffers, with 3.5 minutes left for the analog pad. The tests of the same commit, ``python -m pytest -q -n 2 --dist loadgroup`` on cores 2 and 3 with an empty run cache, ran 1127 tests in 347 s, with the capture tests of the four drivers against a run at a 2 ps step among them. ``inbisfit study model`` on that build took 39 s. .ci/run itself was not run for these figures, so its install step is not in them. The steps measured add up to 1527 s, within the 60 minutes that CI may take on 2 cores.

Eleven cells
~~~~~~~~~~~~

At 7ad849c, with all eleven cells, the component, the package benches and the pairs, .ci/run took 1605 s on cores 0 and 1 from a clean clone with an empty HOME and ended with SIGNOFF PASS, while other tests and a sign-off used cores 2 to 7 for part of that time. The table compares it with .ci/run at 2ddcf48 on the same cores, with the six first cells, and with the plan of the architecture's section Budgets.

.. list-table::
   :header-rows: 1

   * - step
     - 2ddcf48
     - 7ad849c
     - added
   * - tests
     - 231 s, 993 tests
     - 362 s, 1447 tests
     - 131 s
   * - build
     - 304 s, 513 CPU s of ngspice
     - 612 s, 1070 CPU s of ngspice
     - 308 s
   * - the sign-off's spec check
     - 278 s
     - 523 s
     - 245 s
   * - the fault entries
     - 49 s
     - 46 s
     - -3 s
   * - .ci/run in all
     - 925 s
     - 1605 s
     - 680 s

The build and the spec check grew by 553 s. Of that, the package, pair and component benches take about 38 s of wall time, as section Component command gives, so the five other buffers add about 515 s, 8.6 minutes, against the plan's 10 minutes, and the component with its benches adds well within the plan's 5 minutes. The tests grew by the tests of the five cells, the component and the pairs. The whole run lies within the 60 minutes of the budget, with 33 minutes left.

Tests
-----

The tests run under pytest-xdist with one worker for each core that the process may use, as the README's test command gives them. Each worker has its own run cache below INBISFIT_CACHE and its own tmp_path folders, and a test that simulates makes a pool of at most 2 ngspice processes. The tests marked slow start first, the longest first, and the capture tests of test_windows against a 2 ps run are one for each driver and column, so that they spread over the workers. No test times runs against each other or needs free cores, so none runs alone.

Both runs below took the whole test suite with an empty run cache on cores 2 and 3 of this machine in one session, at ab34ab2 in one process and at 2bd6719 with two workers.

.. list-table::
   :header-rows: 1

   * - figure
     - ab34ab2
     - 2bd6719
     - goal
   * - wall time on 2 cores
     - 278.3 s
     - 214.8 s and 220.9 s
     - at most 168.6 s, 60% of 281 s
   * - CPU time
     - 424 s
     -
     -

The goal is missed, and signoff/pending lists the miss. The tests need about 424 CPU s, so two cores can't finish them in under 212 s however they are shared. The capture tests against a 2 ps run over 20 ns take 230 to 260 CPU s of that, and the build's windows can only be judged against such a run.

In the run of .ci/run at 2ddcf48 in section Training set, the same tests took 230.8 s on cores 0 and 1, while three other builds and test runs used cores 2 to 7 and the load average of the machine's 8 cores stood near 8. In the run at 7ad849c in section Eleven cells, 1447 tests took 362.2 s on the same cores.

Model command
-------------

``inbisfit study model`` times the model command at a new condition, the Out16mA model at 3.2 V and 70 C, against the direct simulation of that model's three columns. It runs the command as a user runs it, in a new Python process, and measures its wall time. It then writes the same model again in its own process, which has started and imported the package, and simulates the three columns on one worker with an empty cache. The figures of de70a79 come from the study on the build of .ci/run at that commit, run alone on cores 0 and 1 after that run. The figures of 04bb834 come from the study in .ci/run at that commit on cores 0 and 1.

.. list-table::
   :header-rows: 1

   * - figure
     - de70a79
     - 04bb834
   * - wall time of the model command
     - 1.218 s
     - 0.488 s
   * - the same model in a started process
     - 0.629 s
     - 0.180 s
   * - direct simulation of the three columns on one worker
     - 27.0 s
     - 6.9 s
   * - CPU time of its 24 ngspice runs
     - 26.6 s
     - 6.7 s
   * - ratio of the direct simulation to the command
     - 22.2
     - 14.1

The goal of a ratio of 100 is missed, and signoff/pending lists it. The capture windows made the direct simulation four times cheaper, so the ratio fell although the command did not change. Most of the command's time is the start of Python and the import of numpy, the package and the peer reader. In a profile of five models written in one process at de70a79, reading the saved surrogate, the writer's choice of rows and the checker with the peer reader each took about a third of the rest, and the prediction itself 4%. At de70a79 the model study added about 65 s to .ci/run.

Component command
-----------------

The component command was timed as a user runs it, in a new Python process pinned to cores 4 and 5 of this machine while .ci/run used cores 0 and 1, on the pin tables and chips of ``tests/cases/component`` with ``--verilog``. It read the build of all eleven cells at 655bf01 and the held-out summary that this build's sign-off gave. The command's own time is what it prints, from reading the table to the file written, and the wall time is that of the whole process. Each figure is the median of the runs in the last column.

.. list-table::
   :header-rows: 1

   * - table
     - condition
     - pins and models
     - command's own time
     - wall time
     - runs
   * - sample
     - the build's columns
     - 32 and 11
     - 0.545 s
     - 0.79 s
     - 5, from 0.66 to 1.05 s
   * - sample
     - ``--supply 3.3 --temperature 85``
     - 32 and 11
     - 2.218 s
     - 2.43 s
     - 5, from 2.36 to 2.91 s
   * - ring
     - ``--supply 3.3 --temperature 85``
     - 11 and 6
     - 1.438 s
     - 1.72 s
     - 3, from 1.68 to 1.84 s

At a condition each model is predicted and checked as ``inbisfit model`` does it, which adds 1.67 s to the sample's own time, about 0.15 s a model. The whole file is then checked once more before it is written.

The package, pair and component benches of the build and sign-off at 655bf01 on cores 0 and 1 took the wall times below, from the first file that each wrote to its last. signoff ran two benches at a time.

.. list-table::
   :header-rows: 1

   * - bench
     - typ
     - min
     - max
   * - package_out4ma
     - 11.1 s
     - 10.6 s
     - 11.2 s
   * - package_out30ma
     - 6.7 s
     - 7.2 s
     - 7.0 s
   * - package_in
     - 1.2 s
     - 1.3 s
     - 1.2 s
   * - diff_out4ma
     - 2.0 s
     - 1.9 s
     - 1.8 s
   * - diff_out30ma
     - 4.2 s
     - 4.1 s
     - 4.3 s
   * - component_sample
     - 1.1 s
     -
     -

The sixteen runs took 76.9 s together, about 38 s of the run's wall time on two cores.
