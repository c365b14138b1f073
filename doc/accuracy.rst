Accuracy
========

This manual gives what limits the accuracy of the models beyond the model benches, whose figures are in the method manual, section Results. Every reference run of the project, in the build, in the benches and in the studies below, includes the diode copy that the method manual describes under Diode copy. The first section gives how the played-back models follow the kit pad in lines, the second what the diode copy changes, the third how the surrogate predicts the tables at conditions that no training set holds, the fourth how the models that the model command writes from it agree with the build's models, the surrogate and the kit pad, the fifth how the models agree with the kit's own drive strength document and Liberty files, the sixth how each driver's model and the In pad's model time a whole path against the kit's pads, the seventh how the models behind a package follow the kit pad behind the same package, and the eighth how two models driven as a pseudo-differential pair follow two kit pads into a coupled pair.

Playback
--------

The playback benches play each model back in ngspice and compare it with the kit pad in a 40 ohm and a 65 ohm line terminated to Vcc / 2 and an open 50 ohm line, or for the In pad at the end of a 50 ohm line driven through 50 ohm. The method manual, section Playback, gives the decks, thresholds and figures, and its section Results the gated crossing figure and the worst voltage error of each bench. Every crossing lies within 0.51 of its bound.

The voltage error is taken every 10 ps over the whole run at both ends of the line, in % of the first step at that end. The table gives the share of those samples within 2% and within 5% of the first step, at the far end and at the near end, over all loads and both edges of each bench.

.. list-table::
   :header-rows: 1

   * - cell
     - column
     - far end within 2%
     - far end within 5%
     - near end within 2%
     - near end within 5%
   * - Out4mA
     - typ
     - 98.6%
     - 99.6%
     - 97.7%
     - 99.0%
   * - Out4mA
     - min
     - 97.1%
     - 99.0%
     - 95.1%
     - 97.9%
   * - Out4mA
     - max
     - 99.3%
     - 99.8%
     - 98.8%
     - 99.5%
   * - Out16mA
     - typ
     - 98.4%
     - 99.8%
     - 97.9%
     - 99.8%
   * - Out16mA
     - min
     - 97.1%
     - 100.0%
     - 94.6%
     - 100.0%
   * - Out16mA
     - max
     - 98.9%
     - 99.8%
     - 98.7%
     - 99.8%
   * - Out30mA
     - typ
     - 97.6%
     - 99.6%
     - 97.5%
     - 99.6%
   * - Out30mA
     - min
     - 95.7%
     - 99.5%
     - 95.7%
     - 99.5%
   * - Out30mA
     - max
     - 98.3%
     - 99.7%
     - 98.3%
     - 99.7%
   * - TriOut16mA
     - typ
     - 98.4%
     - 99.8%
     - 97.6%
     - 99.8%
   * - TriOut16mA
     - min
     - 96.8%
     - 100.0%
     - 93.9%
     - 100.0%
   * - TriOut16mA
     - max
     - 98.7%
     - 99.8%
     - 98.5%
     - 99.8%
   * - InOut30mA
     - typ
     - 97.6%
     - 99.5%
     - 97.4%
     - 99.5%
   * - InOut30mA
     - min
     - 95.8%
     - 99.4%
     - 95.8%
     - 99.4%
   * - InOut30mA
     - max
     - 98.2%
     - 99.7%
     - 98.2%
     - 99.7%
   * - TriOut4mA
     - typ
     - 98.5%
     - 99.6%
     - 97.7%
     - 98.9%
   * - TriOut4mA
     - min
     - 96.9%
     - 99.1%
     - 95.0%
     - 97.7%
   * - TriOut4mA
     - max
     - 99.2%
     - 99.8%
     - 98.8%
     - 99.5%
   * - TriOut30mA
     - typ
     - 97.6%
     - 99.5%
     - 97.4%
     - 99.5%
   * - TriOut30mA
     - min
     - 95.8%
     - 99.5%
     - 95.8%
     - 99.5%
   * - TriOut30mA
     - max
     - 98.2%
     - 99.7%
     - 98.2%
     - 99.7%
   * - InOut4mA
     - typ
     - 98.5%
     - 99.6%
     - 97.7%
     - 98.9%
   * - InOut4mA
     - min
     - 96.8%
     - 99.1%
     - 94.9%
     - 97.6%
   * - InOut4mA
     - max
     - 99.2%
     - 99.8%
     - 98.7%
     - 99.4%
   * - InOut16mA
     - typ
     - 98.4%
     - 99.8%
     - 97.6%
     - 99.8%
   * - InOut16mA
     - min
     - 96.9%
     - 100.0%
     - 94.1%
     - 100.0%
   * - InOut16mA
     - max
     - 98.7%
     - 99.8%
     - 98.5%
     - 99.8%
   * - In
     - typ
     - 99.5%
     - 100.0%
     - 99.0%
     - 99.5%
   * - In
     - min
     - 99.4%
     - 100.0%
     - 99.0%
     - 99.5%
   * - In
     - max
     - 99.5%
     - 100.0%
     - 99.0%
     - 99.6%
   * - Analog
     - typ
     - 98.3%
     - 100.0%
     - 95.9%
     - 98.3%
   * - Analog
     - min
     - 98.3%
     - 100.0%
     - 95.7%
     - 98.4%
   * - Analog
     - max
     - 98.3%
     - 100.0%
     - 96.1%
     - 98.4%

Most of the error lies on the edges, where a time shift of a few ps is a large voltage difference. The drivers of 16 and 30 mA are worst on falling edges into the 65 ohm line, where the model falls up to 2.5% of the delay early. Out4mA on the open line climbs in steps of 0.1 to 0.6 V, and the error of each later step is counted against the first, so that its worst voltage error reaches 35.2% of that step, 106 mV. At the midpoint of its whole swing its model crosses within 0.068 of the bound. The In pad's model, C_comp and the clamps, meets the pad within 0.084 of the bound, and its worst error, about 10% of the step, lies at the source end, where the reflection from the pad returns. TriOut4mA and InOut4mA follow Out4mA, with worst voltage errors of 36.2% and 36.7% of the first step at the near end of the open line at max, and TriOut30mA and InOut16mA follow the pads of their output stages, worst on the falling edge into the 65 ohm line.

The figures of the first six cells come from the run of .ci/run at commit 04bb834, and those of the five other cells from the build and sign-off at 655bf01, the runs that the method manual's section Results names. The run at 655bf01 gives the figures of the first six cells to the last digit of the table too. The text reports and PNG histograms of each run lie in its build/playback/ and are not committed.

Diode workaround
----------------

The kit's diode models darea and dperim carry a transit time of 0.7009 us. ngspice-45 cannot simulate a pad transient with it, so the kit's value has no reference run, and every run of the project uses a copy of diodes.lib with a transit time of 0 in these two models. ``inbisfit study diode`` measures what the transit time changes.

Study
~~~~~

.. list-table::
   :header-rows: 1

   * - item
     - values
   * - cells
     - sg13g2_IOPadOut16mA, sg13g2_IOPadOut30mA
   * - conditions
     - typ (tt, 3.3 V, 25 C), min (ss, 3.0 V, 125 C), max (ff, 3.6 V, -40 C)
   * - cases
     - the four V-t captures into 50 ohm to iovss and to iovdd, and the pad driving a 50 ohm line of 1 ns left open at the far end, rising and falling
   * - transit times
     - 0, 1 ps, 1 ns, 10 ns, 0.1 us and the kit's 0.7009 us
   * - limit
     - 20,000 time points for every run, twice the most that a completed run takes

