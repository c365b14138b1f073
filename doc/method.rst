The inbisfit method
===================

inbisfit turns ngspice runs of the sg13g2_io transistor netlist into IBIS 5.0 models. It follows the Teraspeed measurement process ("Measurement Based IBIS Modeling Process", pages 5, 7 and 9) with a simulated fixture in place of the bench. This manual describes the method as built. It covers the eleven cells of sg13g2_io at the three IBIS columns.

.. list-table::
   :header-rows: 1

   * - cell
     - Model_type
     - clamps from
   * - sg13g2_IOPadOut4mA
     - Output
     - the driven sweeps, by the line method
   * - sg13g2_IOPadOut16mA
     - Output
     - the driven sweeps, by the line method
   * - sg13g2_IOPadOut30mA
     - Output
     - the driven sweeps, by the line method
   * - sg13g2_IOPadTriOut4mA
     - 3-state
     - the sweep with c2p_en low
   * - sg13g2_IOPadTriOut16mA
     - 3-state
     - the sweep with c2p_en low
   * - sg13g2_IOPadTriOut30mA
     - 3-state
     - the sweep with c2p_en low
   * - sg13g2_IOPadInOut4mA
     - I/O
     - the sweep with c2p_en low
   * - sg13g2_IOPadInOut16mA
     - I/O
     - the sweep with c2p_en low
   * - sg13g2_IOPadInOut30mA
     - I/O
     - the sweep with c2p_en low
   * - sg13g2_IOPadIn
     - Input
     - the pad sweep
   * - sg13g2_IOPadAnalog
     - Terminator
     - the pad sweep

Data flow
---------

The package holds the command line, the kit and its cell records, the build and the model at a user's condition at its root, and one folder for each stage below them.

.. list-table::
   :header-rows: 1

   * - stage
     - module
     - output
   * - kit
     - inbisfit/kit.py
     - cell records, corner library lines, the diode copy, the conditions of the columns
   * - decks
     - inbisfit/simulate/decks/dc.sp, tran.sp, ac.sp, transfer.sp, and line.sp for the diode study
     - SPICE deck templates, filled per cell and process corner
   * - simulate
     - inbisfit/simulate/ngspice.py, inbisfit/simulate/runner.py
     - vectors of each run, cached
   * - measure
     - inbisfit/simulate/measure.py
     - I-V sweeps, V-t captures, p2c transfers and C_comp at each condition
   * - extract
     - inbisfit/ibis/extract.py, inbisfit/ibis/tables.py
     - the I-V tables, waveforms, [Ramp], C_comp, Vinl and Vinh of one IBIS column
   * - fit
     - inbisfit/surrogate/__init__.py
     - the training conditions, the representation of a column, the fit of each quantity over supply and temperature, and the saved surrogate
   * - held-out figures
     - inbisfit/surrogate/heldout.py
     - the figures of a predicted column against a simulated one, and the summary of a sign-off's held-out figures
   * - request
     - inbisfit/request.py
     - the conditions of the columns of a model at a user's condition, and the model predicted there
   * - write
     - inbisfit/ibis/write.py
     - the .ibs file
   * - read
     - inbisfit/ibis/parse.py, inbisfit/ibis/read.py
     - keywords, tables and parameters with their line numbers, and a model's tables by column
   * - check
     - inbisfit/ibis/check.py (format rules), inbisfit/ibis/physics.py (physical rules)
     - the checker's messages with line numbers, and the peer reader's
   * - verify
     - inbisfit/verify/playback.py, path.py, agreement.py, package.py, differential.py, and the figure rules in compare.py and waveform.py
     - the played-back model against the kit pad, the timed paths and the comparison with the kit's documents
   * - kit documents
     - inbisfit/reference/liberty.py, inbisfit/reference/drive.py
     - the kit's Liberty tables and drive strength currents, read at run time
   * - studies
     - inbisfit/studies/cost.py, diode.py, model.py
     - the reports of the simulation cost, diode and model studies

The sign-off benches in benches/ are thin scripts over inbisfit/verify and the stages above it.

``inbisfit build CELL`` runs all stages for the typ, min and max columns of each named cell, or of every cell when none is named, and fits the cell's surrogate over its training conditions, as section Surrogate describes. It writes ``build/models/CELL.ibs`` in lower case, checks it and fails on any message. The file stays in place when the check fails, so that its messages can be read against it. It also copies the kit netlist verbatim to ``build/netlist/sg13g2_io.spi``, characterises from that copy, and leaves the copy for the sign-off. ``inbisfit model CELL --supply V --temperature T`` writes a model at a condition of the user's choice from the saved surrogate, as section Models at a user's condition describes. ``inbisfit check FILE`` runs the checker and the peer reader on any file. ``inbisfit study diode``, ``inbisfit study cost`` and ``inbisfit study model`` run the studies of the accuracy and simulation cost manuals and write their reports to ``build/study/``.

Conditions
----------

A condition is a process corner, the I/O supply iovdd and a junction temperature. The core supply follows iovdd as vdd = 1.08 V + 0.4 (iovdd - 3.0 V).

.. list-table::
   :header-rows: 1

   * - column
     - process
     - iovdd
     - vdd
     - temperature
   * - typ
     - tt
     - 3.3 V
     - 1.2 V
     - 25 C
   * - min
     - ss
     - 3.0 V
     - 1.08 V
     - 125 C
   * - max
     - ff
     - 3.6 V
     - 1.32 V
     - -40 C

The process corner selects the sections mos_tt, mos_ss or mos_ff of cornerMOSlv.lib and cornerMOShv.lib and dio_tt, dio_ss or dio_ff of cornerDIO.lib. The resistor section is res_typ at every corner, as in the sign-off header, because the locked corners name no resistor corner. A condition outside iovdd 3.0 to 3.6 V or -40 to 125 C is refused with a message that states the domain.

Simulation
----------

ngspice runs in process through libngspice and ctypes. A worker process holds one instance, because the shared library keeps global state. Each worker has its own run folder, into which the kit's .spiceinit is copied before ngSpice_Init so that the OSDI models load. The worker sends ``set num_threads=1`` before it loads a circuit, because ngspice on this machine starts two OpenMP threads per run otherwise. The tool sets PDK to ihp-sg13g2 itself and takes the kit from $PDK_ROOT.

A job is one deck of one cell at one process corner. The worker loads the deck once and then, for each run, alters every source to its value and sets ``option temp``, and runs the analysis. The complete state is applied every time, never a change from the run before. An ngspice message that reports an error, a failed convergence or a too small time step voids the job, and the command fails. No run ever gets a default value. The number of time points of a transient is bounded by the 10 ps step and the window.

Transient windows
~~~~~~~~~~~~~~~~~

Each kind of transient of each cell has its own window, a count of 10 ps print steps after the start of the waveform tables, which lies 0.5 ns before the 50% point of the stimulus. Each window is set at ss, 3.0 V and 125 C, the condition of the domain where the pad moves longest. A capture ends where the pad has settled into the 50 ohm fixtures, with a margin of 2.0 to 3.4 ns after its last movement, chosen by hand. The open line and the playback loads keep the window that the open line's staircase needs. The runs into the capacitive loads of section Kit tables and the paths of section Timed paths are judged at a crossing, so their windows hold that crossing and not the settling.

.. list-table::
   :header-rows: 1

   * - cell
     - capture
     - open line and playback
     - last movement of a capture
     - last movement on the open line of playback
   * - Out4mA
     - 500 steps, 5 ps maximum step
     - 10,000 steps
     - 2.52 ns
     - 48.9 ns
   * - Out16mA
     - 700 steps
     - 2,000 steps
     - 4.17 ns
     - 15.5 ns
   * - Out30mA
     - 1,000 steps
     - 2,000 steps
     - 6.09 ns
     - 14.4 ns
   * - TriOut16mA
     - 700 steps
     - 2,000 steps
     - 4.26 ns
     - 15.6 ns
   * - InOut30mA
     - 1,000 steps
     - 2,000 steps
     - 6.18 ns
     - 14.5 ns
   * - TriOut4mA
     - 600 steps, 5 ps maximum step
     - 10,000 steps
     - 2.61 ns
     - 49.0 ns
   * - TriOut30mA
     - 1,000 steps
     - 2,000 steps
     - 6.17 ns
     - 14.5 ns
   * - InOut4mA
     - 600 steps, 5 ps maximum step
     - 10,000 steps
     - 2.61 ns
     - 49.0 ns
   * - InOut16mA
     - 700 steps
     - 2,000 steps
     - 4.25 ns
     - 15.6 ns
   * - In
     - none
     - 2,000 steps
     -
     -

The last movement is the latest time after the stimulus at which the pad, or the far end of the open 50 ohm line of playback, still moved by more than 0.1% of its swing over 200 ps. It was measured at the four corners of the domain at each process corner with the windows of commit b8e02f7, 20 ns and 100 ns for Out4mA. The latest was at ss, 3.0 V, 125 C in every case but the falling far end of Out30mA and InOut30mA on the open line, which moved longest at ff, 3.6 V, -40 C. A 30 mA pad settles into the fixtures more slowly than a 16 mA pad. At the end of its new window every capture of those runs was within 0.001% of its swing of the level that it reached at the end of its earlier window.

The windows of TriOut4mA, TriOut30mA, InOut4mA and InOut16mA were set from ``inbisfit study windows`` at commit 55ef9f6, on cores 2 and 3 of this machine. The study runs every capture of each driver over 20 ns and its playback loads over the cell's window, as the playback bench runs them, at ss, 3.0 V, 125 C and at ff, 3.6 V, -40 C, and gives the last movement of each kind with the run that moved longest. A window that ends before that movement fails the study. The latest capture was at ss, 3.0 V, 125 C for every driver, rising into 50 ohm to iovss. The latest playback run was the far end of the open line rising at ss, 3.0 V, 125 C, but for the falling far end of the 30 mA pads at ff, 3.6 V, -40 C. For the first six cells the study gives the last movements of the table within 0.01 ns for the captures and 0.05 ns for playback. The capture margins of the new windows lie from 2.25 to 3.33 ns. TriOut4mA and InOut4mA take 600 steps against Out4mA's 500, because their captures move 0.09 ns longer and 500 steps would leave a margin of 1.89 ns.

The captures of the 4 mA pads take a maximum step of 5 ps, because Out4mA swings only 0.30 V into the fixtures at max and a 10 ps step put the foot of its edges 0.18% of that swing off a run at a 2 ps maximum step. Every other transient takes the print step as its maximum step, except playback, which takes 15 ps, and 12 ps for InOut16mA. With 15 ps and with 10 ps InOut16mA's falling edge into the open line at max stops with "timestep too small" at the iovdd source while the pad settles, 17.6 ns and 16.3 ns after the stimulus, and with 12 ps and 20 ps it completes. Each of its other 17 playback runs completes with 15 ps. No window has a fine span of breakpoints. Each breakpoint costs about 4.5 time points, so a comb pays only where its span is under a fifth of the window, and no kind of run has a short movement in a long window.

A transient whose waveform is written or judged over its window still moves too much when its range over the last 200 ps exceeds 0.1% of its swing from its first value to its last. A capture or a run of the diode study that moves too much fails with a message that names the cell, the condition and the run, and never gives a short waveform. The playback bench gives the movement of both ends of each transistor run as the figure movement_pct_of_swing, the worst over its cases, which the project rows CELL_playback_movement bound at 0.1%. It still gives its crossing figures, so that a slower pad, such as the planted fault with the doubled NMOS length, fails its crossing row and its movement row rather than leaving the bench without figures. With the capture window of Out4mA shortened to 301 steps at ss, 3.0 V, 125 C, the rising edge into 50 ohm to iovss moves 0.105% of its swing over the last 200 ps and fails. With 302 steps it moves 0.0995% and passes.

test_windows runs every capture of each driver at its min and max columns twice, with the build's window and at a 2 ps maximum step over 20 ns. Every 10 to 90% crossing of the build's run must lie within 0.05 of the time bound of the second run, and every level before the 10% and after the 90% crossing, with the end level, within 0.1% of the swing. The worst figures were these, those of TriOut4mA, TriOut30mA, InOut4mA and InOut16mA from the tests at 55ef9f6 on cores 2 and 3.

