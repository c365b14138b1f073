# inbisfit

inbisfit builds IBIS models of the IHP SG13G2 I/O pads (library sg13g2_io of the ihp-sg13g2 kit) from ngspice runs of the kit's transistor netlist. That netlist holds no layout parasitics, so C_comp and the waveforms leave out the capacitance of the pad metal and its wiring. It simulates each pad the way the Teraspeed measurement process measures a part on the bench, turns the runs into the IBIS tables, writes a checked IBIS 5.0 file with typ, min and max columns, and reads it back with its own checker and with a peer parser.

This release builds all eleven buffers of sg13g2_io at the three IBIS columns: sg13g2_IOPadOut4mA, sg13g2_IOPadOut16mA and sg13g2_IOPadOut30mA (Output), sg13g2_IOPadTriOut4mA, sg13g2_IOPadTriOut16mA and sg13g2_IOPadTriOut30mA (3-state), sg13g2_IOPadInOut4mA, sg13g2_IOPadInOut16mA and sg13g2_IOPadInOut30mA (I/O), sg13g2_IOPadIn (Input) and sg13g2_IOPadAnalog (Terminator, its padres port open). The sign-off plays each model back in ngspice as a behavioural driver and compares it with the kit pad in lines that the model was not built from. The build also fits a surrogate of each cell over supply and temperature at each process corner, and the sign-off compares its predictions with the kit pad simulated at nine held-out conditions. `inbisfit model` writes a model from the surrogate at a supply and temperature of the user's choice. The sign-off also compares each driver's model with the kit's own drive strength document and Liberty tables. `inbisfit component` writes a chip's pad ring as one IBIS component with the package of each pin and its pseudo-differential pairs of two output pads, from the package engineer's pin table and the chip's Verilog, and the sign-off plays each pair back into a coupled pair of lines against two kit pads. Coupled package matrices are not built yet, and signoff/pending lists them.

## On a fresh machine

Build and check the models of all eleven cells:

    python3 -m venv build/venv && . build/venv/bin/activate && pip install -e ".[test]"
    inbisfit build

Write a model of one cell at your own supply and temperature from what the build saved:

    inbisfit model out16ma --supply 3.3 --temperature 85

Run the tests:

    python -m pytest -q -n auto --dist loadgroup

The first command writes one file for each cell in build/models/, such as sg13g2_iopadout16ma.ibs, a verbatim copy of the kit netlist in build/netlist/, and the fitted surrogate of each cell in build/surrogate/. It simulates each cell at 12 to 18 conditions of each process corner, which takes several CPU minutes. `inbisfit build out16ma in` builds only the cells named, and `--no-surrogate` writes the three columns of the models only. `inbisfit check FILE` runs the project's checker and the peer reader on any IBIS file.

## Layout

| path | contents |
|---|---|
| inbisfit/ | the command line, the kit and its cell records, the build, the model at a user's condition and the component |
| inbisfit/simulate/ | libngspice, the pool and its run cache, the measurement of a cell at its conditions, and the deck templates |
| inbisfit/ibis/ | the tables, their extraction from the runs, and the writer, parser, reader and checker of IBIS files |
| inbisfit/surrogate/ | the representation of a column, the fits over supply and temperature, and the held-out figures and summary |
| inbisfit/verify/ | playback, the timed paths, the package benches, the differential pairs, the comparison with the kit's documents, and the shared figure rules |
| inbisfit/reference/ | the readers of the kit's Liberty files and drive strength document |
| inbisfit/studies/ | the cost, diode and model studies |
| benches/ | the sign-off's command benches, thin scripts over inbisfit/verify |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| models/ | sample models, each naming the run that made it |
| tests/ | the tests, with inputs written here in tests/cases (the sample pin table and chip in tests/cases/component) and the planted faults in tests/faults |
| doc/ | the method, accuracy and performance manuals and the design review |

## Models at your own condition

`inbisfit model CELL --supply V --temperature C` writes a file in build/models named by the cell and the typ condition, such as sg13g2_iopadout16ma_3p3v_85c.ibs, with the supply to 1 mV, the temperature to 0.1 C, the point written as p and a minus sign as m. A second request at the same typ condition writes the file again. Its typ column is the tt corner at the supply and temperature given. The min column is the ss corner at the supply less the tolerance and the hot end of the temperature range, and the max column the ff corner at the supply plus the tolerance and the cold end.