A run ends as completed, stopped by ngspice with "timestep too small", or halted at the point limit. After loading each circuit the study reads back the transit time that darea and dperim hold and fails on any other value, because ngspice keeps the first of two definitions of a model without a word. The study halts runs by count because a run at ss, 125 C with a slow diode crawls for minutes without stopping. For each case whose run completes both with 0 and with another transit time, the study reports the largest change of each figure kind that the project gates.

.. list-table::
   :header-rows: 1

   * - figure
     - where
     - change
     - bound
   * - crossing
     - each capture at the pad, the open line at its far end
     - of the crossings at 10% to 90% of the swing of the run with 0
     - max(5% of the time from the stimulus, 2 ps)
   * - level
     - the same nodes
     - of the voltage before the 10% and after the 90% crossing, with both end levels
     - 5% of the swing
   * - rail
     - the pad on the open line
     - of the voltage where the run with 0 lies below 0 V or above iovdd, so that the ESD diodes are forward biased
     - 5% of the swing

Results
~~~~~~~

The figures come from one run of ``inbisfit study diode --jobs 7`` at commit 6847eda on this machine, on 2026-12-22. An earlier run of the study before commit 39c4933, which compared 1 ps, 1 ns and 10 ns only, gave the same figures for those. The crossing change is a share of its bound and the voltage changes are in % of the swing.

.. list-table::
   :header-rows: 1

   * - transit time
     - cases completed of 36
     - crossing
     - level
     - rail
   * - 1 ps
     - 36
     - 0.0000
     - 0.0000%
     - 0.0000%
   * - 1 ns
     - 35
     - 0.0013
     - 0.0046%
     - 0.0000%
   * - 10 ns
     - 22
     - 0.0001
     - 0.0004%
     - 0.0000%
   * - 0.1 us
     - 11
     - 0.0001
     - 0.0020%
     - 0.0001%
   * - 0.7009 us
     - 6
     - 0.0009
     - 0.0059%
     - 0.0029%

No change reaches a quarter of its bound. The largest crossing change is Out30mA at min rising into 50 ohm to iovss with 1 ns. The largest voltage changes are Out30mA at max falling into the open line with the kit's value.

The open line drives the pad at most 193 mV past a rail with a transit time of 0 (Out30mA at max falling), 147 mV at max rising and 83 mV at typ falling. Out16mA stays within 34 mV of the rails, and both pads at min within 8 mV. Of the pad's ESD diodes only the one from iovss to the pad uses darea and dperim. The one from the pad to iovdd uses dparea and dpperim, whose transit time of 1 ps the copy leaves as it is. By the kit's darea, dperim and dcorner models the two diodes of 35.0 um2 each in the first carry under 30 fA at 193 mV and 27 C, and less when cold. The ESD diodes therefore do not conduct on this load, and the rail figure bounds no conducting diode.

Runs that do not complete
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - transit time
     - typ
     - min
     - max
   * - 1 ns
     - all complete
     - Out16mA rising into the open line stops
     - all complete
   * - 10 ns
     - Out30mA rising into 50 ohm to iovss and into the open line stop
     - all 6 rising edges stop and all 6 falling edges are halted
     - all complete
   * - 0.1 us
     - all 6 rising edges stop and all 6 falling edges are halted
     - all 6 rising edges stop and all 6 falling edges are halted
     - Out16mA rising into 50 ohm to iovss stops
   * - 0.7009 us
     - all 6 rising edges stop and all 6 falling edges are halted
     - 4 rising edges stop, 2 are halted, and all 6 falling edges are halted
     - all 6 rising edges stop

Every stopped run but two stops at the gate antenna diode inside the pad's N clamp (``d.xpad.xnclamp.xdgate.d1``). The two others are Out30mA at min rising with the kit's value, which stop at the iovss source. With the kit's value the rising edges stop between 1.32 and 3.17 ns after the stimulus. Into 50 ohm to iovdd they get to 99 to 100% of their swing, into 50 ohm to iovss to 29 to 96%, and into the open line to 8 to 46%. The falling edges at typ and min are halted between 0.48 and 1.73 ns after the stimulus, at no more than 44% of their swing. The study's report, ``build/study/diode.txt``, gives each run with the time, pad voltage and share of the swing where it ended. The command exits with status 1 when a run at 0, 1 ps, 1 ns or 10 ns does not complete or a change passes a quarter of its bound, and so it does today.

Limits
~~~~~~

Where the runs complete, the transit time changes no gated figure measurably, up to the kit's own value at max falling. The runs that do not complete stop, all but two at the gate antenna diode of the N clamp, or crawl to the point limit, and there the study can't measure the change. The study did not find whether that diode conducts on those edges or the solver fails on it without conduction. The copy's effect on those edges, which include every rising edge with the kit's value and every edge at min with 10 ns or more, is therefore not bounded. signoff/pending lists this as a known limit of the reference.

Held-out conditions
-------------------

The benches heldout_CELL compare the surrogate of each cell with the kit pad simulated directly at the nine held-out corners of the locked limits, three at each process corner. The method manual, section Surrogate, gives the training set, the fit, the bench and its figures. The figures below come from the run of build and sign-off at 655bf01, pinned to cores 0 and 1, whose build trained the surrogates. For the first six cells that run gives every figure of the tables to the last digit of the run of .ci/run at 04bb834.

Results
~~~~~~~

Each table gives the worst of each figure over the nine corners for the surrogate, with the corner where it occurs, for the two baselines, and for the direct column through the representation and back. The current is in % of the peak that the method manual gives for each point, the crossing a share of its time bound, the level in % of the swing, and C_comp, Vinl and Vinh in %.

sg13g2_IOPadOut4mA

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - surrogate
     - at
     - linear
     - nearest
     - round trip
   * - current, % of peak
     - 2
     - 1.296
     - ff_3v59_100c
     - 2.090
     - 11.511
     - 0.000
   * - crossing, share of the time bound
     - 1
     - 0.154
     - ss_3v00_m2c
     - 1.209
     - 26.907
     - 0.004
   * - level, % of swing
     - 5
     - 1.934
     - ss_3v00_m2c
     - 11.884
     - 65.079
     - 0.280
   * - C_comp, %
     - 5
     - 0.025
     - ss_3v00_m2c
     - 0.073
     - 2.314
     - 0.000

sg13g2_IOPadOut16mA

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - surrogate
     - at
     - linear
     - nearest
     - round trip
   * - current, % of peak
     - 2
     - 1.540
     - ff_3v59_100c
     - 1.910
     - 11.511
     - 0.000
   * - crossing, share of the time bound
     - 1
     - 0.376
     - ss_3v11_m39c
     - 1.067
     - 8.232
     - 0.007
   * - level, % of swing
     - 5
     - 1.964
     - ss_3v11_m39c
     - 8.512
     - 26.781
     - 0.168
   * - C_comp, %
     - 5
     - 0.037
     - ff_3v59_100c
     - 0.037
     - 1.477
     - 0.000

sg13g2_IOPadOut30mA

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - surrogate
     - at
     - linear
     - nearest
     - round trip
   * - current, % of peak
     - 2
     - 1.593
     - ff_3v59_100c
     - 1.934
     - 11.511
     - 0.000
   * - crossing, share of the time bound
     - 1
     - 0.351
     - ss_3v11_m39c
     - 0.976
     - 5.989
     - 0.002
   * - level, % of swing
     - 5
     - 1.088
     - ss_3v11_m39c
     - 5.797
     - 28.974
     - 0.168
   * - C_comp, %
     - 5
     - 0.081
     - ss_3v36_16c
     - 0.088
     - 1.128
     - 0.000

