Liberty toolkit
===============

The Liberty toolkit (``index_sigma/liberty/``) reads Liberty into a tree of groups and
attributes, edits that tree, writes it back and looks tables up as OpenSTA does. The
characteriser writes its libraries through it, and the studies read them back through it.
The kit's shipped libraries are read for their header, for round trips and for comparison.

Tree
----

A file is one ``library`` group. Each group keeps its type, its arguments and its items in file
order, and an item is a simple attribute (``name : value ;``), a complex attribute
(``name (arg, ...) ;``) or a group. Values and arguments keep their source text, quotes and
backslash-newline continuations included, and are converted to numbers or strings only when
they are asked for. A written tree therefore carries the values that were read, and
``related_pin``, ``timing_sense``, ``timing_type``, ``when``, ``sdf_cond``, ``pg_pin`` and
``function`` are written exactly as read. Each item also knows its line and column, which
errors give.

Reading
-------

Two readers give the same tree. The statement scanner (``scanner.py``) takes the plain forms
that every shipped sky130_fd_sc_hd corner uses: statements that end in ``;`` or ``{``, values
that are one string, name or number, argument lists with backslash-newline continuations, and
comments between statements. Anything else, such as a statement closed by the end of its line
or by ``}``, an expression as a value, a comment inside a statement or any error, makes the
scanner give up, and the whole text then goes to the lark LALR grammar (``grammar.py``). The
grammar reads every form of the shipped files, ``define()`` and the ccsnoise groups included,
and gives each error with its line and column. lark is imported only when the grammar is first
needed. The cyclic garbage collector is held off while either reader builds a tree, because it
would otherwise walk the growing tree again and again. The tree's classes use slots.

.. list-table:: Errors of the grammar
   :header-rows: 1

   * - input
     - error
   * - a group without its ``}``
     - the file ends inside the group, with the line where the group opened
   * - a string that does not close on its line
     - unterminated string
   * - two statements on one line without ``;``
     - missing ``;`` after the first
   * - an empty file, or one with comments only
     - the file is empty
   * - a comment without ``*/``
     - unterminated comment
   * - a missing file
     - no such file, at line 0 and column 0

Edits
-----

``edit.py`` holds the edits. Each returns a new tree and leaves its input as it was.

.. list-table::
   :header-rows: 1

   * - edit
     - result
     - refused
   * - ``subset(library, cells)``
     - the named cells in library order, with the header. Table templates that nothing left in
       the tree names are dropped
     - a cell that is not there, or no cell
   * - ``merge(base, other, replace=False)``
     - base with the cells of other added after those of base, and the templates that they use
     - units that differ, a cell of the same name, or a template of the same name that differs,
       unless ``replace`` is given
   * - ``merge(base, other, timing_of=cells)``
     - the timing groups of the named cells' pins added, each known by ``related_pin``,
       ``timing_type``, ``timing_sense`` and ``when``
     - as above, and a cell or pin that is not in both
   * - ``scale(library, time_unit, capacitive_load_unit, leakage_power_unit)``
     - every value that carries a changed unit rescaled, and the new units in the header
     - an unknown unit, an index variable or table type of unknown unit, and a table whose
       template is missing

Merge compares ``time_unit``, ``voltage_unit``, ``current_unit``, ``pulling_resistance_unit``,
``leakage_power_unit`` and ``capacitive_load_unit``.

.. list-table:: Values that scale rescales
   :header-rows: 1

   * - unit
     - values
   * - time
     - ``max_transition``, ``min_transition``, ``default_max_transition``, ``min_period``,
       ``min_pulse_width_high`` and ``_low``, delay, transition, constraint and ``ocv_sigma``
       tables, the times of ``normalized_driver_waveform``, and each index whose template
       variable is a transition or a time
   * - capacitance
     - pin capacitances and their ranges, ``max_capacitance``, ``min_capacitance``, the
       default pin capacitances, ``miller_cap_rise`` and ``_fall``, receiver capacitance
       tables, wire load capacitance, internal power tables (energy is capacitance times
       voltage squared, as OpenSTA takes it) and each index whose variable is a load
   * - leakage power
     - ``cell_leakage_power``, ``default_cell_leakage_power``,
       ``default_leakage_power_density`` and the ``value`` of each ``leakage_power`` group

Scaled numbers are written with 10 significant digits. Values in volts and amperes (ccsnoise
currents and voltages) are not changed, though their indexes of time and load are.

Header and tables
-----------------

``header.py`` reads the shipped tt_025C_1v80 header: units, thresholds, slew derate, driver
waveform, voltage map and operating conditions. Every written library carries it with the
library's name and the operating conditions of its corner, and ``tests/test_liberty_header.py``
compares the committed library's header with the shipped one field by field.

``table.py`` looks a value up bilinearly inside the grid and extrapolates linearly from the
outermost interval outside it, as OpenSTA does. ``tests/test_liberty_table.py`` holds it to
hand values on a 3 by 3 table whose corners all differ, off the grid in both axes, in the last
interval and outside the grid on each side.

Round trip
----------

``python -m index_sigma study round_trip`` reads each of the 18 shipped sky130_fd_sc_hd
corners, the committed libraries in ``lib/`` and every written library under ``build/lib`` (or
the folder given with ``--lib``) twice. One read is by the scanner (or the grammar where the
scanner gives up) and one by the grammar alone, and the two trees must be equal. The study then
writes the tree and reads the text again, and that tree must be equal too. Any difference or
parse error is a miss, and the study runs in ``make test``. A kit folder that does not hold
exactly 18 files fails it.

A run of the study on 8 cores read all 20 files in 29 s of wall time and 2.6 CPU minutes.
The scanner read every shipped file. The tt_025C_1v80 file took 0.9 s in the scanner and
5.1 s in the grammar, and the 71 MB ff_n40C_1v95 ccsnoise file 3.1 s and 19.6 s.

Parse benchmark
---------------

``make parse-benchmark`` reads the 12.8 MB tt_025C_1v80 file with this toolkit, with the
liberty-parser package and with OpenSTA's ``read_liberty``, each in a fresh process and three
times, and writes the median times, peak memories and ratios to
``build/reports/parse_benchmark.json``. It also reads the 71 MB ccsnoise file once. The
target is this toolkit within 2 times OpenSTA's time. It is not a test, and a reader that fails
or warns stops it.

.. list-table:: Two runs of ``python -m index_sigma benchmark parse --repeats 7`` on one core of
   this project's 8-core host, with nothing else running
   :header-rows: 1

   * - reader
     - CPU s
     - peak MiB
     - ratio to OpenSTA
   * - index_sigma
     - 0.847 and 0.888
     - 67
     - 1.68 and 2.03
   * - liberty-parser 0.0.29
     - 8.16 and 7.44
     - 134
     - 16.2 and 17.0
   * - OpenSTA 3.1.0 ``read_liberty``
     - 0.504 and 0.437
     - 49
     - 1.00

OpenSTA's start-up alone took 0.05 s. The ccsnoise file took 3.3 s and 270 MiB. The target was
met in the first run and missed in the second, so it stands in ``signoff/pending`` until it is
met with a margin.
