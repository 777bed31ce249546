Timed paths
===========

The timed path study holds whole paths of a mapped design to transistor-level runs. Yosys and
ABC map a small design onto each corner's written library, OpenSTA times its paths from the
written tables, and ngspice simulates the same paths with the kit's cell netlists and the
corner's cut-down model section. Each arrival must lie within 10% of the simulated delay, the
specification's bound. ``python -m index_sigma study timed_path --lib lib`` runs it at every
corner in ``make test``, and a miss fails CI. Wires are modelled on neither side.

Design and mapping
------------------

``synth/design.v`` holds a chain of a three-input NAND, an AND-OR-invert, a multiplexer select
and an exclusive NOR, an inverter, a two-input NAND, a buffer and a 4-bit ripple carry chain of
full adders. ABC maps the logic, and the cells that ABC does not choose (``fa_2`` and
``buf_2``) are placed by name. ``synth/map.ys`` flattens the design without Yosys's own ABC
pass and maps it with ``abc -liberty``. Its ABC script (``synth/abc.script``) is ABC's default
script without ``scorr`` and ``dretime``, which warn on a network without latches, and
``fa_2`` is kept from ABC, which warns on a multi-output cell.

The mapping must end with no error and no warning. Every cell of the mapped netlist must be a
cell of that library and not ``dont_use``, and every other cell of the library must be used at
least once. Yosys 0.69 stops with 'ABC failed with status B' on a library that has no buffer or
no two-input AND or NAND, which is why ``nand2_1`` and ``buf_2`` are characterised with the
other cells. A test cuts ``nand2_1`` out of a written library and expects the error to name
that library.

Paths
-----

``synth/paths.toml`` lists the paths. Each switches one input and holds every other input at a
fixed level, low unless it is listed as high. The study evaluates the mapped netlist with the
library's ``function`` attributes at both levels of the switching input, so a path that its
held inputs do not sensitise, or that switches along more than one route, is an error. The
paths together must pass through every cell kind of the mapped design.

.. list-table::
   :header-rows: 1

   * - path
     - from
     - to
     - held high
     - cells on the path
   * - chain
     - ``a``
     - ``chain_out``
     - ``b``, ``c``, ``d``, ``h``
     - nand3_1, a221oi_1, mux2_4 (S), xnor2_1
   * - inverter
     - ``p``
     - ``inv_out``
     -
     - inv_8
   * - inverter_xnor
     - ``m``
     - ``chain_out``
     - ``d``, ``k``
     - inv_8, xnor2_1
   * - mux_data
     - ``h``
     - ``chain_out``
     -
     - mux2_4 (A1), xnor2_1
   * - nand2
     - ``a``
     - ``nand2_out``
     - ``m``
     - nand2_1
   * - buffer
     - ``h``
     - ``buf_out``
     -
     - buf_2
   * - carry
     - ``cin``
     - ``cout``
     - ``x[3:0]``
     - four fa_2, CIN to COUT
   * - sum
     - ``cin``
     - ``sum[3]``
     - ``x[3:0]``
     - three fa_2 CIN to COUT, then CIN to SUM

OpenSTA
-------

``sta/timed_paths.tcl`` reads the library and the mapped netlist, sets an input transition of
0.1 ns on every input and a load of 5 fF on every output, and holds the side inputs of each
path with ``set_case_analysis``. ``sta_cond_default_arcs_enabled`` is 0, so OpenSTA times the
``when`` group of the held state rather than the slowest state (design review finding DR9).
Each path is reported for a rising and a falling input with ``report_checks -unconstrained`` to
six digits. The study reads the report line by line, and a line of another form, a warning, an
error, a missing report or a path through other pins than the netlist's route fails it.

The arrival of the chain path is also summed from the written tables, stage by stage, at the
input slew and the load that OpenSTA reports for each stage and with the ``when`` group that
holds for the stage's side inputs. The sum must agree with OpenSTA to 1e-4 of the arrival.
``tests/test_timed_path.py`` times a netlist of one inv_8 between two ports at 0.05 ns and
7 fF, between index points, and holds its arrival to a bilinear interpolation of the four
surrounding table entries worked out in the test.

Transistor-level runs
---------------------

The deck of a path is written from Yosys's JSON netlist with the kit's subcircuits. VPWR and
VPB go to the supply and VGND and VNB to ground, every held input has a DC source, every
output a 5 fF capacitor, and the switching input a straight ramp whose time between the slew
thresholds is 0.1 ns, as the header's driver waveform gives it. The input rises, rests, falls
and rests again, so one transient gives both edges. The step is 1/40 of the shortest full
swing that OpenSTA reports along the path, and each rest covers the longer arrival and five of
the longest full swings, as in the cell bench. The output must lie within 1% of its rail
before the input falls and at the end. The delay runs from the input's 50% point to the
output's 50% point, and the output edge is the one that OpenSTA reports.

SDF
---