sg13g2_IOPadTriOut16mA

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - surrogate
     - at
     - linear
     - nearest
     - round trip
   * - current, % of peak
     - 2
     - 1.587
     - ff_3v59_100c
     - 1.847
     - 11.511
     - 0.000
   * - crossing, share of the time bound
     - 1
     - 0.352
     - ss_3v11_m39c
     - 1.101
     - 8.153
     - 0.003
   * - level, % of swing
     - 5
     - 2.005
     - ss_3v11_m39c
     - 8.236
     - 27.930
     - 0.170
   * - C_comp, %
     - 5
     - 0.020
     - ss_3v00_m2c
     - 0.023
     - 1.581
     - 0.000

sg13g2_IOPadInOut30mA

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - surrogate
     - at
     - linear
     - nearest
     - round trip
   * - current, % of peak
     - 2
     - 1.454
     - ff_3v59_100c
     - 1.868
     - 11.511
     - 0.000
   * - crossing, share of the time bound
     - 1
     - 0.343
     - ss_3v11_m39c
     - 1.019
     - 5.877
     - 0.002
   * - level, % of swing
     - 5
     - 1.148
     - ss_3v11_m39c
     - 5.745
     - 30.063
     - 0.168
   * - C_comp, %
     - 5
     - 0.068
     - tt_3v06_m33c
     - 0.048
     - 1.194
     - 0.000
   * - Vinl and Vinh, %
     - 5
     - 0.090
     - ff_3v36_57c
     - 0.147
     - 4.026
     - 0.000

sg13g2_IOPadTriOut4mA

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - surrogate
     - at
     - linear
     - nearest
     - round trip
   * - current, % of peak
     - 2
     - 1.296
     - ff_3v59_100c
     - 2.080
     - 11.511
     - 0.000
   * - crossing, share of the time bound
     - 1
     - 0.161
     - ss_3v00_m2c
     - 1.209
     - 26.388
     - 0.004
   * - level, % of swing
     - 5
     - 1.309
     - tt_3v06_m33c
     - 13.814
     - 71.180
     - 0.263
   * - C_comp, %
     - 5
     - 0.037
     - ss_3v00_m2c
     - 0.082
     - 2.398
     - 0.000

sg13g2_IOPadTriOut30mA

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - surrogate
     - at
     - linear
     - nearest
     - round trip
   * - current, % of peak
     - 2
     - 1.454
     - ff_3v59_100c
     - 1.869
     - 11.511
     - 0.000
   * - crossing, share of the time bound
     - 1
     - 0.343
     - ss_3v11_m39c
     - 1.020
     - 5.886
     - 0.002
   * - level, % of swing
     - 5
     - 1.152
     - ss_3v11_m39c
     - 5.716
     - 30.029
     - 0.168
   * - C_comp, %
     - 5
     - 0.069
     - ss_3v36_16c
     - 0.067
     - 1.235
     - 0.000

sg13g2_IOPadInOut4mA

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - surrogate
     - at
     - linear
     - nearest
     - round trip
   * - current, % of peak
     - 2
     - 1.290
     - ff_3v59_100c
     - 2.075
     - 11.511
     - 0.000
   * - crossing, share of the time bound
     - 1
     - 0.160
     - ss_3v00_m2c
     - 1.209
     - 26.583
     - 0.002
   * - level, % of swing
     - 5
     - 1.258
     - tt_3v06_m33c
     - 13.733
     - 71.007
     - 0.226
   * - C_comp, %
     - 5
     - 0.037
     - ff_3v16_m30c
     - 0.064
     - 2.115
     - 0.000
   * - Vinl and Vinh, %
     - 5
     - 0.090
     - ff_3v36_57c
     - 0.147
     - 4.026
     - 0.000

sg13g2_IOPadInOut16mA

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - surrogate
     - at
     - linear
     - nearest
     - round trip
   * - current, % of peak
     - 2
     - 1.586
     - ff_3v59_100c
     - 1.844
     - 11.511
     - 0.000
   * - crossing, share of the time bound
     - 1
     - 0.351
     - ss_3v11_m39c
     - 1.102
     - 8.181
     - 0.004
   * - level, % of swing
     - 5
     - 1.996
     - ss_3v11_m39c
     - 8.285
     - 27.881
     - 0.171
   * - C_comp, %
     - 5
     - 0.032
     - tt_3v03_66c
     - 0.029
     - 1.495
     - 0.000
   * - Vinl and Vinh, %
     - 5
     - 0.090
     - ff_3v36_57c
     - 0.147
     - 4.026
     - 0.000

sg13g2_IOPadIn

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - surrogate
     - at
     - linear
     - nearest
     - round trip
   * - current, % of peak
     - 2
     - 1.041
     - ss_3v00_m2c
     - 2.467
     - 12.886
     - 0.000
   * - C_comp, %
     - 5
     - 0.002
     - ss_3v00_m2c
     - 0.106
     - 2.523
     - 0.000
   * - Vinl and Vinh, %
     - 5
     - 0.090
     - ff_3v36_57c
     - 0.147
     - 4.026
     - 0.000

sg13g2_IOPadAnalog

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - surrogate
     - at
     - linear
     - nearest
     - round trip
   * - current, % of peak
     - 2
     - 1.494
     - ff_3v59_100c
     - 1.874
     - 7.783
     - 0.000
   * - C_comp, %
     - 5
     - 0.022
     - ss_3v11_m39c
     - 0.017
     - 1.374
     - 0.000

Every figure of the surrogate lies within its bound at every corner. The worst share of a bound is the current, at most 0.80 of it, and each cell's worst current lies on its power clamp. For Out16mA, Out30mA, TriOut16mA and InOut30mA it is the power clamp at ff_3v59_100c, 0.835 V to 0.86 V above Vcc near the clamp's knee. The worst waveform figures are 0.38 of the crossing bound and 0.40 of the level bound. The linear baseline misses the level bound for the first five output cells, the crossing bound for all but Out30mA, and the current bound for Out4mA and In. The nearest baseline misses the current, crossing and level bounds for every cell and meets only those of C_comp and the thresholds. The round trip stays within 0.28% of the swing and 0.007 of the crossing bound, so nearly all of the surrogate's error lies in the fit. TriOut4mA, TriOut30mA, InOut4mA and InOut16mA lie within the same figures. Their worst share of a bound is the current, at most 0.79 of it for InOut16mA, on the power clamp at ff_3v59_100c, and their waveform figures reach 0.35 of the crossing bound and 0.40 of the level bound. The linear baseline misses their crossing and level bounds and, for the two 4 mA pads, their current bound. The nearest baseline misses their current, crossing and level bounds. The analog pad's worst share is the current, 0.75 of the bound at ff_3v59_100c on its power clamp.

Change with the capture windows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The run of .ci/run at b8e02f7 on this machine captured with the earlier windows of 20 ns, and 100 ns for Out4mA, all at a maximum step of 10 ps. The run at 04bb834 captured with the windows and steps that the method manual gives in its section Transient windows. The table gives every gated figure that moved by more than 0.05 of its bound between the two runs, with the change as a share of the bound.

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - b8e02f7
     - 04bb834
     - change in shares of the bound
   * - out4ma_heldout_level
     - ss_3v11_m39c
     - 0.5688%
     - 1.8478%
     - +0.256
   * - out4ma_heldout_level
     - ss_3v00_m2c
     - 1.0531%
     - 1.9338%
     - +0.176
   * - out30ma_heldout_time
     - tt_3v06_m33c
     - 0.0975
     - 0.1876
     - +0.090
   * - inout30ma_heldout_level
     - ss_3v00_m2c
     - 0.9690%
     - 0.6473%
     - -0.064
   * - out16ma_heldout_time
     - ss_3v11_m39c
     - 0.4320
     - 0.3760
     - -0.056
   * - out4ma_heldout_level
     - tt_3v06_m33c
     - 0.8002%
     - 1.0764%
     - +0.055
   * - out30ma_heldout_level
     - ss_3v00_m2c
     - 0.9076%
     - 0.6388%
     - -0.054
   * - out4ma_heldout_level
     - ff_3v16_m30c
     - 0.2038%
     - 0.4539%
     - +0.050