.. list-table::
   :header-rows: 1

   * - cell
     - crossing, share of the time bound
     - level, % of the swing
   * - Out4mA
     - 0.0053 (max, falling into 50 ohm to iovss)
     - 0.053 (max, rising into 50 ohm to iovdd)
   * - Out16mA
     - 0.0171 (max, rising into 50 ohm to iovdd)
     - 0.081 (max, rising into 50 ohm to iovdd)
   * - Out30mA
     - 0.0117 (min, rising into 50 ohm to iovdd)
     - 0.055 (max, rising into 50 ohm to iovdd)
   * - TriOut16mA
     - 0.0209 (max, falling into 50 ohm to iovss)
     - 0.072 (max, rising into 50 ohm to iovdd)
   * - InOut30mA
     - 0.0105 (max, rising into 50 ohm to iovdd)
     - 0.045 (max, rising into 50 ohm to iovdd)
   * - TriOut4mA
     - 0.0075 (max, rising into 50 ohm to iovdd)
     - 0.056 (max, falling into 50 ohm to iovdd)
   * - TriOut30mA
     - 0.0098 (max, rising into 50 ohm to iovdd)
     - 0.045 (max, rising into 50 ohm to iovdd)
   * - InOut4mA
     - 0.0088 (max, falling into 50 ohm to iovss)
     - 0.053 (max, falling into 50 ohm to iovdd)
   * - InOut16mA
     - 0.0235 (max, falling into 50 ohm to iovss)
     - 0.072 (max, rising into 50 ohm to iovdd)

The pool is a concurrent.futures process pool started with spawn. ``--jobs`` sets its size, and the default is the number of cores that the process may use, which taskset or a container may set below the machine's. The argument parser refuses a count below one with exit status 2.

An output folder that is a file, lies below a file, or can't be created or written stops ``inbisfit build`` and ``inbisfit study`` before any run, with one line that names the path and exit status 1.

Run cache
~~~~~~~~~

Each run's vectors are stored as a compressed numpy archive in $INBISFIT_CACHE, or ``~/.cache/inbisfit`` by default. The key is the SHA-256 of the deck text, of the complete source state and temperature, the analysis line, the saved vector names, the ngspice version string, and the bytes of the .spiceinit, of the OSDI files it loads and of libngspice. Before the deck text enters the key, each file name that it gives in an .include or .lib line or as a ``file=`` value is replaced by the digest of that file. The digest of a file is taken the same way, from its bytes with the files that it names replaced by their digests, and a file that names one of the files that pull it in names it by how many levels up that file stands. The key therefore depends on every byte of every file that a deck reaches, with the whole file of each .lib, and on no path, so a build into another output folder finds the runs of the first. An archive that can't be read or that stores another key is deleted and the run is repeated. A deck that includes a missing file or a relative path fails. A cache path that is a file, or a folder that can't be created or written, stops ``inbisfit build`` before any run with a message that names the path and exit status 1. .ci/run and every sign-off bench use an empty cache of their own.

Substrate node
~~~~~~~~~~~~~~

The kit's rppd resistors connect their bulk terminal to sub!, the substrate node of the kit's schematics. ngspice keeps a name that ends in ! local to each subcircuit instance unless the deck declares it global. In the secondary protection of the input level shifter, which sg13g2_IOPadIn and sg13g2_IOPadInOut30mA hold, that node then floats and the operating point is singular. Every deck therefore declares ``.global sub!`` ahead of the kit netlist and ties sub! to ground with the source vsubstrate. The lines come from the function that writes the include lines of every deck, so the sign-off benches get them too. The output-only pads hold no sub! node.

When gmin stepping and source stepping have both failed, ngspice falls back to a transient operating point, whose result is no DC solution. Such a run is void, and the error names the job's cell and process corner, every source value and the temperature. In test_substrate at ss, 3.0 V and 125 C, an In pad sweep without the global fails in this way, and so does Out4mA driving the In pad through a 50 ohm, 2 ns line. With the global the line reaches its operating point and both of its ends stand within 1 mV of 3.0 V. A dynamic gmin stepping that completes is accepted, because the driver needs it at that condition.

Diode copy
~~~~~~~~~~

The kit's diode models darea and dperim carry a transit time of 0.7 us, and ngspice-45 stops every transient of an output pad with "timestep too small" at the first edge. The run folder therefore gets a copy of the kit's diodes.lib in which the transit time of these two models is 0, generated from the kit file at run time. Every deck includes the copy ahead of the corner libraries, because ngspice keeps the first definition. The copy is never committed. Every model says so in its [Notes]. ``inbisfit study diode`` bounds the effect of the copy, and the accuracy manual gives its figures. The study asks the copy for other transit times.

Measurement
-----------

Current is positive into the pad.

.. list-table::
   :header-rows: 1

   * - capture
     - state
     - stimulus at the pad
     - range
   * - low state
     - c2p low
     - DC sweep in 25 mV steps
     - -1.2 V to Vcc + 1.2 V
   * - high state
     - c2p high
     - DC sweep in 25 mV steps
     - -1.2 V to Vcc + 1.2 V
   * - disabled state
     - c2p_en low (TriOut and InOut pads), or the In pad
     - DC sweep in 25 mV steps
     - -1.2 V to Vcc + 1.2 V
   * - p2c transfer (InOut pads with c2p_en low, In)
     - c2p low
     - DC sweeps up and down in 50 mV steps, then in 1 mV steps over a window of the switching region (section Input thresholds), p2c loaded with 10 fF
     - 0 V to Vcc
   * - rising and falling into 50 ohm to ground
     - 100 ps ramp on c2p, 50% point at 1 ns
     - 50 ohm to iovss
     - 0.5 ns before the 50% point, for the cell's capture window (section Transient windows)
   * - rising and falling into 50 ohm to Vcc
     - as above
     - 50 ohm to iovdd
     - as above
   * - C_comp
     - output held low and held high, and disabled where the pad has that state. The In pad has only the last.
     - AC source at the pad, 10 points a decade
     - 1 MHz to 1 GHz

Both driven states are swept over the same range, which is wider than the Teraspeed ranges of page 7 (0 to Vcc + 1.2 V for the high state and -1.2 V to Vcc for the low state). The transistor that is off in a state still conducts past the rails, and the Teraspeed ranges leave exactly that current out.

All four captures share one time reference, the 50% point of the c2p ramp. Each waveform table starts 0.5 ns before it and has the cell's capture window as its length, so the relative timing of the four tables is kept.

C_comp is the imaginary part of the pad admittance over 2 pi f, averaged over the points where it lies within 2% of its median over the sweep. Fewer than three such points fail the measurement. The pad is held at 0 V in the low and disabled states and at Vcc in the high state. The written C_comp of each column is the mean over the states, and [Notes] gives each state's value where there is more than one. The kit's pad netlist holds no layout parasitics, so C_comp leaves out the capacitance of the pad metal and of the pad net's wiring.

Extraction
----------

Output-only pads
~~~~~~~~~~~~~~~~

For an output-only pad the clamps are extracted with the line method of the Teraspeed process (page 9), each from the state whose driver is saturated at that rail.

* The ground clamp comes from the high state. A line through the high state's curve at 0 V, with its slope fitted over 0.2 V above ground, is carried below ground. The difference between the curve and the line below 0 V is the ground clamp.
* The power clamp comes from the low state in the same way at Vcc, with the slope fitted over 0.2 V below Vcc.
* A clamp is set to zero where its difference is positive below 0 V or negative above Vcc, so that no clamp conducts backwards.
* Both clamps are subtracted from both driven states, point by point on the common sweep, by one shared subtraction. The sum of each state's table and both clamps therefore equals that state's sweep over the whole swept range.

Pads with a disabled state
~~~~~~~~~~~~~~~~~~~~~~~~~~

For a pad with a disabled state the clamps are the disabled sweep itself.

* The ground clamp is the disabled sweep up to Vcc, with the leakage between the rails, and holds its value at Vcc above it. The power clamp is the rest of the sweep, zero up to Vcc.
* The pulldown and pullup are the low and high sweeps less the disabled sweep, point by point on the common range from -1.2 V to Vcc + 1.2 V, by the same shared subtraction.

The clamps of the In pad and of the analog pad, which have no driver, are their pad sweeps split at Vcc in the same way.

Analog pad
~~~~~~~~~~

sg13g2_IOPadAnalog joins the pad to the core through a secondary protection, a 2 um rppd resistor from pad to padres with two antenna diodes from padres to iovss and iovdd. The circuit that a chip connects to padres is not known here, so padres is left open in every run. The model is a Terminator with [GND Clamp], [POWER Clamp] and C_comp, and has no pullup, pulldown, waveforms or thresholds. Its [Notes] say what padres open means for the clamps. With padres open the secondary diodes add their current to the clamps past the rails, -7.4 uA of the -11.13 mA at -1.2 V and 10.8 uA of the 27.54 mA at 4.5 V at tt, 3.3 V and 25 C. A circuit that holds padres at a low impedance draws current through the resistor at every pad voltage. With padres grounded the pad current changes by 1.71 mA at 1 V, -2.05 mA at -1.2 V and 7.69 mA at 4.5 V at the same condition, with currents positive into the pad. test_analog measures these figures again from sweeps of the pad.

Every table is extended only after the subtraction. No clamp current is then counted twice, and none is taken away that the driven sweep never saw. At typ the TriOut16mA pulldown rises from 16.01 mA at Vcc to 16.60 mA at Vcc + 1.2 V, where the power clamp carries 11.11 mA (tests/cases/triout16ma_typ_sweeps.csv, made by tests/cases/generate_sweeps.py).

Input thresholds
~~~~~~~~~~~~~~~~

Vinl and Vinh of a pad with a receiver come from its p2c transfer, with the driver disabled. Vinl is the pad voltage below which p2c stays under 10% of vdd, and Vinh the one above which it stays over 90%. Each is the crossing interpolated linearly between the sweep points, and the worse of the sweeps up and down, the lower for Vinl and the higher for Vinh. A sweep in which p2c does not run from under 10% to over 90% of vdd fails the extraction, and so does an inverting receiver. Vinl lies below Vinh with no hysteresis too. The receivers of both pads have none, and their thresholds are 1.65 mV apart at typ.

The transfer is taken in two parts, because 1 mV sweeps of the whole range hold 3,000 to 3,600 points each way and an I/O pad's netlist holds its whole output stage, while each receiver switches over a span of a few millivolts.

* A coarse sweep of the pad from 0 V to Vcc and one back down, each in 50 mV steps, must each show one switching region. A point is low where p2c lies under 10% of vdd and high where it lies at or over 90%, as the extraction reads them. In the order of the pad voltage the sweep must start with a low point and end with a high one, or it has no switching region. The region lies between the last of the low points at the bottom of the sweep and the first of the high points at its top, and it must hold no low or high point of its own, or the sweep switches more than once, as a glitch over 10% below the edge or under 90% above it would. Either fails the measurement, naming the cell, the condition and the sweep. So does a coarse sweep that is not finite, has fewer than three points or stops more than one coarse step short of its end.
* The window holds the regions of both coarse sweeps, from the lower of their low ends to the higher of their high ends, and 10 mV more on each side, within 0 V and Vcc. Each of its ends is then moved outward onto the grid of the full 1 mV sweep of its own direction, the bottom of the sweep plus whole millivolts for the sweep up and its top less whole millivolts for the sweep down. The grids of the two directions differ where Vcc is no whole millivolt, as at training conditions and held-out corners, and both are moved with the offset of a bench's sweep. A window end off its grid would shift every fine point, and the interpolated thresholds with them by up to 1 mV.
* Sweeps up and down in 1 mV steps cover the window. They run in a second map of the pool, after the coarse sweeps of every cell, one job per cell and process corner, and the build's table of CPU time counts both parts as the transfer. A fine sweep that does not start under 10% of vdd and end at 90% or over misses the crossing and fails, as does one that is not finite or does not run from one end of its window to the other.
* The extraction reads each direction as one sweep, the coarse points outside the window joined with the fine points inside it in the order of the sweep, by the rule above, unchanged.

The points inside the window are those of the full 1 mV sweep, and the coarse points outside it lie on the same side of both levels as the full sweep's there, so the thresholds are those of the full sweep. The 50 mV step keeps the sum of coarse and fine points least, about 3.3 V over the step and one step more for the window, and is a whole number of millivolts, so that the coarse points lie on the full sweep's grid too. The margin puts the window ends at least 10 mV past the thresholds, where p2c lies within 0.001% of vdd of its rail at typ, min and max, so that no fine sweep starts or ends near a level, where another run might read a point across it. A direction then takes 130 to 142 points at the columns instead of 3,001 to 3,601, and test_thresholds runs the full 1 mV sweeps through the same deck with the analysis lines that the transfer had before and finds both thresholds of InOut30mA and of the In pad at typ, min and max equal within 0.1 mV. A narrow glitch of p2c that lies between two coarse points outside the window is not seen, where the full sweep would have read it.

The thresholds are slow DC values. A faster edge switches the receiver later, because near its threshold the receiver's gain node slews slowly. test_thresholds ramps the pad of both pads at typ at 2 mV/us up and back down and reads the thresholds from the ramp in the same way. It gives Vinl 0.58787 V and Vinh 0.58960 V against 0.58804 V and 0.58969 V from the DC sweeps, and allows 0.5 mV.