| option | meaning | default |
|---|---|---|
| `--supply V` | iovdd of the typ column, 3.0 to 3.6 V | required |
| `--temperature C` | temperature of the typ column, -40 to 125 C | required |
| `--tolerance PERCENT` | supply tolerance of min and max | 5 |
| `--temperature-range COLD HOT` | temperatures of max and min | -40 125 |
| `--clip` | move a column outside the domain to its edge instead of refusing | off |
| `--build FOLDER` | the build whose surrogate is read | build |
| `--out FOLDER` | folder for the model | BUILD/models |

A request whose typ, min or max column lies outside iovdd 3.0 to 3.6 V or -40 to 125 C is refused with exit status 2, and nothing is written. With the default tolerance the typ supply can therefore lie from 3.158 to 3.428 V, and `--tolerance 0` or `--clip` reaches the rest of the domain. The file's [Notes] say that its tables were predicted and not simulated, give each column's condition and any column that `--clip` moved, and give the cell's worst figures at the held-out conditions with the run that made them. The file passes the project's checker and the peer reader before it is written. doc/performance.rst compares the time that the command takes with the time that the direct simulation of the three columns takes. `.ci/run` does all of this in a fresh environment with an empty cache and then runs the sign-off. `inbisfit study cost` times the simulation on two cores, as doc/performance.rst describes, and `inbisfit study model` judges the model command on the build, as doc/accuracy.rst describes.

## A chip's pad ring

`inbisfit component PINS.csv --name NAME --manufacturer TEXT` writes the chip's pad ring as one IBIS file, BUILD/components/NAME.ibs, with [Component], [Manufacturer], [Package], [Pin] with R_pin, L_pin and C_pin on every row, [Pin Mapping] and one [Model] for each pad cell of the table. Without a condition the models are the build's three columns, as BUILD/models holds them. With `--supply` and `--temperature` they are predicted by the surrogate exactly as `inbisfit model` writes them, and the file's name gets the typ condition as a model's does, such as NAME_3p3v_85c.ibs.

    inbisfit component tests/cases/component/sample_pins.csv --name sample_chip --manufacturer "inbisfit sample" \
        --verilog tests/cases/component/sample_chip.v --top sample_chip --supply 3.3 --temperature 85

| option | meaning | default |
|---|---|---|
| `--name NAME` | [Component] name and file name, letters, digits, _ and - | required |
| `--manufacturer TEXT` | [Manufacturer], up to 40 characters | required |
| `--verilog CHIP.v` | the chip's Verilog, whose pads the table must match | none |
| `--top NAME` | the chip's top module, with `--verilog` | none |
| `--supply V`, `--temperature C` | the typ condition of the models, as for `inbisfit model` | the build's columns |
| `--tolerance PERCENT`, `--temperature-range COLD HOT`, `--clip` | as for `inbisfit model`, with `--supply` and `--temperature` | 5, -40 125, off |
| `--build FOLDER` | the build whose models or surrogates are read | build |
| `--out FOLDER` | folder for the component | BUILD/components |

The pin table is CSV with a header and one row a pin.

| column | content |
|---|---|
| pin | package pin name, up to 5 characters |
| signal | the pad's signal, with `--verilog` the port and its index such as dout[2], or the net (iovdd, iovss, vdd or vss) of a supply pin |
| cell | the sg13g2_io cell on the pin, POWER or GND for a supply pin, or NC |
| R_pin, L_pin, C_pin | the pin's package resistance, inductance and capacitance, numbers with IBIS scale suffixes (0.25, 3.1n, 0.6p), each up to 9 characters |
| inv_pin | on the row of a pair's non-inverting pin, its inverting pin, else blank |
| tdelay_typ, tdelay_min, tdelay_max | beside inv_pin, the launch delay of the non-inverting pin relative to the inverting pin at each column, of either sign (-150p), each up to 9 characters |