The last row changed by 0.050 of its bound, at the limit of the table. No model, playback-time or other gated row moved by more than 0.05 of its bound. The stretch row out4ma_playback_voltage, which the sign-off reports and does not gate, moved from 29.18% to 29.49% of the first step at min.

The training captures of every output cell were simulated again with the new windows, and Out4mA's with a maximum step of 5 ps, so every fit of the waveform representation changed. At ss_3v11_m39c and ss_3v00_m2c the worst level of Out4mA moved from the rising edge into 50 ohm to iovss, 1.075 ns and 1.115 ns after the stimulus, to the falling edge into 50 ohm to iovdd, 0.8675 ns and 1.258 ns after it. At tt_3v06_m33c it moved from the falling edge into 50 ohm to iovdd at 0.685 ns to the rising edge into 50 ohm to iovss at 0.7375 ns, and at ff_3v16_m30c from the rising edge into 50 ohm to iovdd at 0.045 ns to the falling edge into the same load at 0.4575 ns. At these four corners the round trip of the direct column through the representation gave 0.15% to 0.20% of the swing in both runs, so the representation alone does not cause the change. The two runs do not separate the effect of the step from that of the window.

Every gated row still holds. Over all cells the largest shares of a held-out bound at 04bb834 are 0.797 for the current (Out30mA at ff_3v59_100c), 0.376 for the crossing (Out16mA at ss_3v11_m39c) and 0.401 for the level (TriOut16mA at ss_3v11_m39c).

Leave-one-out
~~~~~~~~~~~~~

The build chooses the size of each training set by leave-one-out, as the method manual describes. The table gives the size that it chose and the worst leave-one-out figure as a share of its bound, beside the worst held-out figure as a share of its bound, for each cell and process corner.

.. list-table::
   :header-rows: 1

   * - cell
     - process
     - conditions
     - leave-one-out
     - held-out
   * - sg13g2_IOPadOut4mA
     - tt
     - 15
     - 0.58
     - 0.50
   * - sg13g2_IOPadOut4mA
     - ss
     - 18
     - 1.79
     - 0.62
   * - sg13g2_IOPadOut4mA
     - ff
     - 12
     - 0.47
     - 0.65
   * - sg13g2_IOPadOut16mA
     - tt
     - 12
     - 0.96
     - 0.45
   * - sg13g2_IOPadOut16mA
     - ss
     - 12
     - 0.81
     - 0.59
   * - sg13g2_IOPadOut16mA
     - ff
     - 12
     - 0.44
     - 0.77
   * - sg13g2_IOPadOut30mA
     - tt
     - 15
     - 0.61
     - 0.43
   * - sg13g2_IOPadOut30mA
     - ss
     - 12
     - 0.72
     - 0.59
   * - sg13g2_IOPadOut30mA
     - ff
     - 12
     - 0.46
     - 0.80
   * - sg13g2_IOPadTriOut16mA
     - tt
     - 12
     - 0.92
     - 0.41
   * - sg13g2_IOPadTriOut16mA
     - ss
     - 12
     - 0.80
     - 0.44
   * - sg13g2_IOPadTriOut16mA
     - ff
     - 12
     - 0.43
     - 0.79
   * - sg13g2_IOPadInOut30mA
     - tt
     - 12
     - 0.97
     - 0.42
   * - sg13g2_IOPadInOut30mA
     - ss
     - 12
     - 0.67
     - 0.46
   * - sg13g2_IOPadInOut30mA
     - ff
     - 12
     - 0.42
     - 0.73
   * - sg13g2_IOPadTriOut4mA
     - tt
     - 15
     - 0.59
     - 0.51
   * - sg13g2_IOPadTriOut4mA
     - ss
     - 18
     - 1.55
     - 0.53
   * - sg13g2_IOPadTriOut4mA
     - ff
     - 12
     - 0.43
     - 0.65
   * - sg13g2_IOPadTriOut30mA
     - tt
     - 12
     - 0.97
     - 0.42
   * - sg13g2_IOPadTriOut30mA
     - ss
     - 12
     - 0.67
     - 0.46
   * - sg13g2_IOPadTriOut30mA
     - ff
     - 12
     - 0.42
     - 0.73
   * - sg13g2_IOPadInOut4mA
     - tt
     - 15
     - 0.59
     - 0.51
   * - sg13g2_IOPadInOut4mA
     - ss
     - 18
     - 1.54
     - 0.53
   * - sg13g2_IOPadInOut4mA
     - ff
     - 12
     - 0.44
     - 0.64
   * - sg13g2_IOPadInOut16mA
     - tt
     - 12
     - 0.92
     - 0.41
   * - sg13g2_IOPadInOut16mA
     - ss
     - 12
     - 0.79
     - 0.44
   * - sg13g2_IOPadInOut16mA
     - ff
     - 12
     - 0.43
     - 0.79
   * - sg13g2_IOPadIn
     - tt
     - 12
     - 0.40
     - 0.31
   * - sg13g2_IOPadIn
     - ss
     - 12
     - 0.34
     - 0.52
   * - sg13g2_IOPadIn
     - ff
     - 12
     - 0.34
     - 0.36

At tt, and at ss for every cell but In, leave-one-out is the more pessimistic of the two. At ss its worst cases are the middles of the domain's edges, left out, where the fit must reach the edge from the inside, while the held-out conditions are predicted with those middles in the training set. At tt its worst case is the middle of the 3.6 V edge for Out30mA, a point of the hypercube at 3.113 V and 91.9 C for Out4mA and TriOut4mA, the middle of the 3.0 V edge for InOut4mA, and a point at 3.106 V and 98.6 C for the other cells. At ff it is the lesser for every cell, 0.34 to 0.47 against 0.36 to 0.80, because the worst held-out figure there is a power clamp near its knee at ff_3v59_100c, where the fit errs more than at any training condition left out. Leave-one-out therefore sets the size of a training set but does not bound the held-out figures, and the held-out rows stay the gate.

What the held-out conditions changed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The held-out conditions were simulated while the surrogate was developed, so they are not unseen. Their figures led to one change. With a training set of the four corners, the centre, the build's column and a hypercube, the held-out corners near the 3.0 V edge missed: Out16mA's falling edge into 50 ohm to iovdd at ss_3v00_m2c by 8.2% of its swing against the 5% bound, and Out4mA's power clamp at tt_3v03_66c by 2.95% of its peak against 2%. The middles of the four edges were then added to every training set, finding R37 of the design review. The held-out figures were looked at twice more, after the limit of the size rule was raised from half the bound to the bound to save CPU time, and after the changes of the review of the changed plan, and no change followed from them. The representation and the method choice came from leave-one-out on the training sets, findings R34 to R36.

Models at a user's condition
----------------------------

``inbisfit study model`` judges the models that ``inbisfit model`` writes, as the method manual describes in its section Models at a user's condition. The figures below come from the study of .ci/run at 04bb834, on the surrogates and models of its own build, and the rows of TriOut4mA, TriOut30mA, InOut4mA and InOut16mA from the study on the build of inbisfit build and signoff at 55ef9f6, which gives every other figure of this section to the last digit too.