Extension and [Ramp]
~~~~~~~~~~~~~~~~~~~~

Each table is then continued from its end points to -Vcc and 2 Vcc with the slope fitted to its last three points at each end. Vcc here is the largest iovdd of the three columns, 3.6 V, so that all columns of a keyword share one voltage range. The pullup and power clamp tables use the IBIS axis Vcc minus the pad voltage, with the column's own Vcc.

[Ramp] is 60% of the swing over the time from the 20% to the 80% point, from the rising waveform into 50 ohm to ground and the falling waveform into 50 ohm to Vcc, with R_load = 50 ohm.

IBIS file
---------

One file is written for each cell, named in lower case with [File Name] equal to it. It holds [IBIS Ver] 5.0, [File Rev], [Date] of the run, [Source] with the kit's change log heading, the digest of its pad netlist and the ngspice version, [Notes] with the condition of each column, the diode copy and the command that made the file, and [Disclaimer]. [Component] lists [Manufacturer], a zero [Package] and [Pin] with the pad, iovdd, iovss, vdd and vss. [Model] gives Model_type, C_comp, [Voltage Range], [Temperature Range], the I-V tables, and for a pad with a driver [Ramp] and the four waveforms. An Input or I/O model gives the typ Vinl and Vinh in [Model] and the values of all three columns in [Model Spec], which follows [Temperature Range]. The In pad and the analog pad have [GND Clamp] and [POWER Clamp] only, and the analog pad's Model_type is Terminator. The writer refuses a Terminator column that holds a driver table, [Ramp], a waveform or a threshold.