``python -m index_sigma study sdf --lib lib`` maps the design at every corner, writes its SDF
with OpenSTA (``sta/write_sdf.tcl``, six digits) and reads it back in a fresh session
(``sta/read_sdf.tcl``). Neither session may print a warning or an error. The ``IOPATH`` of the
inverter instance must equal the delay that OpenSTA reports for that arc before the SDF is
read and after, within 2e-6 ns.

Results
-------

These figures come from the ``make test`` run that followed the ``make lib`` run of the
committed libraries (see Characterisation, section Results). The design mapped onto every
corner's library without a warning, with all eight kit cells and without the tied cell, and
the eight paths gave 80 path edges, all within the bound.

.. list-table:: Worst timed path edge of each corner (bound 10%)
   :header-rows: 1

   * - corner
     - path and input edge
     - OpenSTA
     - ngspice
     - error
   * - tt_025C_1v80
     - carry, rise
     - 531.6 ps
     - 547.9 ps
     - -2.97%
   * - tt_027C_1v80
     - carry, rise
     - 532.4 ps
     - 548.7 ps
     - -2.96%
   * - tt_100C_1v80
     - carry, rise
     - 560.6 ps
     - 575.3 ps
     - -2.56%
   * - tt_n40C_1v80
     - carry, rise
     - 505.1 ps
     - 521.3 ps
     - -3.11%
   * - tt_125C_1v80
     - carry, rise
     - 568.6 ps
     - 583.6 ps
     - -2.56%

The hand sum of the chain path differed from OpenSTA's arrival by at most 2.3e-5 of the
arrival (486.277 ps against 486.287 ps for the rising input at tt_025C_1v80). The SDF study
found the inverter's ``IOPATH`` equal to OpenSTA's delay to the six written digits at every
corner, before and after annotation (22.0 ps falling and 50.1 ps rising at tt_025C_1v80).
The per-path errors are written to ``build/reports/timed_path.json``.

Path sigma
----------

``python -m index_sigma study sigma_path --lib lib`` holds OpenSTA's path sigma to a sum of
the written LVF tables, a figure that signoff does not simulate. ``sta/sigma_path.v`` places
``sky130_fd_sc_hd__inv_8`` driving ``index_sigma_nand3_1_tied``, which drives the output port,
and ``sta/sigma_path.tcl`` times it at tt_027C_1v80 with an input transition of 0.1 ns and a
load of 5 fF. ``sta::set_pocv_mode normal`` is set before the first timing command, because a
later switch crashed OpenSTA 3.1 with 'unsupported table order'. The path is reported as a
max and a min path for a rising and a falling input, with ``-fields {variation}`` so that each
arc's sigma is printed beside it.

The hand sum looks every table up bilinearly with the toolkit and does not use the report's
slews or loads.

.. list-table::
   :header-rows: 1

   * - stage
     - input slew
     - load
     - tables
   * - inv_8
     - the set input transition
     - the tied cell's ``rise_capacitance`` or ``fall_capacitance``, by the edge of the net
     - ``cell_rise`` or ``cell_fall`` and its ``ocv_sigma_cell_*``
   * - tied nand3_1
     - inv_8's nominal ``rise_transition`` or ``fall_transition``
     - the port load
     - ``cell_rise`` or ``cell_fall`` and its ``ocv_sigma_cell_*``

Both stages are negative unate, so a rising input gives a falling inv_8 output and a rising
path end. Slew sigma is not propagated. The late arrival is the sum of the means plus
``sta_pocv_quantile`` (3) times the root sum of squares of the late sigmas, and the early
arrival takes the early sigmas off the same way. Each of the four arrivals must equal OpenSTA's
within 2e-6 ns, two units of the sixth printed digit, and the stage edges must match the
report's. A library without the early and late delay sigma tables of both stages is an error,
never a pass.

The netlist also places a second inv_8 driving pin A of ``sky130_fd_sc_hd__xnor2_1``, whose
pin B is driven by port ``b``, and the study times that path from ``c`` to ``z`` twice, with
``b`` held at 0 and at 1 by ``set_case_analysis``. Default arcs are disabled with
``set sta_cond_default_arcs_enabled 0``, so that OpenSTA times only the ``when`` group that
holds for the held level: ``when : "!B"``, negative unate, with ``b`` at 0, and ``when : "B"``,
positive unate, with ``b`` at 1. The hand sum takes the means and sigmas of that group, and its
figures are held to the same 2e-6 ns. An xnor2_1 without the sigma tables of that group, or
without a ``when`` group on the arc, is an error.

``tests/test_sigma_path.py`` writes the three cells of the committed tt_027C_1v80 library with
made-up sigma tables on an index of their own, different for early and late and for rise and
fall, and runs the study on it. xnor2_1's group without ``when`` gets a larger sigma than
either ``when`` group there. The same arrivals must miss the bound when the hand sum swaps
early and late, swaps rise and fall, turns the sense of a stage, swaps the rise and fall
capacitance of the tied cell's pin, or takes xnor2_1's sigma from the group without ``when`` or
from the other ``when`` group. The figures are written to ``build/reports/sigma_path.json``.