Build's columns and held-out corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first three figures of each cell are the worst shares of the held-out bounds of a model at the build's own columns against the model that the build simulated. The last three are the worst differences of a model with one column on a held-out corner from the surrogate's prediction there, in units of the writer's tolerance.

.. list-table::
   :header-rows: 1

   * - cell
     - typ
     - min
     - max
     - tt_3v30_12c
     - ss_3v36_16c
     - ff_3v36_57c
   * - sg13g2_IOPadOut4mA
     - 0.307
     - 0.230
     - 0.178
     - 0.976
     - 0.974
     - 0.978
   * - sg13g2_IOPadOut16mA
     - 0.198
     - 0.125
     - 0.105
     - 0.966
     - 0.985
     - 0.983
   * - sg13g2_IOPadOut30mA
     - 0.117
     - 0.125
     - 0.105
     - 0.984
     - 0.976
     - 0.975
   * - sg13g2_IOPadTriOut16mA
     - 0.379
     - 0.118
     - 0.397
     - 0.974
     - 0.960
     - 0.986
   * - sg13g2_IOPadInOut30mA
     - 0.211
     - 0.117
     - 0.095
     - 0.985
     - 0.978
     - 0.933
   * - sg13g2_IOPadTriOut4mA
     - 0.422
     - 0.112
     - 0.417
     - 0.987
     - 0.989
     - 0.967
   * - sg13g2_IOPadTriOut30mA
     - 0.211
     - 0.117
     - 0.095
     - 0.988
     - 0.980
     - 0.934
   * - sg13g2_IOPadInOut4mA
     - 0.422
     - 0.112
     - 0.417
     - 0.980
     - 0.990
     - 0.971
   * - sg13g2_IOPadInOut16mA
     - 0.379
     - 0.118
     - 0.397
     - 0.979
     - 0.961
     - 0.983
   * - sg13g2_IOPadIn
     - 0.440
     - 0.104
     - 0.334
     - 0.838
     - 0.798
     - 0.982

At the build's columns, which are training conditions, a model differs from the simulated one by at most 0.44 of a held-out bound. A quadratic fit does not pass through its training conditions, and a Gaussian process passes through them only up to its white noise. At the held-out corners a written model stays within the writer's tolerance of the prediction, which the writer uses up to 99% of when it chooses rows. The 90 models of the study's grid, nine of each cell, were all written.

New condition
~~~~~~~~~~~~~

The Out16mA model at 3.2 V and 70 C has its typ column at tt, 3.2 V and 70 C, its min column at ss, 3.04 V and 125 C and its max column at ff, 3.36 V and -40 C. None of these is a training or a held-out condition. Its columns against the kit pad simulated at their conditions give these held-out figures.

.. list-table::
   :header-rows: 1

   * - column
     - current, % of peak
     - crossing, share of the time bound
     - level, % of swing
     - C_comp, %
     - worst share of a bound
   * - typ
     - 1.191
     - 0.031
     - 0.163
     - 0.007
     - 0.595
   * - min
     - 0.571
     - 0.067
     - 0.474
     - 0.008
     - 0.286
   * - max
     - 0.667
     - 0.016
     - 0.171
     - 0.006
     - 0.333

Played back into the 65 ohm line terminated to Vcc / 2 against the kit pad at the same conditions, the model crosses the far end's threshold within 0.230 of the time bound, and its voltage stays within 6.35% of the first step. The table gives the 65 ohm line beside the same figures of the build's simulated model at the build's columns in the sign-off of the same run.

.. list-table::
   :header-rows: 1

   * - column
     - edge
     - crossing ratio
     - voltage error, % of the first step
     - crossing ratio of the build's model
     - its voltage error
   * - typ
     - rising
     - 0.081
     - 3.36
     - 0.043
     - 3.57
   * - typ
     - falling
     - 0.189
     - 5.45
     - 0.207
     - 5.83
   * - min
     - rising
     - 0.094
     - 2.87
     - 0.121
     - 2.53
   * - min
     - falling
     - 0.162
     - 5.03
     - 0.129
     - 4.72
   * - max
     - rising
     - 0.017
     - 4.30
     - 0.021
     - 4.41
   * - max
     - falling
     - 0.230
     - 6.35
     - 0.257
     - 6.68

The predicted model plays back as well as the simulated one, and its worst voltage error lies on the falling edge, as the simulated model's does. Into the 40 ohm line and the open 50 ohm line its crossings lie within 0.135 of the time bound and its voltage within 5.22% of the first step. The voltage error exceeds the stretch bound of 5% on the falling edge into the 65 ohm line at all three columns, with 5.03% to 6.35%, and into the 40 ohm line at max, with 5.22%. On the falling edge into the 40 ohm line at typ it reaches 5.00%. The simulated model exceeds the bound on the falling edge into the 65 ohm line at typ and max.

Kit tables
----------

The kit benches compare each driver's model with the kit's drive strength document and its Liberty file at the same condition, as the method manual describes in its section Kit tables. The figures below come from the kit benches of .ci/run at 5e0e5f7 on a clean clone, and those of TriOut4mA, TriOut30mA, InOut4mA and InOut16mA from the kit benches of inbisfit build and signoff at 55ef9f6, which gives the tables of the first five drivers to the last digit too. The drive strength document has a row for each of the nine drivers. Every median lies between 5.95% and 9.74%, against the specification's bound of 25%. Each table gives the median, the errors of the sink and source currents, the worst point and the worst of the model's delays against the runs of the kit pad into the smallest and the largest load.

Out4mA
~~~~~~

.. list-table::
   :header-rows: 1

   * - column
     - median
     - sink
     - source
     - worst point
     - model against the kit pad, worst delay
   * - typ
     - 6.31%
     - 0.03%
     - 0.15%
     - 12.83%, falling delay into 1 pF
     - 1.36%, rising delay into 1 pF
   * - min
     - 6.99%
     - 2.89%
     - 2.60%
     - 12.83%, falling delay into 1 pF
     - 1.19%, rising delay into 1 pF
   * - max
     - 6.05%
     - 0.57%
     - 2.07%
     - 12.87%, falling delay into 1 pF
     - 1.97%, falling delay into 1 pF

Out16mA
~~~~~~~

.. list-table::
   :header-rows: 1

   * - column
     - median
     - sink
     - source
     - worst point
     - model against the kit pad, worst delay
   * - typ
     - 7.41%
     - 0.03%
     - 0.15%
     - 15.99%, falling delay into 1 pF
     - 3.73%, falling delay into 1 pF
   * - min
     - 8.02%
     - 1.78%
     - 2.60%
     - 15.01%, falling delay into 1 pF
     - 3.43%, falling delay into 1 pF
   * - max
     - 7.00%
     - 0.97%
     - 1.69%
     - 16.75%, falling delay into 1 pF
     - 3.61%, falling delay into 1 pF

Out30mA
~~~~~~~

.. list-table::
   :header-rows: 1

   * - column
     - median
     - sink
     - source
     - worst point
     - model against the kit pad, worst delay
   * - typ
     - 6.34%
     - 0.03%
     - 0.15%
     - 15.76%, falling delay into 2 pF
     - 5.41%, falling delay into 2 pF
   * - min
     - 7.33%
     - 2.00%
     - 2.31%
     - 15.42%, falling delay into 2 pF
     - 5.47%, falling delay into 2 pF
   * - max
     - 5.95%
     - 1.11%
     - 1.66%
     - 15.76%, falling delay into 2 pF
     - 4.68%, falling delay into 2 pF