The writer keeps lines within 80 characters of 7-bit ASCII and writes numbers with 6 significant digits and the IBIS suffixes T, G, k, m, u, n, p and f, never M or meg. The three columns of a table share one voltage or time column. The writer chooses the rows from the union of the columns' own points so that linear interpolation of each column stays within 0.1% of that column's largest current or swing, with at most 100 rows for an I-V table and 1000 for a waveform. It always keeps both end points and 0 V. Text wraps at spaces only, and a word that opens with [ stays on the line of the word before it, because the peer reader takes an indented line that opens with [ for a keyword. A note that opens with [ is refused.

Checker
-------

The project's checker reads a file back and reports each broken rule with its line. Every message counts.

.. list-table::
   :header-rows: 1

   * - rule
     - reports
   * - ascii
     - a byte that is not 7-bit ASCII, a tab or a control character
   * - line_length
     - a line over 80 characters
   * - keyword
     - an unknown or repeated keyword or [Model Spec] subparameter, a missing required keyword, a keyword out of order, [IBIS Ver] other than 5.0
   * - file_name
     - [File Name] not equal to the file's name, not in lower case or over 40 characters
   * - columns
     - a row with the wrong number of columns, a [Diff Pin] heading other than inv_pin vdiff tdelay_typ tdelay_min tdelay_max, a pin name over 5 characters, a signal, model, [Component] or [Manufacturer] name over 40, an R_pin, L_pin or C_pin entry over 9, a bus label of [Pin Mapping] over 15, a [Pin] model that the file doesn't define
   * - pin
     - a pin name of [Pin] that is repeated, a row that gives some of R_pin, L_pin and C_pin, a row that gives them where the first row gives none or the reverse, a negative value
   * - package
     - a negative value of [Package], or min above typ or typ above max in a row, NA left out
   * - diff_pin
     - a row of [Diff Pin] that names a pin that is not in [Pin], names one pin twice or names a pin of an earlier row, pairs pins of two models, pairs pins of a model whose Model_type is not Output or 3-state or pins of no model of the file, or gives a vdiff other than 0
   * - pin_mapping
     - a row of [Pin Mapping] that names no pin of [Pin] or repeats one, a pin of [Pin] without a row, a POWER pin whose bus is not under pullup_ref alone or a GND pin whose bus is not under pulldown_ref alone, a pad's pulldown_ref or gnd_clamp_ref bus that no GND pin gives, and a pad's pullup_ref or power_clamp_ref bus that no POWER pin gives
   * - number
     - a number that doesn't parse, or that uses M or meg
   * - na
     - NA in a typ column, tdelay_typ included, or where the format allows none
   * - rows
     - an I-V table over 100 rows, a waveform over 1000, either under 2
   * - monotonic
     - a voltage or time column that doesn't rise strictly
   * - range
     - [Pulldown] and [Pullup] short of -Vcc to 2 Vcc, [GND Clamp] short of -Vcc to Vcc, [POWER Clamp] short of -Vcc to 0 on its own axis, with Vcc the largest [Voltage Range] column and 1 mV allowed
   * - input
     - an Input or I/O model without Vinl and Vinh in [Model], Vinl not below Vinh, either outside 0 V to Vcc of its column, or a typ column of [Model Spec] that differs from [Model] by more than the rounding of six significant digits
   * - ramp
     - a model with a driver but no [Ramp] or no R_load
   * - waveform
     - a waveform without R_fixture or V_fixture
   * - sign
     - a state's total current that is negative above its upper rail or positive below its lower rail by more than the leakage allowance, with the rails at 0 V for the low state, at Vcc for the high state, and at 0 V and Vcc for the disabled state
   * - zero
     - a current of [Pulldown] or [Pullup] at 0 V on its own axis that exceeds the leakage allowance
   * - double_count
     - [Pulldown] that changes from Vcc to 2 Vcc, or [Pullup] from 0 V to -Vcc, by more than half the change of the clamp of that rail, as when the clamp is also in the driver or was taken from a sweep that never saw it
   * - load_line
     - a waveform whose first or last value lies more than 1% of the DC swing from the level of its state on the load line of its own R_fixture and V_fixture, a state that doesn't meet the load line between -Vcc and 2 Vcc, or a DC swing of zero
   * - ramp_rate
     - a dv or dt of [Ramp] more than 2% from the waveform that it is measured on, the rising waveform into R_load to 0 V or the falling waveform into R_load to Vcc, measured as in Extraction
   * - model_type
     - a Terminator model that holds [Pulldown], [Pullup], [Ramp], a waveform, Vinl or Vinh
   * - order
     - min above typ or typ above max in the drive of [Pulldown] with the pad at Vcc and of [Pullup] with the pad at 0 V, or in the rate of a [Ramp] edge, and min before typ or typ before max in the 50% time of a waveform

The physical rules check each column at its own Vcc, the [Voltage Range] value of that column, with current positive into the pad. A column that is NA on every row is absent and skipped. A table is interpolated linearly between its rows and holds its end values past its ends. The low state is [Pulldown] with both clamps and the high state is [Pullup] with both clamps. The disabled state is the clamps alone and is checked for Model_type 3-state, I/O, Input and Terminator. An absent clamp adds no current. A state is evaluated at the rows of its tables on the pad voltage from -Vcc to 2 Vcc and at both ends. The leakage allowance is 0.1% of the peak current over those points, of the state for the sign rule and of the table on its own axis for the zero rule. A load line level is found by bisection in 60 steps. R_load is 50 ohm where [Ramp] doesn't give it, and a [Ramp] edge without a matching waveform is not compared. The clamps are never ordered, because a clamp's current at typ may lie outside those at min and max. The disabled TriOut16mA at -0.8 V draws -0.70 mA at typ, -1.08 mA at min and -0.99 mA at max.

The checker never passes a file that it could not read. A garbled or empty file gives messages, and a crash of a rule is a message of its own. A physical rule that cannot evaluate, because a row it needs didn't parse, a column mixes NA with numbers, [Voltage Range] can't be read or a waveform needs a table that is absent, reports what it could not check in a message of its own.

The peer reader is the IBIS parser of pyibis-ami. A parse failure is one message and each warning it returns is one more. It skips [Pin Mapping] and [Diff Pin], so the project's checker is the only reader of those sections. The package named pybis on the package index is an unrelated project.

Surrogate
---------

``inbisfit build`` also fits a surrogate of each cell, which predicts every table of an IBIS column at any condition of the domain, iovdd 3.0 to 3.6 V and -40 to 125 C at each process corner. It saves the fit to ``build/surrogate/CELL.npz`` in lower case. The benches heldout_CELL judge it at the held-out conditions of the locked limits. ``inbisfit build --no-surrogate`` writes the three columns only.

Training set
~~~~~~~~~~~~

Each process corner has its own training set. It holds the four corners of the domain, the middles of its four edges, its centre and the build's own column at that process, and a Latin hypercube that fills the set to 12 conditions. The hypercube is drawn by scipy with seed 1, and its supplies are rounded to 1 mV and its temperatures to 0.1 C. The build's columns at ss and ff are corners of the domain, so the hypercube holds 3 points there and 2 at tt.

.. list-table::
   :header-rows: 1

   * - process
     - hypercube points of the first set
   * - tt
     - 3.39 V 28.1 C, 3.106 V 98.6 C
   * - ss, ff
     - 3.06 V 115.4 C, 3.271 V 52.4 C, 3.581 V -29.7 C

The size of each set is chosen by leave-one-out on the set alone. Where the worst leave-one-out figure of a cell at a process corner exceeds its bound, the build says so, adds a block of three points, a Latin hypercube of its own drawn with the next seed, and fits again, up to 18 conditions. A fit of 18 conditions is kept whatever its leave-one-out figure, and the held-out rows judge it. A larger set holds every point of a smaller one. The held-out conditions never enter a training set, and test_surrogate reads the locked limits to prove it for every size up to 18.

The build puts every job of every cell at every condition into one pool, the captures of Out4mA first and the captures, transfers, sweeps and AC runs of the other cells after them in that order, so that no long job starts last. The fine sweeps of the p2c transfers follow in a second map, since their windows come from the coarse sweeps. The three columns of the written models are training conditions and are simulated once. Progress gives the count of jobs done and left across all cells, for the first map and then for the second. At its end the build prints the CPU time of the ngspice workers, the part of it for the three columns, and the CPU time of the fits.

Representation
~~~~~~~~~~~~~~

Each table of a simulated column is turned into a vector of fixed length.

.. list-table::
   :header-rows: 1

   * - quantity
     - vector
   * - [Pulldown], [Pullup], [GND Clamp], [POWER Clamp]
     - the current on a fixed grid of the table's own voltage from -3.6 V to 7.2 V in 5 mV steps, continued along the table's end segments, as asinh(I / 1 mA)
   * - each of the four waveforms, times
     - the time from the stimulus at fixed shares of the voltage travel, in units of the time from the stimulus to the 50% crossing
   * - each of the four waveforms, shares
     - the voltage at the same shares of the travel, as a share of the swing
   * - each of the four waveforms, levels
     - the start and end levels in V
   * - each of the four waveforms, delay
     - the natural logarithm of the time from the stimulus to the 50% crossing in ns
   * - C_comp
     - the capacitance of each state in fF
   * - thresholds
     - Vinl and Vinh in V

The voltage travel of a waveform is the sum of its voltage changes taken positive, through a dead band of 0.1% of the swing, so that ripple smaller than that adds none. It is taken in three parts, which meet at the waveform's extreme against its edge before its first 50% crossing and its extreme along its edge after it, both found through the same dead band. The first part holds a dip against the edge and the last an overshoot that settles back. For an edge with neither, the shares of the middle part are fractions of the swing, within half the dead band, and its times are the crossings of those fractions. The 50% delay is the time from the stimulus to the first 50% crossing.

.. list-table::
   :header-rows: 1

   * - part
     - shares of its travel
   * - up to the extreme against the edge
     - 0.002, 0.005, 0.01, 0.02, 0.05 to 0.95 in steps of 0.05, 0.98, 0.99, 0.995 and 1
   * - the edge
     - 0.001 to 0.004 in steps of 0.001, 0.006, 0.008, 0.01 to 0.3 in steps of 0.005, 0.3 to 0.9 in steps of 0.0125, 0.9 to 0.99 in steps of 0.005, 0.992 to 0.998 in steps of 0.002, and 1
   * - after the extreme along the edge
     - 0.002, 0.005, 0.01, 0.02, 0.05 to 0.95 in steps of 0.05, 0.98, 0.99 and 0.995

A predicted waveform runs from its start level at time 0 through the predicted points to its end level at the end of the window. A point that does not come 1e-5 of its time after the last point kept is dropped, and so is a point at or past the end of the window. Such points are the copies of the two turns where the parts of the travel meet, which a fit puts a little apart, and points that a fit puts out of order. Six significant digits, which the writer keeps, resolve any two points that are kept. [Ramp] is taken from the predicted waveforms as the extraction takes it. C_comp is the mean of the predicted states.

Where a clamp conducts, below 0 V on its own axis, a predicted current against its forward sense is set to 0. The clamps of the In pad carry about 1 mA at -Vcc, so their knees lie in the linear part of the asinh scale, where a fit leaves currents of about 1 uA against the sense. R57 of the design review gives the case.

The grid is in volts and not in V / Vcc, because a clamp's knee lies at a fixed voltage past its rail and a V / Vcc grid moves it to another grid point at each supply. The times are in units of the 50% delay, because the delay of one edge varies by a factor of two over the domain and a settling tail of many nanoseconds would otherwise set the principal components. R34 to R37 of the design review give the cases.

Fit
~~~

The vectors of one quantity at the training conditions of one process corner are reduced by principal component analysis. The components whose singular value exceeds 1e-4 of the first and 1e-12 of the norm of the vectors are kept, so that a quantity that does not vary keeps none and predicts its mean. Each component's score is fitted over the supply and the temperature, both scaled to -1 to 1 over the domain, by one of two methods.

.. list-table::
   :header-rows: 1

   * - method
     - form
   * - Gaussian process
     - the kernel C x RBF + White, anisotropic length scales from 0.05 to 50, C from 1e-4 to 1e4 and the white noise from 1e-12 to 1e-2, on the score less its mean and divided by its spread over the training conditions. scikit-learn's GaussianProcessRegressor sets the kernel parameters by maximum likelihood, with one start of the optimizer from length scales of 1, C of 1 and white noise of 1e-8, and random_state 1. The weights and predictions come from the covariance of those parameters with scikit-learn's diagonal jitter of 1e-10, computed with numpy.
   * - quadratic
     - the six terms 1, v, t, v^2, v t, t^2 by least squares

Leave-one-out chooses the method of each quantity. For each training condition that is not a corner of the domain, the quantity is predicted from the other conditions and put into the simulated column in place of its own, and the held-out figures of that column against the simulated one are taken as shares of their bounds. The method whose worst share is the lesser wins, and the Gaussian process wins a tie. The prediction with one condition left out uses the components and kernel parameters of the whole fit and is computed in closed form. A corner of the domain is never left out, because no condition of the domain lies beyond it. The worst share with every quantity predicted at once decides the size of the training set.

The fits of all cells and process corners run in a second pool of the same size as the first, each with one BLAS thread. A prediction outside the domain or at a process corner that the fit lacks fails with a message. The file holds a format number, the vectors at the training conditions, the training conditions, the seed, each quantity's mean, components, method and kernel parameters, the leave-one-out shares and the SHA-256 of the netlist, the corner libraries cornerMOSlv.lib, cornerMOShv.lib, cornerRES.lib and cornerDIO.lib, the kit's diodes.lib, each deck template and the code of the measure, extract and surrogate modules. The file also holds the ngspice version of the training runs. Loading it computes each component's weights again from its saved kernel parameters, without scikit-learn. A file that is missing, truncated or garbled, or whose digests differ from the files of the kit and the package, fails with a message that names the file and the build that makes it. Nothing of the surrogate is committed.

Held-out benches
~~~~~~~~~~~~~~~~

The bench heldout_CELL runs ``benches/heldout.py`` with the cell's name at the nine held-out corners of the locked limits. It takes the condition from the SIGNOFF_* variables alone, so that it runs unchanged at any condition of the domain. Like every bench of the project it refuses a corner whose SIGNOFF_VDD lies more than 1 mV from the vdd that its iovdd sets. It measures the cell at that condition through $SIGNOFF_HEADER and $SIGNOFF_NETLIST with the diode copy and ``.global sub!``, as the build measures it, extracts the column with the build's own code, predicts the column from the saved surrogate and prints the figures of the locked rows. A missing or stale surrogate, a condition outside the domain, a failed run or a figure that can't be taken makes it exit non-zero.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - bound
   * - current_error_pct_of_peak
     - the worst point of the four I-V tables, at the points of the direct table. A point of [Pulldown] or [Pullup] from 0 V to Vcc on the table's own axis is taken in % of the direct table's peak there, any other point of the sweep from -1.2 V to Vcc + 1.2 V in % of the sweep's peak, and an extension point in % of the whole table's peak. A clamp carries only leakage between the rails, so all its sweep points are taken against the sweep's peak.
     - 2
   * - crossing_error_ratio
     - the worst crossing of the four waveforms at 10% to 90% of the direct waveform's swing, over max(5% of the direct crossing's time from the stimulus, 2 ps)
     - 1
   * - level_error_pct_of_swing
     - the worst voltage of the four waveforms at the direct waveform's time points before its 10% and after its 90% crossing, end levels included, in % of its swing
     - 5
   * - c_comp_error_pct
     - C_comp, the mean over the states, in %
     - 5
   * - threshold_error_pct
     - the worse of Vinl and Vinh in %, for the InOut pads and In
     - 5

Beside each figure the bench prints three figures that are not gated, under the names linear_FIGURE, nearest_FIGURE and round_trip_FIGURE. The first two are baselines. Both work on the surrogate's representation, so that they differ from it only in how they carry values from the training conditions to the corner. The linear baseline blends the vectors of the three training conditions of the Delaunay triangle around the corner, on the scaled coordinates, with its barycentric weights. The nearest baseline takes the vectors of the nearest training condition. The round trip is the direct column through the representation and back, the floor under every prediction. A part of these figures that can't be taken is printed as a line of text with its reason.

Models at a user's condition
----------------------------

``inbisfit model CELL --supply V --temperature T`` writes a model of one cell at a condition of the user's choice from the surrogate that a build saved. The README gives its options and their defaults. Each column lies at its own condition.

.. list-table::
   :header-rows: 1

   * - column
     - process corner
     - iovdd
     - temperature
   * - typ
     - tt
     - the supply
     - the temperature
   * - min
     - ss
     - the supply less the tolerance
     - the hot end of the temperature range
   * - max
     - ff
     - the supply plus the tolerance
     - the cold end of the temperature range

The supplies of min and max are rounded to 1 uV, so that a tolerance that reaches a limit of the domain is not refused by the rounding of a product. A column whose iovdd or temperature lies outside the domain is refused with exit status 2, a message that names the column and the limit, and nothing written. With ``--clip`` the column moves to the domain's edge instead, and [Notes] give the request and that it was moved. A tolerance outside 0 to 100%, a temperature range whose cold end lies above its hot end, a number that can't be read or is not finite and an unknown cell exit with status 2 too.

The command then reads the cell's worst held-out figures from ``inbisfit/surrogate/heldout_figures.csv``. ``python -m inbisfit.surrogate.heldout VALUES CONFIGURATION RUN`` generates that file from the values.csv of a sign-off run and the sign-off configuration with the limits that it includes, and fails when a held-out row has no value there or a value is not a number. Each line gives a cell, a figure of its held-out rows, its worst value over the held-out corners, that corner and the run. A missing or garbled file, a figure of the cell that it lacks and a figure past its bound refuse the request, the last with its figure, corner and run. ``python -m inbisfit.surrogate.heldout --check VALUES CONFIGURATION`` compares the file with a run instead, and .ci/run fails when the file does not hold the figures of the sign-off that it has just run.

The surrogate comes from BUILD/surrogate. A missing or stale file fails with a message that names ``inbisfit build CELL --out BUILD``, which writes it. Each column is predicted at its condition with I-V tables from -Vcc to 2 Vcc of the largest iovdd of the three columns, because the writer needs one voltage range for all columns of a keyword, as the build's extension gives it. The writer then writes the text as it writes a build's model, and the checker and the peer reader read it. Any message of either refuses the request, and the file is written only after both have passed.

[Source] says that the tables come from the surrogate of runs with the ngspice version of the training runs, and [Disclaimer] that the model is predicted. [Notes] give each column's process corner, supplies and temperature, a line for each column that ``--clip`` moved, that every table is predicted by the surrogate and was not simulated at these conditions, the size of the training set at each process corner and the worst held-out figures of the cell with the run that made them. The notes of the build's model and the command line with every option follow.

Model study
~~~~~~~~~~~

``inbisfit study model`` judges the command on the build in OUT, and .ci/run runs it after the sign-off. It writes its models and reports to OUT/study/model and exits 1 when a figure misses.

.. list-table::
   :header-rows: 1

   * - part
     - what is compared
     - miss
   * - the build's columns
     - for every cell, the model at 3.3 V and 25 C with a tolerance of 100/11%, whose columns lie at the build's three conditions, against the model that the build simulated, both read back, as the held-out figures of each column
     - a share of a held-out bound above 1
   * - held-out corners
     - for every cell, one model at each of tt_3v30_12c, ss_3v36_16c and ff_3v36_57c, one column on the corner, against the surrogate's prediction there, which heldout_CELL judges, as the worst difference in units of the writer's tolerance, 0.1% of each table's peak and waveform's swing and one unit in the sixth digit of C_comp, Vinl and Vinh
     - above 1
   * - grid
     - for every cell, models with the default tolerance and temperature range at typ supplies of 3.16, 3.3 and 3.42 V and temperatures of -40, 42.5 and 125 C
     - a refused request
   * - new condition
     - the Out16mA model at 3.2 V and 70 C, whose three conditions are neither training nor held-out conditions, against the kit pad simulated there, as the held-out figures of each column and by playback into the three loads of section Playback
     - a share of a held-out bound or a playback crossing ratio above 1
   * - speed
     - the wall time of the model command at the new condition, run as a user runs it, against the wall time of the direct simulation of its three columns on one worker with an empty cache
     - not gated, the goal is 100

A held-out corner is compared in units of the writer's tolerance and not of the held-out bounds, because the writer keeps 0.1% of a table's whole peak, and the In pad's clamps peak at -Vcc at several times the peak of the sweep region on which the current figure is taken.

Playback
--------

Each written model is played back in ngspice as a behavioural driver and compared with the kit pad in loads that it was not built from. ``inbisfit/verify/playback.py`` does both, and the sign-off bench playback_CELL calls it at each corner with the written file's column of that corner.

Switching coefficients
~~~~~~~~~~~~~~~~~~~~~~

The model's pad current, positive into the pad, is Ku(t) Ipu(Vcc - V) + Kd(t) Ipd(V) + Igc(V) + Ipc(Vcc - V) + C_comp dV/dt. The two waveforms of an edge, into 50 ohm to 0 V and into 50 ohm to Vcc, give two equations at each time point, because in each fixture the pad current equals the fixture current (V - V_fixture) / R_fixture with the sign reversed. Ku and Kd are their solution. The waveforms are put on the union of their time points, dV/dt is taken by central differences, and Ku and Kd are neither clipped nor smoothed. A point where the two fixtures load the pad alike, with a determinant under 1e-9 of the sum of its terms' magnitudes, fails the solve. The SI-LIST thread "Re: Question on IBIS: rising/falling waveform - How complete waveform created?" explains why coefficients found in two fixtures reproduce other loads.

The solve reads the written file, so the tables of 100 rows and the waveforms of up to 1000 rows are what is judged, and not the build's runs.

Behavioural deck
~~~~~~~~~~~~~~~~

The deck ``decks/model.sp`` holds one B source from the pad to ground. Its current is ``v(up)*pwl(v(iovdd)-v(pad), ...) + v(down)*pwl(v(pad), ...)`` with both clamps added as pwl() functions of their own axes. ngspice's pwl() interpolates linearly between rows and continues the end segments. C_comp is a capacitor from the pad to ground. Ku and Kd are PWL voltage sources on the nodes up and down, on waveform time shifted by 0.5 ns, because waveform time 0 lies 0.5 ns before the 50% point of the c2p ramp. Before their first point they hold their first value. The deck has no subcircuit of its own. An input model has the clamps and C_comp only.

Loads
~~~~~

.. list-table::
   :header-rows: 1

   * - load
     - network
     - cells
   * - line40
     - a lossless 40 ohm line of 1 ns from the pad, terminated at the far end by 40 ohm to Vcc / 2
     - the five drivers
   * - line65
     - the same at 65 ohm
     - the five drivers
   * - open50
     - a lossless 50 ohm line of 1 ns from the pad, left open at the far end
     - the five drivers
   * - source50
     - an ideal source from 0 V to Vcc, or back, through 50 ohm into a 50 ohm line of 1 ns whose far end is the pad
     - sg13g2_IOPadIn and sg13g2_IOPadAnalog

The kit pad runs in ``decks/playback.sp`` with the same c2p ramp as the captures, 100 ps with its 50% point at 1 ns, and with c2p_en at vdd. The input source has the same ramp shape. Each run lasts 0.5 ns plus the cell's window of the open line and playback, 20 ns or 100 ns for Out4mA, with a print step of 10 ps. A transistor run that still moves at either end of the line at the end of its window fails the row CELL_playback_movement, as section Transient windows describes. Every run of a case, transistor or model, must complete, and a run that ngspice stops fails the bench.

Every line is an LTRA line with r = g = 0, l = Z0 td and c = td / Z0 per unit length and len = 1, and every run has a maximum step of 15 ps. With the print step of 10 ps as the maximum step, ngspice stops five of the 90 driver runs with "timestep too small". The open end of the 50 ohm line leaks 1 Gohm to ground, because without it the behavioural deck's operating point is singular at the pad. The design review findings give the runs under R22.

Thresholds
~~~~~~~~~~

A plateau is a stretch of at least 0.2 ns in which the slope over 50 ps, on a 10 ps grid, stays under 10% of the waveform's steepest slope. Its level is the median voltage over it. The first step of a node's transistor waveform runs from its initial plateau, which must start at time 0, to its next plateau. Each node is timed at the midpoint of its first step. Where that level lies within 5% of the first step of any voltage of a plateau, it moves to the middle of the nearest rise, the midpoint of two consecutive plateau levels that is itself clear of every plateau. A node with no such rise fails the bench. The margin is taken of the first step and not of the swing, because Out4mA at min climbs the open line in steps of 0.11 to 0.23 V against a swing of 3.0 V, where no rise clears a margin of 150 mV.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - bound
   * - crossing_error_ratio
     - the worst over loads and edges of the difference of the model's and the transistor's first crossing of the transistor's far-end threshold, over max(5% of the transistor's delay, 2 ps). The delay runs from the 50% point of the stimulus.
     - 1
   * - voltage_error_pct_of_step
     - the worst difference of the model's voltage from the transistor's at the transistor run's time points over the whole run, at both ends of the line, in % of that end's first step
     - 5, stretch
   * - line_free_crossing_error_ratio
     - the same difference as crossing_error_ratio over max(5% of the delay less the line's 1 ns, 2 ps)
     - reported only
   * - swing_crossing_error_ratio
     - the same as crossing_error_ratio at the midpoint of the far end's whole swing, from its initial plateau to its voltage at the end of the run, moved off plateaus with the same margin
     - reported only

The bound of crossing_error_ratio is the specification's and includes the line's delay, which no model error changes. line_free_crossing_error_ratio shows the difference against the driver's own delay. swing_crossing_error_ratio times a weak pad on the open line where a receiver would switch, several round trips after its first step. The bench prints each case's crossing_error_ratio and voltage_error_pct_of_step under the names LOAD_EDGE_crossing_error_ratio and LOAD_EDGE_voltage_error_pct_of_step too. A far end that starts past its threshold or never crosses it fails the bench. The bench writes a text report and a PNG per cell and column to ``build/playback/``. The report gives each case with its thresholds, delays, ratios and voltage errors in % and mV, the range of Ku and Kd of each edge, and a histogram of the voltage error at each end, sampled every 10 ps. The PNG shows the histograms. Neither is committed.

Timed paths
-----------

A board engineer times a net from the driver's input to the receiver's threshold, so each driver is also judged over a whole path into the In pad. ``inbisfit/verify/path.py`` builds and times both paths, and the sign-off bench path_CELL calls it for the five drivers at the typ, min and max corners, with the driver's and the In pad's written columns of that corner.

Decks
~~~~~

.. list-table::
   :header-rows: 1

   * - path
     - driver
     - line
     - receiver
   * - transistor
     - the kit pad in ``decks/path.sp``, with the c2p ramp of the captures and c2p_en at vdd
     - a lossless 50 ohm LTRA line of 2 ns from the driver's pad
     - the kit's sg13g2_IOPadIn with its pad on the far end and its p2c loaded with 10 fF, as in the threshold sweeps
   * - model
     - the driver model in ``decks/model.sp``, as in section Playback
     - the same line
     - the In pad's written model, C_comp and a B source of both clamps as pwl() functions, on the far end

Nothing else loads the far end. The line is LTRA with r = g = 0 and every run has the maximum step of 15 ps of playback, because the T element stops with "timestep too small" in 6 of 18 transistor path runs (finding R14 of the design review). The transistor path includes the diode copy, ``.global sub!``, $SIGNOFF_HEADER and $SIGNOFF_NETLIST as every bench does. The driver's and the receiver's columns must lie at the same supply.

Each run lasts 0.5 ns plus the cell's path window. The window holds the latest crossing that either path is timed by, with half of it again as a margin after the stimulus. That crossing is p2c's on the falling edge at min for every driver. test_path runs each driver at min with the sample models and checks that the window holds half again of its latest crossing. A transistor or model run that ends before its window fails the bench.

.. list-table::
   :header-rows: 1

   * - cell
     - path window
   * - Out4mA, TriOut4mA and InOut4mA
     - 8,400 steps
   * - Out16mA, TriOut16mA and InOut16mA
     - 2,700 steps
   * - Out30mA, TriOut30mA and InOut30mA
     - 1,700 steps

The windows of TriOut4mA, TriOut30mA, InOut4mA and InOut16mA are those of the pads with their output stages. With the sample models of 55ef9f6 their latest crossings at min came 55.38 ns, 10.41 ns, 55.40 ns and 16.99 ns after the stimulus, and the windows hold 1.508, 1.585, 1.507 and 1.559 times that.

Timing
~~~~~~

The path delay runs from the 50% point of the c2p stimulus to the far end's first crossing of the timing level in the edge's sense. The timing level is the In model's Vinh on a rising edge and its Vinl on a falling edge, both from the corner's column. The same level times both paths. The error of an edge is the difference of the model path's delay from the transistor path's, in % of the transistor path's delay.

The In pad has no hysteresis, and on the reflecting line the far end climbs in steps one round trip of 4 ns apart. Where the threshold lies close to a plateau, a model plateau a few mV off crosses a whole round trip early or late. The plateaus of the transistor path's far end are found as in section Playback, and the first step runs from the initial plateau to the next. Where the level of a plateau lies within 5% of the first step of the threshold, the timing level moves to the midpoint of the edge that carries the far end across the threshold. That edge runs from the last plateau whose level lies short of the threshold to the first plateau whose level reaches or passes it.

The margin is taken from a plateau's level, its median, and not from its lowest and highest voltages as in playback, because those include the tail of the edge that arrives into the plateau. The design review gives the cases under R95.

The bench fails where it can't time an edge on a well-conditioned level.

* The far end takes its first step against the edge's sense.
* The far end creeps across the threshold within a plateau whose level lies short of it, because no edge carries it across there and the next edge's midpoint would hide a model that stays short of the threshold for a round trip.
* The midpoint of the carrying edge lies itself within the margin of a plateau.
* No plateau lies past the threshold.
* The transistor path crosses its timing level within the line's delay of 2 ns.

Each edge reports the margin, how far the level of the transistor plateau nearest the threshold, after the initial level, lies past it in the edge's sense. It reports the model's plateau error too, how far the model's far end lies past the transistor's over that plateau in the edge's sense, as a median. Both are in % of the first step, and their sum is the model plateau's own margin. The delays to the threshold itself are reported for both paths, because a moved edge is timed before or after the far end reaches the threshold. The model path must reach the threshold within the window too.

Beside the path, each edge reports the In pad's own delay, from the transistor far end's first crossing of the threshold to p2c's first crossing of half of vdd, because IBIS holds none and a user needs it to close timing. On a staircase the far end may rest on a plateau just past the threshold, where the In pad switches slowly, and the far end may come back over the threshold before p2c switches. Each edge therefore counts the transistor far end's crossings of the threshold in either sense, and a count above one means that the In pad's delay runs from the first of them.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - bound
   * - delay_error_pct
     - the worse of the rising and falling errors
     - 10
   * - EDGE_delay_error_pct
     - the error of one edge
     - reported only
   * - EDGE_line_free_delay_error_pct
     - the same difference in % of the transistor path's delay less the line's 2 ns
     - reported only
   * - EDGE_delay_ns and EDGE_model_delay_ns
     - the transistor and the model path's delays
     - reported only
   * - EDGE_threshold_delay_ns and EDGE_model_threshold_delay_ns
     - the delays of both paths to the threshold itself
     - reported only
   * - EDGE_plateau_margin_pct_of_step and EDGE_plateau_error_pct_of_step
     - the margin and the model's plateau error
     - reported only
   * - EDGE_receiver_delay_ps
     - the In pad's own delay
     - reported only
   * - EDGE_threshold_crossings
     - the transistor far end's crossings of the threshold
     - reported only
   * - EDGE_last_crossing_ns
     - the latest crossing that the edge is timed by, in either path, after the stimulus
     - reported only

The bound is the specification's and includes the line's delay. The line-free error shows the difference against the driver's own delay. A threshold, a timing level or a p2c level that the far end or p2c never reaches within the window fails the bench, and so does a missing or garbled waveform. The bench writes a text report per cell and column to ``build/path/``, which is not committed.

Kit tables
----------

The kit ships two references for its drivers that do not come from this project, the drive strength document ``libs.ref/sg13g2_io/doc/DriveStrengthSim.html`` and the Liberty files in ``libs.ref/sg13g2_io/lib``. ``inbisfit/verify/agreement.py`` compares each written model with both, and the sign-off bench kit_CELL calls it for the five drivers at the typ, min and max corners. Both references are read from the kit at run time by ``inbisfit/reference/drive.py`` and ``inbisfit/reference/liberty.py``, and no value of them is kept in the project.

References
~~~~~~~~~~

The drive strength document, SimOutDriveStrength, gives each driver's sink and source current at seven named conditions and states the supplies and temperature of none of them. The kit's input performance document, SimInputPerformance, states those of one, SLOW_ROOM, as ss transistors and wcs resistors at vdd 1.08 V, iovdd 2.97 V and 25 C. Each IBIS column is therefore compared with the condition that bears its name, and the currents of every driver rise from SLOW through NOM to FAST, as the columns' drive does from min through typ to max. The Liberty file of a column is the one whose name holds the column's process word (typ, slow or fast) and whose voltage_map of vdd and iovdd, nom_voltage and nom_temperature equal the column's condition. Exactly one file must match.

.. list-table::
   :header-rows: 1

   * - column
     - condition
     - drive strength document
     - Liberty file
   * - typ
     - tt, 3.3 V, 1.2 V, 25 C
     - NOM
     - sg13g2_io_typ_1p2V_3p3V_25C.lib
   * - min
     - ss, 3.0 V, 1.08 V, 125 C
     - SLOW
     - sg13g2_io_slow_1p08V_3p0V_125C.lib
   * - max
     - ff, 3.6 V, 1.32 V, -40 C
     - FAST
     - sg13g2_io_fast_1p32V_3p6V_m40C.lib

The document's bench holds the pad at iovdd with c2p low for the sink current and at 0 V with c2p high for the source current.

The parsers fail on a file that is missing or garbled. The document parser reads the tables under the headings Sink current and Source current, and every cell must be a current in mA. The Liberty parser reads groups, simple attributes and complex attributes, and ends a simple attribute at its semicolon or at the end of its line. A table's indices come from the table or from its lu_table_template, must rise, and must match its rows and columns. A lookup is bilinear and refuses a point outside the table's grid.

Currents
~~~~~~~~

The model's sink current is the total current of its low state at the pad voltage Vcc, the pulldown table plus both clamps. Its source current is the total current of its high state at 0 V, with the sign reversed. Both are read from the written file.

Delays
~~~~~~

The played-back model drives each load of the Liberty table of its cell, a capacitor from the pad to ground, on both edges, with the behavioural deck of section Playback. The delay runs from the instant at which the c2p ramp crosses the library's input threshold to the pad's first crossing of the output threshold. Each threshold is a share of the rails of its pin, which the voltage_map of the pin's related power and ground pins gives, because the files' output_voltage groups give 3.3 V at every condition. The kit's delay is the table of cell_rise or cell_fall of the positive unate arc from c2p, read at the slew of the benches' c2p ramp, its time between the library's slew thresholds divided by slew_derate_from_library. With the kit's slew thresholds of 10 and 90% and a derate of 1, the ramp of 100 ps has a slew of 0.08 ns, which lies between the tables' first two slews. A threshold that a run does not reach within its window fails the bench.

A run into a capacitive load lasts 0.5 ns plus the cell's window of that kind, 1,400 steps of 10 ps for Out4mA, TriOut4mA and InOut4mA, 1,000 for Out30mA and TriOut30mA, 800 for Out16mA and InOut16mA, and 700 for TriOut16mA and InOut30mA. Each window, counted from the start of the waveform tables 0.5 ns before the stimulus, holds the latest crossing at min, the kit pad's or the model's into the largest load of the cell's table, with half of that time again as a margin. In the kit benches of .ci/run at 5e0e5f7 the latest were 8.31 ns after the stimulus for Out4mA, 5.64 ns for Out30mA, 4.78 ns for Out16mA, 4.04 ns for TriOut16mA and 3.89 ns for InOut30mA. In test_agreement with the sample models of 55ef9f6 the model's latest crossings at min came 8.90 ns after the start of the tables for TriOut4mA, 8.91 ns for InOut4mA, 4.53 ns for InOut16mA and 4.39 ns for TriOut30mA, whose window of 1,000 steps, taken from Out30mA, holds more than the 6.58 ns that the rule asks. Every run into a capacitive load has a maximum step of 10 ps, and the pad leaks 1 Gohm to ground beside the load, which the behavioural deck's operating point needs.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - bound
   * - median_error_pct
     - the median of the errors of the sink current, the source current and the delay of each edge into each load. An error is the magnitude of the model's difference from the kit's value over the kit's value, in %.
     - 25
   * - worst_error_pct
     - the largest of those errors
     - reported only
   * - current_worst_error_pct
     - the worse of the two current errors (project rows CELL_kit_current)
     - 25
   * - delay_median_error_pct
     - the median of the delay errors (project rows CELL_kit_delay)
     - 25
   * - direct_current_error_pct
     - the worse of the model's sink and source current against a DC point of the kit pad at the same bias, in %
     - reported only
   * - direct_delay_error_pct
     - the worst of the model's delays into the smallest and the largest load against runs of the kit pad into them, in %
     - reported only

The median of 14 points hardly moves with the two currents, so the project rows CELL_kit_current and CELL_kit_delay bound each half of the comparison at the specification's 25% too. Design review finding R90 gives the case. The direct runs check one point of each kind of figure against a second simulation, the currents as DC points and the delays as transients of the kit pad with the same c2p ramp in ``decks/load.sp``. They also make the bench read $SIGNOFF_NETLIST. The bench writes a text report per cell and column to ``build/kit/`` with every point, the median, the worst point and the direct checks. test_agreement checks the delay of a linear model into 10 pF against R C ln 2 and holds the Out16mA model at typ and max to the kit pad at the largest load within 3%, where its rising and falling delays differ by more than 6%.

Component
---------

``inbisfit component`` writes a chip's pad ring as one IBIS file with one [Component], from the package engineer's pin table and, where given, the chip's Verilog. The README gives its options. ``inbisfit/component.py`` reads the table and the chip, gathers the models and writes the file, and the writer and the checker of ``inbisfit/ibis`` serve it as they serve a model.

Pin table
~~~~~~~~~

The pin table is CSV in 7-bit ASCII, with a header and one row a pin. Blank rows are passed over. The header's names are matched without regard to case, and an unknown or repeated name is refused, so that a misspelt column is never read as absent.

.. list-table::
   :header-rows: 1

   * - column
     - rule
   * - pin
     - required, one word of printable ASCII without \|, up to 5 characters, once in the table
   * - signal
     - required, one word up to 40 characters, on one pad's pin only, the net iovdd or vdd of a POWER pin and iovss or vss of a GND pin
   * - cell
     - a cell of the kit's cell table by its name or short name, POWER, GND or NC in either case. The name of a supply pad is refused with the words that the table takes instead. A pad cell of the kit's netlist that the cell table does not hold is refused as a cell that the build has no model for, and any other name as an unknown cell.
   * - R_pin, L_pin, C_pin
     - required on every row, up to 9 characters, a number with an exponent or one IBIS scale suffix, finite and not negative. M and meg are refused as in the checker.
   * - inv_pin
     - optional, on the row of a pair's non-inverting pin the name of its inverting pin, blank on every other row
   * - tdelay_typ, tdelay_min, tdelay_max
     - required beside inv_pin and blank without it, the launch delay of the non-inverting pin relative to the inverting pin at each column, of either sign, up to 9 characters, a number with an exponent or one IBIS scale suffix, finite

The lengths are those of [Pin] in IBIS 5.0, so that a table that names its pins after the pads (PAD_12) is refused rather than written. The table must hold a pin of a pad cell, a POWER pin on iovdd and a GND pin on iovss, to which the pads' drivers and clamps return. The first broken rule ends the command with one line that names the table and the row.

A pair is two pins of one Output or 3-state cell, because sg13g2_io has no differential buffer and a pair is two single-ended pads driven by complementary edges. A pin of an Input or I/O model in [Diff Pin] becomes a differential receiver whose vdiff supersedes Vinl and Vinh, and no receiver of sg13g2_io is one. Each refusal below ends the command with one line that names both rows, and exit status 2.

.. list-table::
   :header-rows: 1

   * - refused
     - message names
   * - an inv_pin that is no pin of the table
     - the row and both pins
   * - an inv_pin that is the row's own pin
     - the row and the pin
   * - a pin that stands in a second pair
     - both rows of the second pair, the pin and the row of its first pair
   * - a pair with a POWER, GND or NC pin
     - both rows, both pins and what each pin is
   * - a pair of two cells
     - both rows, both pins and both cells
   * - a pair on a cell of Model_type Input or I/O
     - both rows, both pins, the cell and its Model_type

An analog pin is refused before, as a cell that the build has no model for.

Chip Verilog
~~~~~~~~~~~~

With ``--verilog CHIP.v --top NAME`` Yosys reads the kit's ``libs.ref/sg13g2_io/verilog/sg13g2_io.v`` under $PDK_ROOT as a library and then the chip, checks the hierarchy below the top module, flattens it and writes it as JSON. Yosys runs with TMPDIR set to /tmp, because its abc pass hangs under a long TMPDIR. A Yosys error refuses the chip with its first ERROR line. Each bit of a top-level port is named by the port and its index. The index counts from the port's offset, and from the far end of the bit list where the port is declared upto. Yosys 0.69 gives ``output [5:1] dout`` the offset 1 and ``output [0:2] tout`` the upto attribute, so the first bit of tout in the JSON list is tout[2]. A one-bit port without an offset is named without an index.

Every instance of a cell whose name starts with sg13g2_IOPad is a pad. The supply pads are recognised by their names, because the kit's Verilog gives them the ports iovdd, iovss, vdd and vss and other copies give them none. Every other pad must be a cell of the kit's cell table, and one that the table does not hold is refused as in the pin table.

.. list-table::
   :header-rows: 1

   * - refused
     - message names
   * - a pad whose pad pin lies on no bit of a top-level port
     - the instance and its cell
   * - two pads on one port bit
     - both instances and the bit
   * - a pin whose signal is the bit of no pad
     - the row and the pin
   * - a pin whose cell is not its pad's
     - the row, the pin, the instance and both cells
   * - a pad whose bit has no pin
     - the instance, its cell and the bit
   * - a supply net with other counts of pads and pins
     - the net, its pads and its pins

NC pins stand in the table only. Because the hierarchy is flattened, a pad below the top module counts as well, under its hierarchical instance name.

File
~~~~

.. list-table::
   :header-rows: 1

   * - keyword
     - content
   * - [File Name]
     - the component's name in lower case, with the typ condition as in a model's name at a user's condition, up to 40 characters with .ibs
   * - [Source]
     - the [Source] of the models
   * - [Notes]
     - that the package values are the pin table's, given by the user and not measured, the buses of [Pin Mapping], for a chip with pairs what a pair is and what vdiff and tdelay mean, the notes of the models and the command line
   * - [Component], [Manufacturer]
     - ``--name`` and ``--manufacturer``, each up to 40 characters
   * - [Package]
     - the mean, the least and the greatest of R_pin, L_pin and C_pin over the pins of pad cells, as typ, min and max
   * - [Pin]
     - every pin of the table in its order, with its signal, the [Model] of its cell or POWER, GND or NC, and R_pin, L_pin and C_pin as the table writes them
   * - [Pin Mapping]
     - every pin. A pad's pulldown_ref and gnd_clamp_ref are the iovss bus and its pullup_ref and power_clamp_ref the iovdd bus. A POWER pin gives its net under pullup_ref and a GND pin under pulldown_ref, with NC in the other column, so that vdd and vss form buses of their own. An NC pin gives NC twice.
   * - [Diff Pin]
     - where the table has pairs, one row for each in the table's order, with the non-inverting pin, inv_pin, vdiff 0 and the three tdelay columns as the table writes them
   * - [Model]
     - one for each cell of the table in the order of its first pin, from the [Model] keyword to the last table, byte for byte as the build's model file holds it or, at a condition, as ``inbisfit model`` writes it

A note that every model carries stands once, and a note of some models stands after their names. The models' own note of a zero package and the command that made each are left out. At a condition each model passes the checks of ``inbisfit model`` before it is taken, and [Disclaimer] says that the models are predicted. The whole file passes the project's checker and the peer reader before it is written through a partial file, and a message of either refuses it. A [Pin] row that the writer can't keep within 80 characters, as with a signal name of 40 characters, is refused there.

Package benches
~~~~~~~~~~~~~~~

The bench package_CELL runs ``benches/package.py`` for Out4mA, Out30mA and In at the typ, min and max corners. It cuts the sample pin table in ``tests/cases/component`` down to the row with the largest L_pin, the first of equals, the first row of CELL and every POWER and GND row, as the table writes them, and writes the component of that table into $SIGNOFF_DIR with the command's own function, from the build's models. The sample's other rows are not read, so a cell that the bench does not judge needs no model. It reads the file back with the shared parser and takes the pin with the largest L_pin, the first in [Pin] order of equal ones, with R_pin, L_pin and C_pin as the file holds them. It plays back the corner's column of CELL's [Model] from the same file, as in section Playback, and the kit pad at the corner, both behind that package.

IBIS defines the lumped package as R_pin and L_pin in series from the die pad to the pin, and C_pin from the pin to ground. ``inbisfit/verify/package.py`` writes it as the elements rpin and lpin from the die pad through an inner node to the pin, and cpin from the pin to ground. An element of 0 is a short or, for C_pin, left out. Every deck of the project that holds a package takes these lines.

.. list-table::
   :header-rows: 1

   * - pad
     - network
     - judged at
   * - Out4mA, Out30mA
     - die pad, package, then each of the three playback loads from the pin, the 40 and 65 ohm lines terminated to Vcc / 2 and the open 50 ohm line
     - the far end of the line
   * - In
     - the source of 50 ohm and the 50 ohm line of 1 ns, C_pin at the line's end, then R_pin and L_pin to the die pad
     - the die pad

The crossing is timed and judged as in section Playback, with the thresholds of the transistor run's own node at the judged end.

A reciprocal network between equal source and load resistances has the same transfer in both directions, so C_pin at the pin and C_pin at the die give the same crossing. The bench therefore proves the order and the values of the package before it plays back. An ideal step of 1 V, rising in 1 ps, drives the die pad through the package deck lines of the read-back values, with the pin open, in a transient at a step of 0.25 ps over three of the expected periods. The period is the time from the pin's first crossing of 1 V to its third, and the first peak is its greatest value between the first two crossings. By hand, from the pin table's values of that pin, alpha = R_pin / (2 L_pin), wd = sqrt(1 / (L_pin C_pin) - alpha^2), the period is 2 pi / wd, which is 2 pi sqrt(L_pin C_pin) for a small R_pin, and the first peak is 1 + exp(-alpha pi / wd). A period more than 0.1% off or a first peak more than 0.05% of the step off ends the bench with a message. C_pin on the die side leaves the pin without ringing, L_pin and C_pin exchanged damp it past ringing, and either doubled moves the period by 41%. test_package runs the hand calculation on the largest package of a written component. It then applies each of these faults, and a doubled R_pin, as a planted patch from ``tests/faults`` to a copy of the package, runs the same calculation in the copy and shows that each fails it.

The die pad rings with L_pin, C_comp and C_pin, and the bench reports its first overshoot beside the crossing. The first step at the die pad runs from its initial level to its first plateau past that level by more than 1% of its whole swing, with plateaus found as in section Playback. A plateau on the near side is passed over, because a slow edge dips at the die pad by under a millivolt as the stimulus reaches the pad, which splits the initial level in two. Each run is taken from its own crossing of the midpoint of the transistor's first step to the end of the transistor's first plateau. Its overshoot is its extreme there in the edge's sense, less its own median over that plateau, so that a level error of the model does not count as overshoot.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - bound
   * - crossing_error_ratio
     - the worst crossing of the cases, as in section Playback
     - 1
   * - LOAD_EDGE_crossing_error_ratio
     - the crossing of one case
     - reported only
   * - line_free_crossing_error_ratio, swing_crossing_error_ratio, movement_pct_of_swing
     - as in section Playback, the worst of the cases
     - reported only
   * - die_overshoot_error_pct_of_step
     - the worst of the model's overshoot less the transistor's at the die pad, in % of the first step there
     - reported only
   * - LOAD_EDGE_die_overshoot_pct_of_step and LOAD_EDGE_die_overshoot_error_pct_of_step
     - the transistor's overshoot and the model's error in one case, in % of the first step
     - reported only
   * - pin_r_ohm, pin_l_nh, pin_c_pf
     - the package as the file holds it
     - reported only
   * - ringing_period_ps, ringing_period_error_pct, ringing_peak_error_pct_of_step
     - the ringing period of the open pin and the errors of the period and the first peak against the hand calculation
     - 0.1% and 0.05% of the step, or the bench fails

Playback's voltage error is left out, because the overshoot replaces it at the die pad. The bench writes a text report per cell and column to ``build/package/``, which is not committed.

The bench component_sample runs ``benches/component.py`` at the typ corner. It writes the sample component in the same way and prints the messages of the project's checker and of the peer reader on the written file, with their counts checker_messages and reader_errors, bound 0, and the counts of pins and models.

Differential pairs
~~~~~~~~~~~~~~~~~~

``inbisfit/verify/differential.py`` builds and judges the pair decks. The bench diff_CELL runs ``benches/diff.py`` for Out4mA and Out30mA at the typ, min and max corners. ``component.pair_table`` cuts the sample pin table down to its first pair on two pins of CELL and its POWER and GND rows, each as the table writes it, and the bench writes the component of that table into $SIGNOFF_DIR with the command's own function, from the build's models and without a chip. The cut keeps the diff rows apart from the sample's other pads, which include cells that the build does not model yet. The bench reads the pair back with the shared parser, from its [Diff Pin] row and the [Pin] rows of both pins, and plays back the corner's column of CELL's [Model] from the same file. The models take the tdelay of the corner's column and the packages that the file gives, and the kit pads those of the pin table, so that an error in writing or reading [Diff Pin] or [Pin] moves the models alone. A tdelay_min or tdelay_max of NA takes tdelay_typ, as IBIS defines it.

.. list-table::
   :header-rows: 1

   * - part
     - network
   * - drivers
     - two kit pads of CELL at the corner, or two played-back drivers of the column as in section Playback, with complementary edges from one c2p stimulus. The inverting pad N switches at the stimulus and the non-inverting pad P tdelay later, earlier for a negative tdelay.
   * - packages
     - each die pad through R_pin and L_pin of its own pin to that pin, with C_pin from the pin to ground, in the package deck lines of section Package benches, without coupling
   * - coupled pair
     - a symmetric lossless pair of 1 ns with an odd-mode impedance of 50 ohm and an even-mode impedance of 60 ohm, as its two modes. Each mode is an LTRA line with r = g = 0. At each end B sources give the even line half the sum and the odd line half the difference of the two node voltages, and F sources draw the sum of the mode currents from P and their difference from N.
   * - loads
     - 100 ohm across the far ends (across100), or each far end 50 ohm to Vcc / 2 (midrail50)

Each load has one run for each edge of P, the rising one with N falling and the falling one with N rising. The pair is its modes and not ngspice's CPL element, because CPL diverges on a lossless pair. test_differential drives a pair of 1 ohm a line, which CPL completes, in both forms from two ideal ramps of 0.2 ns behind 30 ohm, P lagging by half the ramp. The differential crossing of the modes lies within 0.05 of its bound of CPL's, the common mode there and both far ends before the edge arrives within 0.3% of the swing, and the modes' far ends 4.5 ns after the edge within 0.01% of the swing of the DC solution, which CPL misses by 28 mV.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - bound
   * - crossing_error_ratio
     - the worst of both loads and edges. The delay runs from the 50% point of the stimulus to P minus N at the far ends through 0 in the sense of P's edge, and the error is the model's delay less the kit's over max(5% of the kit's delay, 2 ps).
     - 1
   * - common_mode_error_pct_of_swing
     - the worst on midrail50 of the common mode (P + N) / 2 at each run's own crossing, the model's less the kit's, in % of the swing of each far end, the magnitude of P minus N of the kit run before the edge
     - 5
   * - common_mode_change_error_pct_of_swing
     - the worst on across100 of the change of the common mode at the crossing from the run's own median level before the earlier edge starts, the model's less the kit's, in % of the swing
     - reported only
   * - LOAD_EDGE_crossing_error_ratio, LOAD_EDGE_delay_ns, LOAD_EDGE_common_mode_error_pct_of_swing, LOAD_EDGE_common_mode_change_error_pct_of_swing
     - each case, with the common mode on midrail50 and its change on across100
     - reported only
   * - lag_ps, model_lag_ps
     - the tdelay of the column from the pin table and from the file
     - reported only

On the 100 ohm load the common mode is a DC balance of a saturated pullup against a saturated pulldown, so that a small error of the tables moves it by much of the swing, and only its change at the crossing is reported there (design review R109). A far end difference that does not cross 0 within the window or crosses it within the line's delay of the edge's start, a far end waveform that is missing, not finite or of another length than time, a run that ends before its window, a lag beyond 400 ps and a pair that the file lacks or that does not read each end the bench with a message. The lag is bounded by the 0.5 ns that the waveform tables start ahead of the stimulus, less the 0.1 ns edge, so that every edge and its Ku and Kd start after time 0. The window of the pair is set in the cell table at min, 430 print steps for Out4mA and 530 for Out30mA, and test_differential runs both pairs at min with the sample's lag and packages and holds the latest crossing of either run to two thirds of the window after the stimulus. The bench writes a text report per cell and column to ``build/diff/``, which is not committed.

The crossing is checked against a hand calculation. Two linear drivers of 30 ohm, each a pullup and a pulldown table of 30 ohm whose Ku ramps over 0.2 ns with Kd = 1 - Ku, drive the pair through the bench's own deck code, with P 60 ps later or earlier. The odd mode is matched at the far ends of both loads, so P minus N is the drivers' difference through the odd-mode divider one line delay later, and it crosses 0 lag / 2 after the stimulus and 1 ns. The common mode of the drivers there lies Vcc lag / (2 x 0.2 ns) from Vcc / 2, and the even mode carries it through its divider to the far ends, which double it when open and take 2 R / (R + Z) of it into R to Vcc / 2. Every delay must lie within 0.2 ps and every level within 0.1 mV of the hand calculation. test_differential applies three planted faults from ``tests/faults`` to a copy of the package and runs the same calculation there. A doubled lag moves every crossing by 30 ps and a reversed one by 60 ps, and exchanged pins put P minus N past 0 before the edge, so each fails every case. A test of the kit pads' deck reads both c2p edges back, N at the stimulus and P 100 ps later, within 0.01 ps.

Sample
~~~~~~

``tests/cases/component/sample_pins.csv`` and ``sample_chip.v`` describe a chip of every pad cell of sg13g2_io in a plastic quad flat package of 32 leads, 8 a side. The chip holds the eleven buffers, six of them more than once, four pads of iovdd and of iovss, three of vdd and of vss, and pin 16 is NC. Its ports dout [5:1], data [5:0], tout [0:2] and mode [0:1] are buses of both bit orders. Pins 1 and 2 are a pair of Out4mA with a tdelay of 0. Pins 6 and 5 are a pair of Out30mA whose non-inverting pin 6 launches ahead of pin 5 by 150 ps at typ, 200 ps at min and 120 ps at max, so that a tdelay read with the wrong sign moves its crossing by more than its bound at each column.

The package values of the sample are an example, written for it and measured nowhere. They are chosen around the values with which the README shows the format of the pin table (0.25, 3.1n and 0.6p), and each grows linearly from the middle of a side to its corners, as the lead and the bond wire lengthen there. They are of the order that the rule of thumb of about 1 nH and 0.2 pF for each millimetre of bond wire and lead gives for paths of 2.5 to 3.7 mm, which suit a small quad flat package. The e-learning pages EMC for ICs give that rule in their section Models for EMC Simulation.

.. list-table::
   :header-rows: 1

   * - pins of a side
     - R_pin
     - L_pin
     - C_pin
   * - 4 and 5
     - 0.12 ohm
     - 2.5 nH
     - 0.43 pF
   * - 3 and 6
     - 0.16 ohm
     - 2.9 nH
     - 0.49 pF
   * - 2 and 7
     - 0.20 ohm
     - 3.3 nH
     - 0.55 pF
   * - 1 and 8
     - 0.24 ohm
     - 3.7 nH
     - 0.61 pF

The bench component_sample writes the whole sample, and the package and pair benches cut it down as described above. A user's table replaces the sample's values with the package engineer's. The corner pins share the largest package, and pin 1, the first of them, feeds the package benches. An ideal step into it rings with a period of 2 pi sqrt(3.7 nH x 0.61 pF) = 298.5 ps.

Sign-off
--------

``signoff/sg13g2_io.toml`` includes the locked limits, names the verbatim netlist copy ``build/netlist/sg13g2_io.spi`` and holds three command benches for each of the eleven cells and two more for each of the nine drivers, the three package benches, the two diff benches, the component bench, the project's own rows and the planted faults. The bench model_CELL runs ``benches/model.py``, the bench playback_CELL runs ``benches/playback.py``, the bench heldout_CELL runs ``benches/heldout.py``, the bench kit_CELL runs ``benches/kit.py`` and the bench path_CELL runs ``benches/path.py``, each with the cell's name. Sections Playback, Surrogate, Kit tables and Timed paths give the figures of the last four. The heldout benches run at the nine held-out corners and the others at the typ, min and max corners. Each bench includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST in its decks, with the diode copy ahead of them, and uses an empty cache under $SIGNOFF_DIR.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - bound
   * - checker_messages
     - messages of the project's checker on the written file
     - 0
   * - reader_errors
     - messages of the peer reader
     - 0
   * - total_current_error_pct_of_peak
     - worst error of each state of the written model, its table plus both clamps, against a direct sweep from -1.2 V to Vcc + 1.2 V. The disabled state of TriOut16mA is the clamps alone.
     - 2
   * - off_transistor_error_pct_of_peak
     - the same error for the high state below 0 V and the low state above Vcc, for an output-only pad (project row out16ma_off_transistor)
     - 2
   * - clamp_extraction_error_pct_of_peak
     - the written clamps of an output-only pad against a direct sweep of its disabled twin (TriOut4mA, TriOut16mA or TriOut30mA), in % of the twin's peak
     - 2, reported only
   * - threshold_error_pct
     - the worse of Vinl and Vinh of [Model Spec] in the corner's column against a direct p2c transfer, in %, for the InOut pads and In. vinl_error_pct and vinh_error_pct give each.
     - reported only

The direct sweep lies half a step off the build's grid, so that the written table is judged between its rows too. The bench sums the written tables without the extraction code. A driven state's point is taken in % of that state's peak in its own region, below 0 V, from 0 to Vcc or above Vcc, so that the large currents past the rails don't hide an error of the drive current. A clamp-only state is taken in % of its peak over the sweep. A current that is not finite or a region with no current fails the bench. The bench also refuses a file whose column lies at another condition than the corner. The direct p2c transfer also lies half a step off the build's grid. The bench reads its thresholds with the extraction's own function, which test_thresholds checks against a slow ramp.

Planted faults
~~~~~~~~~~~~~~

Each planted fault is a [[fault]] entry of ``signoff/sg13g2_io.toml``. For a code fault signoff applies its patch from ``tests/faults/`` to a copy of the project, runs ``tests/faults/build.sh sg13g2_IOPadOut16mA`` there, and runs the row that the entry names, which must then fail. The script rebuilds the model in the copy with the copy's cache and with --no-surrogate, because the rows of the planted faults judge the written model only. It keeps the file that the build wrote when only the checker objected, because the build exits with 2 after writing a file that breaks a rule and the row must judge that file. A build that writes no file fails the entry.

.. list-table::
   :header-rows: 1

   * - entry
     - patch
     - row that must fail
     - worst figure
   * - clamp_sign
     - the shared subtraction of extract.py adds the clamps
     - out16ma_total_current
     - 119.7%
   * - swapped_pullup_pulldown_current
     - the writer puts the pullup under [Pulldown] and the pulldown under [Pullup]
     - out16ma_total_current
     - 203.3%
   * - swapped_pullup_pulldown_checker
     - the same patch
     - out16ma_checker
     - 22 messages
   * - exchanged_fixtures
     - the writer gives each waveform the V_fixture of the other waveform of its edge
     - out16ma_checker
     - 30 messages
   * - milliampere_as_ampere
     - the writer puts every I-V current in mA into columns that IBIS reads in A
     - out16ma_total_current
     - 99901.6%
   * - nmos_length_doubled_total_current
     - none, the build step below
     - out16ma_total_current
     - 86.1%
   * - nmos_length_doubled_playback
     - none, the build step below
     - out16ma_playback_time
     - 3.38
   * - tdelay_sign
     - the component writer gives each tdelay of [Diff Pin] the opposite sign
     - out30ma_diff_time
     - 1.58

The figures are from the same run of .ci/run as the results below, and that of tdelay_sign from the sign-off run of commit ea2dc61 that the accuracy manual gives in its section Differential pairs. Each row fails at all three corners. The entry tdelay_sign has no build step, because the diff bench writes its component afresh in the copy.

The build's own check refuses all four patched files too, so a user never gets such a file without messages.

The fault "output stage NMOS length doubled" damages the kit netlist and not the code. Its build step ``tests/faults/nmos_length_doubled.py`` doubles the length of the eight sg13_hv_nmos of sg13g2_Clamp_N8N8D, the output NMOS of Out16mA, in the copy's ``build/netlist/sg13g2_io.spi``, after the models were written from the undamaged netlist. The benches then simulate a pad with half the pulldown, against an unchanged model. signoff runs the model bench and the playback bench of Out16mA for its two entries.

Pending list
~~~~~~~~~~~~

``signoff/pending`` holds one row for each item that is not met, with its reason or measured figure. A row of the specification that fails is keyed ``sg13g2_io:spec:ROW``. An item with no row of its own is keyed ``inbisfit:KIND:NAME``, which signoff leaves to the project.

.. list-table::
   :header-rows: 1

   * - kind
     - items
   * - cell
     - a cell that is not characterised yet
   * - stretch
     - a stretch row that is not built or misses its bound, because signoff fails no stretch row and would fail a pending row under which nothing fails
   * - table
     - a table, measurement or checker part that is not built yet
   * - fault
     - a planted fault before its [[fault]] entry exists
   * - study
     - a study that is not run yet
   * - release
     - a part of the next release

A reason starts with 'tool:' only where signoff itself is wrong or can't serve the design. ``python -m inbisfit.pending`` checks the list against the configuration, and .ci/run runs it before the sign-off and fails on any problem that it reports.

* A line that is not a key and a reason is a problem.
* A ``sg13g2_io:spec`` row must name a row of the specification.
* A binding row whose bench exists must not stand on the list, because an accuracy gate must fail CI when it misses.
* An ``inbisfit`` row needs a kind from the table above and a name, and its reason can't start with 'tool:', because signoff does not judge it.
* A key that names neither the configuration nor inbisfit is a problem.

At its end .ci/run prints the list with the 'tool:' rows apart from the rest, so that each of them can be read.

Results
-------

The figures of the first six cells below come from one run of ``.ci/run`` on a clean clone of main at commit 04bb834, on cores 0 and 1 of this machine. Those of TriOut4mA, TriOut30mA, InOut4mA, InOut16mA and the analog pad come from ``inbisfit build --jobs 2`` of all eleven cells with an empty cache and ``signoff run signoff/sg13g2_io.toml`` at commit 655bf01, on cores 0 and 1 without the tests, which ended with SIGNOFF PASS. That run gives every figure of the first six cells below to the last digit too, but for TriOut16mA's playback crossing ratio at min, 0.170 against 0.171, and every value of its sign-off equals that of the same row in the runs of the branches at 55ef9f6 and 68ab440 and of .ci/run at 2ddcf48. That build wrote the sample models in ``models/``, whose tables of the first six cells equal those of 04bb834. Its DC figures and its I-V tables equal those of the earlier runs at 5158f8d and b8e02f7, because the capture windows change only the transients. The tests and the model benches give the same figures on a rerun, because every run is deterministic.

The bench figures are errors in %, each the worst of its bench at that corner, and the names leave out the suffixes _error_pct_of_peak and _error_pct. The benches' reference runs include the diode copy, like the build's runs. Their figures are DC figures, which the transit time of a diode does not change.

.. list-table::
   :header-rows: 1

   * - bench figure
     - typ
     - min
     - max
   * - Out4mA total_current
     - 0.29
     - 0.35
     - 0.27
   * - Out16mA total_current
     - 0.29
     - 0.35
     - 0.26
   * - Out30mA total_current
     - 0.29
     - 0.35
     - 0.26
   * - TriOut16mA total_current
     - 0.73
     - 0.58
     - 0.47
   * - InOut30mA total_current
     - 0.73
     - 0.58
     - 0.47
   * - TriOut4mA total_current
     - 0.71
     - 0.57
     - 0.50
   * - TriOut30mA total_current
     - 0.73
     - 0.58
     - 0.47
   * - InOut4mA total_current
     - 0.71
     - 0.57
     - 0.50
   * - InOut16mA total_current
     - 0.72
     - 0.58
     - 0.47
   * - In total_current
     - 0.55
     - 0.42
     - 0.72
   * - Analog total_current
     - 0.73
     - 0.58
     - 0.47
   * - Out4mA clamp_extraction
     - 1.66
     - 0.92
     - 4.42
   * - Out16mA clamp_extraction
     - 1.76
     - 0.98
     - 4.59
   * - Out30mA clamp_extraction
     - 1.77
     - 0.98
     - 4.62
   * - InOut30mA threshold
     - 0.049
     - 0.062
     - 0.041
   * - InOut4mA threshold
     - 0.049
     - 0.062
     - 0.041
   * - InOut16mA threshold
     - 0.049
     - 0.062
     - 0.041
   * - In threshold
     - 0.049
     - 0.062
     - 0.041

The written values are read from the sample models.

.. list-table::
   :header-rows: 1

   * - written value
     - typ
     - min
     - max
   * - Out4mA pulldown at Vcc
     - 4.001 mA
     - 2.366 mA
     - 6.065 mA
   * - Out16mA pulldown at Vcc
     - 16.004 mA
     - 9.466 mA
     - 24.262 mA
   * - Out30mA pulldown at Vcc
     - 30.008 mA
     - 17.748 mA
     - 45.491 mA
   * - TriOut16mA pulldown at Vcc
     - 16.007 mA
     - 9.466 mA
     - 24.263 mA
   * - InOut30mA pulldown at Vcc
     - 30.014 mA
     - 17.748 mA
     - 45.494 mA
   * - TriOut4mA pulldown at Vcc
     - 4.002 mA
     - 2.366 mA
     - 6.066 mA
   * - TriOut30mA pulldown at Vcc
     - 30.014 mA
     - 17.748 mA
     - 45.494 mA
   * - InOut4mA pulldown at Vcc
     - 4.002 mA
     - 2.366 mA
     - 6.066 mA
   * - InOut16mA pulldown at Vcc
     - 16.007 mA
     - 9.466 mA
     - 24.263 mA
   * - Out4mA C_comp
     - 140.7 fF
     - 149.4 fF
     - 134.6 fF
   * - Out16mA C_comp
     - 254.3 fF
     - 265.7 fF
     - 247.2 fF
   * - Out30mA C_comp
     - 386.7 fF
     - 401.3 fF
     - 378.6 fF
   * - TriOut16mA C_comp
     - 225.8 fF
     - 237.1 fF
     - 218.3 fF
   * - InOut30mA C_comp
     - 352.1 fF
     - 366.2 fF
     - 343.6 fF
   * - TriOut4mA C_comp
     - 133.7 fF
     - 142.3 fF
     - 127.5 fF
   * - TriOut30mA C_comp
     - 333.2 fF
     - 347.6 fF
     - 324.2 fF
   * - InOut4mA C_comp
     - 152.6 fF
     - 160.9 fF
     - 146.8 fF
   * - InOut16mA C_comp
     - 244.7 fF
     - 255.6 fF
     - 237.7 fF
   * - In C_comp
     - 120.8 fF
     - 128.0 fF
     - 115.5 fF
   * - Analog C_comp
     - 270.6 fF
     - 287.0 fF
     - 258.4 fF
   * - Vinl of In and the I/O pads
     - 0.58804 V
     - 0.56001 V
     - 0.61280 V
   * - Vinh of In and the I/O pads
     - 0.58969 V
     - 0.56135 V
     - 0.61479 V

The worst state of every pad with a disabled state is the disabled one in every column. Its clamps rise steeply past the rails, and the bench takes them half a step off the written rows. The three output-only pads give total-current figures within 0.01 of each other at each corner. Their output stages differ only in the number of equal output transistors, 2, 8 and 15 NMOS fingers of 4.4 um, and the cause of the near match has not been studied. The kit's drive strength document gives 4.0, 16.0 and 30.0 mA of sink current at its NOM condition for the pads of those strengths, and test_kit_document compares the written typ pulldown at Vcc of each driver with it. The document doesn't state NOM's supply and temperature, and the project takes it as the typ column. The clamp extraction misses the specification's 2% at max for all three output-only pads and stands on the pending list with its figures. The In pad and the receivers of the three I/O pads give the same thresholds to the last digit.

The playback benches give these figures. The crossing figure is the worst ratio to its bound, and the voltage figure is in % of the first step.

.. list-table::
   :header-rows: 1

   * - bench figure
     - typ
     - min
     - max
   * - Out4mA crossing_error_ratio
     - 0.251
     - 0.308
     - 0.207
   * - Out16mA crossing_error_ratio
     - 0.207
     - 0.159
     - 0.257
   * - Out30mA crossing_error_ratio
     - 0.500
     - 0.390
     - 0.477
   * - TriOut16mA crossing_error_ratio
     - 0.188
     - 0.171
     - 0.237
   * - InOut30mA crossing_error_ratio
     - 0.476
     - 0.370
     - 0.457
   * - TriOut4mA crossing_error_ratio
     - 0.288
     - 0.335
     - 0.208
   * - TriOut30mA crossing_error_ratio
     - 0.476
     - 0.371
     - 0.458
   * - InOut4mA crossing_error_ratio
     - 0.288
     - 0.332
     - 0.212
   * - InOut16mA crossing_error_ratio
     - 0.189
     - 0.171
     - 0.236
   * - In crossing_error_ratio
     - 0.076
     - 0.084
     - 0.070
   * - Analog crossing_error_ratio
     - 0.087
     - 0.094
     - 0.083
   * - Out4mA voltage_error_pct_of_step
     - 33.14
     - 29.49
     - 35.19
   * - Out16mA voltage_error_pct_of_step
     - 5.83
     - 4.72
     - 6.68
   * - Out30mA voltage_error_pct_of_step
     - 7.18
     - 6.58
     - 6.99
   * - TriOut16mA voltage_error_pct_of_step
     - 6.19
     - 5.03
     - 7.02
   * - InOut30mA voltage_error_pct_of_step
     - 7.53
     - 6.95
     - 7.22
   * - TriOut4mA voltage_error_pct_of_step
     - 32.94
     - 27.52
     - 36.19
   * - TriOut30mA voltage_error_pct_of_step
     - 7.54
     - 6.95
     - 7.24
   * - InOut4mA voltage_error_pct_of_step
     - 34.09
     - 28.43
     - 36.73
   * - InOut16mA voltage_error_pct_of_step
     - 6.22
     - 5.05
     - 7.01
   * - In voltage_error_pct_of_step
     - 10.07
     - 10.80
     - 9.50
   * - Analog voltage_error_pct_of_step
     - 9.28
     - 9.71
     - 8.98

Every crossing lies within 0.51 of its bound. The worst is the falling edge of Out30mA and InOut30mA into the 65 ohm line, where the model crosses 2.5% of the delay early. The voltage figure misses its stretch bound of 5% everywhere but at min for Out16mA, and the pending list gives each miss. The 4 mA pads climb the open line in steps of 0.1 to 0.6 V, and their figure counts the error of every later step against the first. The accuracy manual gives the histograms. At the end of its window the kit pad moves at most 0.015% of its swing over 200 ps at either end of a playback load (TriOut16mA and InOut16mA at min), against the bound of 0.1% of the rows CELL_playback_movement.

Three kinds of figure of the file that the sign-off does not simulate again are checked by a second calculation in the tests.

* C_comp at typ was measured again from the charge of a 10 mV step at the pad from its held level, less the state's conductive current (test_c_comp_charge, which prints both). For Out16mA held low and TriOut16mA held low it gave 206.15 fF against 203.82 fF from the admittance, for TriOut16mA held high 301.70 fF against 304.79 fF, disabled 168.84 fF against 168.68 fF, and for the In pad 120.84 fF against 120.79 fF.
* The end level of each of the four waveforms in each column of each sample model with a driver was compared with the point where the written I-V tables of its state meet its fixture's load line (test_load_line, by a bisection of its own, which prints the worst). The worst difference was 0.073% of the swing for Out4mA, 0.070% for Out16mA, 0.097% for Out30mA, 0.122% for TriOut4mA, 0.111% for TriOut16mA, 0.126% for TriOut30mA, 0.123% for InOut4mA, 0.111% for InOut16mA and 0.126% for InOut30mA.
* Vinl and Vinh at typ were read again from a slow transient ramp, as given under Input thresholds (test_thresholds).