The package values are the package engineer's, written as given, and the file's [Notes] say so. [Package] gives their mean, least and greatest over the pins of pad cells as typ, min and max. [Pin Mapping] ties every pad's pulldown and ground clamp to the iovss bus and its pullup and power clamp to iovdd, and the vdd and vss pins to buses of their own. A pair is two pins of one Output or 3-state cell driven by complementary edges, because sg13g2_io has no differential buffer, and [Diff Pin] gives it with vdiff 0 and the three tdelay columns as the table writes them. Each pin keeps its own R_pin, L_pin and C_pin, without coupling. With `--verilog`, Yosys reads the kit's Verilog of sg13g2_io as a library and the chip, and every pad instance of the top module must sit on the port bit of one pin of the same cell, with as many supply pins on each net as the chip has supply pads. A missing or garbled table or column, a value that is no number, negative or not finite, a repeated pin, a field over its IBIS 5.0 length, an unknown cell, a tdelay without inv_pin or an inv_pin without all three tdelay columns, a pair on an In, InOut or analog pin, on two unlike cells or with a pin missing, a pin in two pairs, a cell that the build has no model or surrogate for, a Verilog file that Yosys refuses, a pad without a pin and a pin without a pad end the command with one line and exit status 2, and nothing is written. The file passes the project's checker and the peer reader before it is written. The peer reader skips [Pin Mapping] and [Diff Pin], so the project's checker is the only reader of those sections.

The sample pin table and chip in tests/cases/component hold every pad cell of sg13g2_io, the four supply pads, an NC pin, buses of both bit orders and a pair of Out4mA and of Out30mA. Their package values are an example, and the method manual, section Component, says where they come from. The ring table and chip beside them are a smaller case that the tests use. doc/performance.rst gives the time that the command takes, and doc/accuracy.rst the figures of the package benches.

The vectors of every run are kept in the run cache, the folder that `--cache` or $INBISFIT_CACHE names (default ~/.cache/inbisfit). A later build at the same conditions reads them from there, into any output folder, and simulates only the runs whose deck, files or conditions changed.

## What the machine needs

| tool | use |
|---|---|
| ngspice 45 with libngspice | every simulation, in process through ctypes |
| Yosys | reads a chip's Verilog for `inbisfit component --verilog` |
| the ihp-sg13g2 kit under $PDK_ROOT | the pad netlist, the corner libraries and the OSDI models; the tool sets PDK=ihp-sg13g2 itself |
| Python 3.11 | the package, with numpy, scikit-learn, pyibis-ami and matplotlib |
| signoff | the project's sign-off command |

The peer reader is the IBIS parser of pyibis-ami. The package named pybis on the package index is an unrelated project.

## Sign-off

`signoff run signoff/sg13g2_io.toml` judges what the build wrote. Its command benches simulate the kit netlist again at each corner and compare the written model with the direct runs, as DC sweeps and as the played-back model against the kit pad in 40 and 65 ohm terminated lines and an open 50 ohm line. The playback benches write a text report and a PNG histogram of the voltage error for each cell and column to build/playback/. The path benches time each driver through a 50 ohm, 2 ns line into the In pad, the played-back models against the kit's pads, from the c2p stimulus to the In pad's threshold, and write a report for each cell and column to build/path/. The package benches play Out4mA, Out30mA and In back behind the largest package of the sample pin table, read back from a component of that pin and the cell that they write, and write a report to build/package/. The bench component_sample writes the sample component and counts the messages of the checker and the peer reader. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, the list of rows, cells, tables and faults that are not met yet. A row keyed sg13g2_io:spec:ROW is a row of the specification. A row keyed inbisfit:KIND:NAME is an item with no row of its own, such as a cell, a study or a stretch figure, which signoff leaves to the project.

## Diode workaround

The kit's antenna diode models darea and dperim carry a transit time of 0.7 us, with which ngspice-45 cannot finish a transient of any output pad. Every run therefore includes, ahead of the corner libraries, a copy of the kit's diodes.lib with that transit time set to 0. The copy is generated from the kit file at run time and never committed. Every written model says so in its [Notes], and every accuracy figure of the project is against a reference that used the same copy. `inbisfit study diode` reruns the captures and an open line with other transit times and reports what the copy changes. doc/accuracy.rst gives its figures.

## Agreement with the kit

The kit ships a drive strength document and Liberty files for its pads, which this project does not make. The sign-off bench kit_CELL compares each driver's model at typ, min and max with both, as they lie in the kit, and the limits hold the median error to 25%. It compares the sink current at Vcc and the source current at 0 V from the written tables with the document's currents at NOM, SLOW and FAST. It plays the model back into each load of the Liberty file of the same condition and compares the delay from c2p to the pad with the table's, read at the slew of the benches' c2p ramp. It writes a report of every point to build/kit/. doc/method.rst, section Kit tables, gives the method and doc/accuracy.rst the figures.