TriOut16mA
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - column
     - median
     - sink
     - source
     - worst point
     - model against the kit pad, worst delay
   * - typ
     - 9.18%
     - 0.05%
     - 0.21%
     - 15.90%, falling delay into 1 pF
     - 3.15%, falling delay into 1 pF
   * - min
     - 9.74%
     - 1.78%
     - 2.56%
     - 14.74%, falling delay into 1 pF
     - 2.99%, falling delay into 1 pF
   * - max
     - 8.92%
     - 0.97%
     - 1.88%
     - 16.93%, falling delay into 1 pF
     - 3.11%, falling delay into 1 pF

InOut30mA
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - column
     - median
     - sink
     - source
     - worst point
     - model against the kit pad, worst delay
   * - typ
     - 7.88%
     - 0.05%
     - 0.21%
     - 16.56%, falling delay into 1 pF
     - 6.67%, falling delay into 1 pF
   * - min
     - 8.54%
     - 2.00%
     - 2.26%
     - 15.41%, falling delay into 1 pF
     - 6.24%, falling delay into 1 pF
   * - max
     - 7.58%
     - 1.10%
     - 1.85%
     - 17.16%, falling delay into 1 pF
     - 6.39%, falling delay into 1 pF

TriOut4mA
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - column
     - median
     - sink
     - source
     - worst point
     - model against the kit pad, worst delay
   * - typ
     - 6.70%
     - 0.05%
     - 0.21%
     - 13.20%, falling delay into 1 pF
     - 1.25%, falling delay into 1 pF
   * - min
     - 7.20%
     - 2.89%
     - 2.56%
     - 12.80%, falling delay into 1 pF
     - 0.95%, rising delay into 1 pF
   * - max
     - 6.67%
     - 0.56%
     - 2.26%
     - 13.60%, falling delay into 1 pF
     - 1.74%, falling delay into 1 pF

TriOut30mA
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - column
     - median
     - sink
     - source
     - worst point
     - model against the kit pad, worst delay
   * - typ
     - 8.89%
     - 0.05%
     - 0.21%
     - 17.70%, falling delay into 1 pF
     - 6.71%, falling delay into 1 pF
   * - min
     - 9.61%
     - 2.00%
     - 2.26%
     - 16.59%, falling delay into 1 pF
     - 6.27%, falling delay into 1 pF
   * - max
     - 8.55%
     - 1.10%
     - 1.85%
     - 18.31%, falling delay into 1 pF
     - 6.44%, falling delay into 1 pF

InOut4mA
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - column
     - median
     - sink
     - source
     - worst point
     - model against the kit pad, worst delay
   * - typ
     - 6.15%
     - 0.05%
     - 0.21%
     - 12.24%, falling delay into 1 pF
     - 1.27%, falling delay into 1 pF
   * - min
     - 6.58%
     - 2.89%
     - 2.56%
     - 11.74%, falling delay into 1 pF
     - 1.02%, rising delay into 1 pF
   * - max
     - 6.16%
     - 0.56%
     - 2.26%
     - 12.75%, falling delay into 1 pF
     - 1.76%, falling delay into 1 pF

InOut16mA
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - column
     - median
     - sink
     - source
     - worst point
     - model against the kit pad, worst delay
   * - typ
     - 8.21%
     - 0.05%
     - 0.21%
     - 14.61%, falling delay into 1 pF
     - 3.10%, falling delay into 1 pF
   * - min
     - 8.66%
     - 1.78%
     - 2.56%
     - 13.49%, falling delay into 1 pF
     - 2.96%, falling delay into 1 pF
   * - max
     - 7.95%
     - 0.97%
     - 1.88%
     - 15.63%, falling delay into 1 pF
     - 3.05%, falling delay into 1 pF

The currents agree within 2.89%, the largest at min. The document gives its currents to 0.1 mA, which is 2.2% of Out4mA's 2.3 mA at SLOW.

Most of each delay error lies between the kit's Liberty and its own netlist. The kit pad is faster than the Liberty table at every load, as design review finding R33 found. Out16mA at typ falls into 1 pF in 1.302 ns by the table, 1.137 ns in the kit pad and 1.094 ns in the model. The model lies within 3.7% of the kit pad at the largest load of every table and within 6.8% at the smallest, where TriOut30mA at typ falls 6.71% ahead of the kit pad and InOut30mA 6.67%. No row bounds that figure, and design review finding R89 keeps it open. Most loads of the Liberty tables lie above the max_capacitance that the same files give the pad, 4.21 pF for Out16mA at typ, and the comparison takes every load of the table.

Timed paths
-----------

The path benches time each driver through a 50 ohm, 2 ns line into the In pad, the played-back models against the kit's pads, as the method manual describes in its section Timed paths. The figures below come from the path benches of .ci/run at ebfcd6f on a clean clone, and those of TriOut4mA, TriOut30mA, InOut4mA and InOut16mA from the path benches of inbisfit build and signoff at 55ef9f6, which gives the tables of the first five drivers to the last digit too. The text reports of each run lie in its build/path/, which is not committed. Every error lies within 0.716% of the transistor path's delay, against the specification's bound of 10%. Each table gives, for each column and edge, the level at which both paths were timed, the delays of both paths from the c2p stimulus, the error in % of the transistor path's delay, and the In pad's own delay from the threshold to p2c at half of vdd, which no row bounds.

Out4mA
~~~~~~

.. list-table::
   :header-rows: 1

   * - column
     - edge
     - timed at
     - transistor path
     - model path
     - error
     - In pad's delay
   * - typ
     - rising
     - Vinh, 0.5897 V
     - 6.8694 ns
     - 6.8820 ns
     - 0.183%
     - 944 ps
   * - typ
     - falling
     - Vinl, 0.5880 V
     - 30.8964 ns
     - 30.8966 ns
     - 0.000%
     - 4487 ps
   * - min
     - rising
     - Vinh, 0.5613 V
     - 11.5711 ns
     - 11.5954 ns
     - 0.210%
     - 2888 ps
   * - min
     - falling
     - Vinl, 0.5600 V
     - 48.0413 ns
     - 47.9846 ns
     - 0.118%
     - 7181 ps
   * - max
     - rising
     - 0.3110 V, moved off Vinh
     - 2.5905 ns
     - 2.5935 ns
     - 0.116%
     - 3796 ps
   * - max
     - falling
     - Vinl, 0.6128 V
     - 22.4687 ns
     - 22.5023 ns
     - 0.150%
     - 1170 ps

Out16mA
~~~~~~~

.. list-table::
   :header-rows: 1

   * - column
     - edge
     - timed at
     - transistor path
     - model path
     - error
     - In pad's delay
   * - typ
     - rising
     - Vinh, 0.5897 V
     - 3.2042 ns
     - 3.2051 ns
     - 0.027%
     - 325 ps
   * - typ
     - falling
     - Vinl, 0.5880 V
     - 7.4495 ns
     - 7.4348 ns
     - 0.197%
     - 3032 ps
   * - min
     - rising
     - Vinh, 0.5613 V
     - 4.2936 ns
     - 4.2952 ns
     - 0.036%
     - 990 ps
   * - min
     - falling
     - Vinl, 0.5600 V
     - 12.8250 ns
     - 12.7850 ns
     - 0.312%
     - 4018 ps
   * - max
     - rising
     - Vinh, 0.6148 V
     - 2.7942 ns
     - 2.7971 ns
     - 0.104%
     - 178 ps
   * - max
     - falling
     - Vinl, 0.6128 V
     - 6.5477 ns
     - 6.5488 ns
     - 0.016%
     - 374 ps

Out30mA
~~~~~~~

