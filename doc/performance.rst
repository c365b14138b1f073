Simulation cost
===============

This manual gives the cost of the training sets, which every build simulates, the cost benchmark, and the time that the model command takes against a direct simulation. ``inbisfit study cost --out build`` measures what the in-process alter loop saves against a fresh ngspice process for each run, how two workers on two cores slow each other, and what the run cache saves. It writes its report to ``build/study/cost.txt``. It is a benchmark and no test, and CI does not run it.

Method
------

Every simulation is of sg13g2_IOPadOut16mA at the typ condition, with the build's own decks. The I-V job holds the 2 DC sweeps and the V-t job the 4 captures of 20 ns that the build runs at one condition. The benchmark pins itself to the first two cores that it may use, so that every process it starts inherits them, and every ngspice run has one thread.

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

The loop saves only what a fresh process spends outside the analysis, and most of that is the parse of the kit's corner libraries. Starting ngspice and loading the OSDI files costs under 3% of a fresh run. The loop pays the parse once per job, and the build's jobs hold 2 sweeps or 4 captures. A capture spends 78% of a fresh run in its analysis, which costs the same in both ways, so no job size can bring its ratio to 3. A sweep spends less time in its analysis than in the parse, and even with no load at all its ratio stays near 3.

Training set
------------

``inbisfit build`` simulates every cell at every condition of its training sets, the three columns of the written models among them, in one pool, and then fits the surrogates in a second pool of the same size. At its end it prints the CPU time that the ngspice workers spent, the part of it for the three columns, the CPU time of the fits and the wall time, and .ci/run shows these lines in its log. The figures below come from the build of .ci/run at a3ef062, which ran with an empty cache on 2 workers pinned to cores 0 and 1.

.. list-table::
   :header-rows: 1

   * - figure
     - three columns
     - training sets
   * - cell conditions
     - 18
     - 228
   * - runs simulated
     - 150
     - 1896
   * - CPU time of the ngspice workers
     - 299 s
     - 3824 s
   * - CPU time of the fits
     -
     - 142 s
   * - wall time of the build on 2 workers
     -
     - 2019 s

The three columns are 18 of the 228 cell conditions, and the build with ``--no-surrogate`` runs them alone. The training sets cost 12.8 times their CPU time in ngspice. The fits add 4% to it. The CPU time over the two workers is 98% of the wall time, so the one pool leaves them idle for 2% of the build, in the tails of the rounds that the growing training sets of Out4mA at tt and ss and Out30mA at tt add and while the fits start. The whole .ci/run took 3003 s, of which the tests took 195 s and the sign-off's spec check 654 s.

Model command
-------------

``inbisfit study model`` times the model command at a new condition, the Out16mA model at 3.2 V and 70 C, against the direct simulation of that model's three columns. It runs the command as a user runs it, in a new Python process, and measures its wall time. It then writes the same model again in its own process, which has started and imported the package, and simulates the three columns on one worker with an empty cache. The figures below come from the study on the build of .ci/run at de70a79, run alone on cores 0 and 1 after that run.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - wall time of the model command
     - 1.218 s
   * - the same model in a started process
     - 0.629 s
   * - direct simulation of the three columns on one worker
     - 27.0 s
   * - CPU time of its 24 ngspice runs
     - 26.6 s
   * - ratio of the direct simulation to the command
     - 22.2

The goal of a ratio of 100 is missed, and signoff/pending lists it. The study in .ci/run at de70a79, which shared the machine with other work on its other cores, gave 22.5. Half of the command's time is the start of Python and the import of numpy, the package and the peer reader. In a profile of five models written in one process at de70a79, reading the saved surrogate, the writer's choice of rows and the checker with the peer reader each took about a third of the rest, and the prediction itself 4%. The model study adds about 65 s to .ci/run.