.. list-table::
   :header-rows: 1

   * - column
     - edge
     - timed at
     - transistor path
     - model path
     - error
     - In pad's delay
   * - typ
     - rising
     - Vinh, 0.5897 V
     - 3.3887 ns
     - 3.3896 ns
     - 0.027%
     - 317 ps
   * - typ
     - falling
     - 1.8922 V, moved off Vinl
     - 3.4417 ns
     - 3.4421 ns
     - 0.011%
     - 2674 ps
   * - min
     - rising
     - Vinh, 0.5613 V
     - 4.5400 ns
     - 4.5416 ns
     - 0.036%
     - 640 ps
   * - min
     - falling
     - Vinl, 0.5600 V
     - 8.7237 ns
     - 8.6635 ns
     - 0.690%
     - 1581 ps
   * - max
     - rising
     - Vinh, 0.6148 V
     - 2.9478 ns
     - 2.9518 ns
     - 0.136%
     - 175 ps
   * - max
     - falling
     - Vinl, 0.6128 V
     - 3.2596 ns
     - 3.2600 ns
     - 0.009%
     - 315 ps

TriOut16mA
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - column
     - edge
     - timed at
     - transistor path
     - model path
     - error
     - In pad's delay
   * - typ
     - rising
     - Vinh, 0.5897 V
     - 3.2562 ns
     - 3.2571 ns
     - 0.029%
     - 325 ps
   * - typ
     - falling
     - Vinl, 0.5880 V
     - 7.5095 ns
     - 7.4904 ns
     - 0.254%
     - 3035 ps
   * - min
     - rising
     - Vinh, 0.5613 V
     - 4.3865 ns
     - 4.3874 ns
     - 0.020%
     - 990 ps
   * - min
     - falling
     - Vinl, 0.5600 V
     - 12.9257 ns
     - 12.8731 ns
     - 0.408%
     - 4063 ps
   * - max
     - rising
     - Vinh, 0.6148 V
     - 2.8223 ns
     - 2.8247 ns
     - 0.085%
     - 178 ps
   * - max
     - falling
     - Vinl, 0.6128 V
     - 6.6064 ns
     - 6.6058 ns
     - 0.008%
     - 364 ps

InOut30mA
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - column
     - edge
     - timed at
     - transistor path
     - model path
     - error
     - In pad's delay
   * - typ
     - rising
     - Vinh, 0.5897 V
     - 3.4406 ns
     - 3.4414 ns
     - 0.022%
     - 318 ps
   * - typ
     - falling
     - 1.8923 V, moved off Vinl
     - 3.5235 ns
     - 3.5242 ns
     - 0.021%
     - 2719 ps
   * - min
     - rising
     - Vinh, 0.5613 V
     - 4.6335 ns
     - 4.6345 ns
     - 0.021%
     - 641 ps
   * - min
     - falling
     - Vinl, 0.5600 V
     - 8.8656 ns
     - 8.8025 ns
     - 0.711%
     - 1548 ps
   * - max
     - rising
     - Vinh, 0.6148 V
     - 2.9743 ns
     - 2.9774 ns
     - 0.104%
     - 177 ps
   * - max
     - falling
     - Vinl, 0.6128 V
     - 3.2971 ns
     - 3.2981 ns
     - 0.032%
     - 314 ps


TriOut4mA
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - column
     - edge
     - timed at
     - transistor path
     - model path
     - error
     - In pad's delay
   * - typ
     - rising
     - Vinh, 0.5897 V
     - 6.9213 ns
     - 6.9330 ns
     - 0.169%
     - 944 ps
   * - typ
     - falling
     - Vinl, 0.5880 V
     - 30.9859 ns
     - 30.9885 ns
     - 0.008%
     - 4493 ps
   * - min
     - rising
     - Vinh, 0.5613 V
     - 11.6636 ns
     - 11.6858 ns
     - 0.190%
     - 2888 ps
   * - min
     - falling
     - Vinl, 0.5600 V
     - 48.1882 ns
     - 48.1183 ns
     - 0.145%
     - 7190 ps
   * - max
     - rising
     - 0.3110 V, moved off Vinh
     - 2.6189 ns
     - 2.6222 ns
     - 0.129%
     - 3794 ps
   * - max
     - falling
     - Vinl, 0.6128 V
     - 22.5230 ns
     - 22.5593 ns
     - 0.161%
     - 1171 ps

TriOut30mA
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - column
     - edge
     - timed at
     - transistor path
     - model path
     - error
     - In pad's delay
   * - typ
     - rising
     - Vinh, 0.5897 V
     - 3.4399 ns
     - 3.4406 ns
     - 0.022%
     - 318 ps
   * - typ
     - falling
     - 1.8923 V, moved off Vinl
     - 3.5228 ns
     - 3.5237 ns
     - 0.025%
     - 2718 ps
   * - min
     - rising
     - Vinh, 0.5613 V
     - 4.6328 ns
     - 4.6338 ns
     - 0.021%
     - 641 ps
   * - min
     - falling
     - Vinl, 0.5600 V
     - 8.8632 ns
     - 8.7997 ns
     - 0.716%
     - 1548 ps
   * - max
     - rising
     - Vinh, 0.6148 V
     - 2.9736 ns
     - 2.9767 ns
     - 0.104%
     - 177 ps
   * - max
     - falling
     - Vinl, 0.6128 V
     - 3.2964 ns
     - 3.2974 ns
     - 0.032%
     - 314 ps

InOut4mA
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - column
     - edge
     - timed at
     - transistor path
     - model path
     - error
     - In pad's delay
   * - typ
     - rising
     - Vinh, 0.5897 V
     - 6.9235 ns
     - 6.9356 ns
     - 0.175%
     - 945 ps
   * - typ
     - falling
     - Vinl, 0.5880 V
     - 31.0003 ns
     - 31.0028 ns
     - 0.008%
     - 4494 ps
   * - min
     - rising
     - Vinh, 0.5613 V
     - 11.6671 ns
     - 11.6902 ns
     - 0.198%
     - 2889 ps
   * - min
     - falling
     - Vinl, 0.5600 V
     - 48.2101 ns
     - 48.1407 ns
     - 0.144%
     - 7190 ps
   * - max
     - rising
     - 0.3110 V, moved off Vinh
     - 2.6196 ns
     - 2.6230 ns
     - 0.129%
     - 3793 ps
   * - max
     - falling
     - Vinl, 0.6128 V
     - 22.5329 ns
     - 22.5699 ns
     - 0.164%
     - 1172 ps

InOut16mA
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - column
     - edge
     - timed at
     - transistor path
     - model path
     - error
     - In pad's delay
   * - typ
     - rising
     - Vinh, 0.5897 V
     - 3.2570 ns
     - 3.2579 ns
     - 0.030%
     - 325 ps
   * - typ
     - falling
     - Vinl, 0.5880 V
     - 7.5122 ns
     - 7.4933 ns
     - 0.251%
     - 3035 ps
   * - min
     - rising
     - Vinh, 0.5613 V
     - 4.3874 ns
     - 4.3882 ns
     - 0.020%
     - 990 ps
   * - min
     - falling
     - Vinl, 0.5600 V
     - 12.9304 ns
     - 12.8792 ns
     - 0.396%
     - 4064 ps
   * - max
     - rising
     - Vinh, 0.6148 V
     - 2.8231 ns
     - 2.8255 ns
     - 0.085%
     - 178 ps
   * - max
     - falling
     - Vinl, 0.6128 V
     - 6.6087 ns
     - 6.6084 ns
     - 0.005%
     - 364 ps

The worst errors lie on the falling edges at min, where the models of Out30mA and InOut30mA reach Vinl 60 and 63 ps ahead of the transistor path, 0.690% and 0.711% of its delay and 0.895% and 0.919% of the delay less the line's 2 ns. On the strong drivers at max the line is most of the delay, so that 0.136% of Out30mA's rising path is 0.422% of the rest. TriOut30mA at min falling has the same output stage and the largest error, 0.716% of its delay and 0.925% of the rest.

Three edges were moved off the threshold. Out30mA and InOut30mA at typ falling have their first plateau 3.68% and 3.67% of the step past Vinl. Out4mA at max rising has its first plateau 1.15% of the step past Vinh, so both paths were timed halfway up its first edge, and so were TriOut4mA and InOut4mA, whose plateaus lie 1.15% past it too. TriOut30mA at typ falling has its first plateau 3.67% of the step past Vinl and was moved as well. At Vinh itself that model crosses 47 ps ahead, 1.6% of the delay, on the tail that arrives into the plateau. Out16mA, TriOut16mA and InOut16mA at min falling have their plateau 5.11%, 5.10% and 5.10% of the step past Vinl, just outside the margin, and were timed at Vinl with errors of 0.312%, 0.408% and 0.396%. The model's plateau lies within 0.31% of the step of the transistor's everywhere, and that far short of it on InOut30mA at max falling.

The In pad's own delay takes 175 ps to 3.80 ns on the rising edges. On the falling edges it takes 1.17 to 7.19 ns, but for the 16 mA and 30 mA drivers at max, where it takes 314 to 374 ps. The delay of Out4mA at max rising, 3.80 ns, runs to the next step of the staircase, because its far end rests 7 mV past Vinh, crosses it three times in all, and the In pad switches p2c only when the next step arrives. The In pad's delay on a reflecting line therefore depends on the driver and the net, and a user takes it from a path like this one and not from a single figure.

Package benches
---------------

The package benches play the models of Out4mA, Out30mA and In back behind the largest package of the sample pin table, pin 1 with R_pin 0.24 ohm, L_pin 3.7 nH and C_pin 0.61 pF, read back from the component that each bench writes, against the kit pad behind the same three elements, as the method manual describes in its section Component. The figures below come from the package benches of a whole sign-off run at commit a042015 on branch component, on cores 4 and 5 of this machine, and the text reports of that run lie in its build/package/, which is not committed. Every crossing lies within 0.505 of its bound of 1.

.. list-table::
   :header-rows: 1

   * - cell
     - column
     - worst crossing, as a share of the bound
     - worst die overshoot error, in % of the first step
     - largest overshoot of the kit pad
   * - Out4mA
     - typ
     - 0.196, line65 rising
     - 2.33, open50 rising
     - 2.17%
   * - Out4mA
     - min
     - 0.298, line65 rising
     - 1.36, open50 falling
     - 0.65%
   * - Out4mA
     - max
     - 0.114, open50 falling
     - 19.96, open50 falling
     - 11.65%
   * - Out30mA
     - typ
     - 0.505, line65 falling
     - 0.17, open50 rising
     - 1.36%
   * - Out30mA
     - min
     - 0.390, line65 falling
     - 0.00, open50 falling
     - 0.17%
   * - Out30mA
     - max
     - 0.491, line65 falling
     - 0.32, open50 rising
     - 1.67%
   * - In
     - typ
     - 0.077, source50 rising
     - 7.86, source50 falling
     - 0.00%
   * - In
     - min
     - 0.092, source50 rising
     - 8.95, source50 falling
     - 0.00%
   * - In
     - max
     - 0.068, source50 rising
     - 7.47, source50 falling
     - 0.01%

The models overshoot more than the kit pad at the die pad. Behind the package the die pad of a model is C_comp alone between L_pin and the switched tables, and it rings with them longer than the kit pad's die node does. Out4mA at max falling into the open line overshoots 1.00% of the first step in the kit pad and 21.0% in the model, and the In pad's model overshoots 7.5 to 8.9% where the kit pad overshoots less than 0.01%. No row bounds the overshoot, and the crossings past the ringing stay within the bound.

The hand calculation of the package runs in every package bench. An ideal step of 1 V into pin 1 left open rings with a period of 298.502 ps and a first peak of 1.99515 of the step, against 298.501 ps and 1.99517 by hand from the pin table, 0.00023% and 0.0024% of the step off, against 0.1% and 0.05%. The planted faults of test_package, applied to a copy of the package at a042015 and run on the same pin, give the following.

.. list-table::
   :header-rows: 1

   * - fault
     - ringing of the open pin
   * - C_pin on the die side
     - the pin crosses 1 V once and does not ring
   * - L_pin and C_pin exchanged
     - the pin never reaches 1 V
   * - L_pin doubled
     - period 422.1 ps, 41.4% off, first peak 1.99657
   * - C_pin doubled
     - period 422.1 ps, 41.4% off, first peak 1.99317
   * - R_pin doubled
     - first peak 1.99034, 0.48% of the step off

The component bench writes the whole sample, whose models need all eleven buffers. In the build and sign-off at 655bf01 the sample component of 32 pins and 11 models gave 0 checker messages and 0 peer reader errors, and the package benches gave the figures above to the last printed digit.

Differential pairs
------------------

The diff benches play the sample's pair of each driver back against two kit pads into the coupled pair of 1 ns, odd mode 50 ohm and even mode 60 ohm, each pin behind its own package, as the method manual gives in its section Differential pairs. The figures below come from a whole run of ``signoff run signoff/sg13g2_io.toml`` at commit ea2dc61 on cores 6 and 7 of this machine, after ``inbisfit build --jobs 2`` of that commit with an empty cache. ``signoff sim`` of both benches at each corner gave the same figures. The build and sign-off at 655bf01 gave them to the last printed digit too. The Out4mA pair has a tdelay of 0, and the Out30mA pair launches its non-inverting pin 150, 200 and 120 ps ahead at typ, min and max. The crossing ratio is the worst of both loads and edges, and the kit's delays span all four cases. The common mode is gated on the load to Vcc / 2, and its change on the 100 ohm load is reported only.

.. list-table::
   :header-rows: 1

   * - pair
     - column
     - kit delay
     - crossing ratio
     - common mode
     - change on 100 ohm
   * - Out4mA
     - typ
     - 1.708 to 1.710 ns
     - 0.085
     - 0.29%
     - 0.57%
   * - Out4mA
     - min
     - 2.484 to 2.485 ns
     - 0.114
     - 3.18%
     - 6.48%
   * - Out4mA
     - max
     - 1.443 to 1.446 ns
     - 0.162
     - 1.68%
     - 4.04%
   * - Out30mA
     - typ
     - 2.131 to 2.147 ns
     - 0.224
     - 2.82%
     - 5.87%
   * - Out30mA
     - min
     - 3.057 to 3.118 ns
     - 0.219
     - 2.51%
     - 5.12%
   * - Out30mA
     - max
     - 1.779 to 1.816 ns
     - 0.226
     - 1.94%
     - 4.01%

Every crossing lies within 0.23 of its bound and every gated common mode within 3.2% of the swing. The played-back Out30mA pair crosses 16 to 34 ps ahead of the kit pads, and its worst crossing is the rising edge of P into the load to Vcc / 2. The worst common mode lies on the rising edge of P in five of the six columns, and on the falling edge for Out4mA at typ. On the 100 ohm load the change of the common mode misses by up to 6.48% of the swing (Out4mA at min), where the gated figure on the load to Vcc / 2 is 3.18%, as design review R109 expects of a DC balance of two saturated drivers.

In the same run the planted fault tdelay_sign, which writes each tdelay of [Diff Pin] with the opposite sign, puts the Out30mA crossing at 1.32, 1.49 and 1.58 of its bound at typ, min and max and the common mode 18.3%, 13.3% and 19.2% of the swing off, and fails out30ma_diff_time at all three corners.
