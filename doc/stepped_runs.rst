Stepped runs
============

The stepped-run layer (``index_sigma/spice/runs.py``) runs a deck through one ngspice analysis
per call and returns the simulated vectors under their ngspice names. It follows the interface
of SLiCAP's ngspice page ("Interface with NGspice", sections "Supported analysis", "Change the
stimulus", "DC TEMP sweep" and "Fourier and FFT post processing"). Each worker process holds
one libngspice instance, one run folder and one thread. A deck is loaded once, and every point
after that is reached by commands, so a stepped run never reloads the models.

Numbers given to the layer are in SLiCAP notation, in which ``M`` is mega and ``m`` is milli.
Each is converted to a float and written to ngspice as a plain decimal or exponent (``10M``
reaches ngspice as ``1e+07``), because ngspice reads ``M`` as milli. The deck itself is SPICE
text and is never converted or edited.

Calls
-----

.. list-table::
   :header-rows: 1

   * - call
     - analysis
   * - ``op(deck)``
     - operating point, one value per vector and row
   * - ``dc(deck, source, start, stop, increment)``
     - DC sweep of an independent source of the deck, or of the temperature with ``TEMP``
   * - ``ac(deck, mode, points, start, stop)``
     - small-signal sweep (``lin``, ``dec`` or ``oct``), complex vectors and a real
       ``frequency``
   * - ``tran(deck, tstep, tstop, tstart=0, tmax=None)``
     - transient
   * - ``spread(analysis, deck, ..., step, run_root)``
     - any of the above with one pool job per step value, joined in step order

The deck is a file path or a ``Deck`` read from text. Every call takes the arguments below.

.. list-table::
   :header-rows: 1

   * - argument
     - form
     - effect
   * - ``step``
     - ``{param, method, start, stop, num}`` or ``{param, method: list, values}``
     - one run per value. ``TEMP`` steps the temperature, any other name a ``.param``
   * - ``params``
     - ordered list of ``(name, value)``
     - overrides ``.param`` values for this call only
   * - ``stimuli``
     - ``{source: [kind, arguments...]}``
     - replaces the waveform of one top-level independent source for this call only
   * - ``temp``
     - number
     - the temperature of every run of the call, unless ``TEMP`` is stepped
   * - ``save``
     - list of vector names or ``name = expression``
     - an expression becomes a ``let`` after the analysis
   * - ``fourier``
     - frequency, or ``{freq, nfreqs}``
     - ngspice's ``fourier`` of every vector in ``save``, one table per row

A name that the deck does not hold (a ``.param``, a source or a swept source) is an error
before anything is sent to ngspice, and so are a stepped and a given temperature together.

Step dictionaries
-----------------

A step dictionary gives its values by one of three methods.

.. list-table::
   :header-rows: 1

   * - method
     - values
     - refused
   * - ``lin``
     - ``num`` values from ``start`` to ``stop``, both included
     - ``num`` below 1 or not a whole number, ``num`` of 1 with ``stop`` other than ``start``,
       and ``start`` equal to ``stop`` with ``num`` above 1
   * - ``log``
     - ``num`` values in a geometric series from ``start`` to ``stop``
     - as ``lin``, and a series that starts at, ends at or passes through zero
   * - ``list``
     - ``values`` in the order given
     - an empty list and a repeated value

Missing keys, keys of another method and an unknown method are errors.

Stimuli
-------

A stimulus gives ``PULSE``, ``SIN``, ``EXP`` or ``PWL`` with ngspice's arguments, or ``DC``
with one level. An argument may be a number or ``{name}``, where ``name`` is a ``.param`` of
the deck. It takes the value that the run gives it through ``params`` or ``step``, else the
deck's value when that is a plain number. The waveform is set by ``alter`` of the source's
function, and its DC value is set to the waveform's value at time zero, as a source written
with that waveform alone would have. ``DC`` is written as a constant pulse.

Points
------

Each point sends the commands below, in order.

1. ``alterparam`` of every ``.param`` that an earlier point changed and this one does not set,
   back to its text in the deck.
2. ``alterparam`` of the parameters that the point sets.
3. ``reset``.
4. ``option temp`` when the point has a temperature.
5. ``alter`` of each stimulus.
6. The analysis, then the ``let`` commands of ``save`` and ``fourier``.

Two properties of ngspice 45 set this order. A value set by ``alterparam`` stays in the stored
deck after any later ``reset``, so the layer restores it itself. ``reset`` drops every
``alter`` and every ``option temp`` and returns to the deck's ``.temp``, so the temperature
and the stimuli are applied after it. ``tests/test_runs.py`` runs a default, an override and a
default again for parameters and stimuli, and a parameter step at a given temperature.

Results
-------

A ``Result`` holds the step parameter, the step values and, for each ngspice vector, one
array per step value. An unstepped call has one row. ``row(name, index)`` reads one row,
and ``array(name)`` stacks rows of equal length. Names are ngspice's, and ``v(out)`` and
``i(v2)`` are read as ``out`` and ``v2#branch``. ``named(variables)`` maps vector names
onto Python identifiers, and ``measure(result, goal, variables, **arguments)`` applies a goal
function to every row. A goal that cannot be measured on a row raises an error that gives the
step value.

.. list-table:: Goal functions (``index_sigma/spice/goals.py``)
   :header-rows: 1

   * - goal
     - result
   * - ``crossing``
     - time of the n-th crossing of a level in one direction
   * - ``crossing_delay``
     - time between a crossing of one vector and a crossing of another
   * - ``delay``
     - ``crossing_delay`` at percentages of the supply
   * - ``transition``
     - time between two thresholds, divided by the slew derate
   * - ``integral``, ``mean``, ``rms``
     - over a window, exact for the piecewise linear waveform
   * - ``minimum``, ``maximum``
     - over a window, its ends interpolated
   * - ``fundamental``
     - magnitude and phase of the first harmonic over the last whole periods, DC removed,
       in the convention of ngspice's ``fourier``

Every goal interpolates linearly between samples. The fundamental of a sine sampled at N
points a period therefore comes out low by (sin(π/N)/(π/N))², 8e-5 at 200 points.

Hand values
-----------

The layer's figures are compared with hand calculations in ``tests/test_runs.py``, on the
decks in ``tests/cases/``.

.. list-table::
   :header-rows: 1

   * - deck
     - run
     - hand value
     - held to
   * - ``divider_supply.cir``
     - ``dc`` of the supply from 6 to 12 V, and ``op``
     - 3/4 of the supply
     - 1e-9 relative
   * - ``tc_resistor.cir``
     - ``dc`` of ``TEMP`` from -55 to 125 C in steps of 5, a ``TEMP`` step, the same deck
       with ``.temp``
     - 1 V over R(1 + tc1 ΔT + tc2 ΔT²)
     - 1e-9 relative, step equal to the ``.temp`` decks
   * - ``rc_step.cir``
     - ``tran`` with the pulse replaced, ``cval`` stepped from 1 to 3 pF
     - RC ln 2
     - 0.1%
   * - ``rc_sine.cir``
     - ``tran`` with a sine of stepped amplitude, and ``ac`` at the corner frequency
     - amplitude over √(1 + (ωRC)²), -45° at the corner
     - 1e-4 relative, and ngspice's ``fourier`` to the same

Stepped resistor
----------------

``python -m index_sigma study stepped_resistor`` steps ``decks/resistor.sp`` over ``1k`` and
``10M`` across 1 V and holds the currents to 1 mA and 100 nA within 1%. It runs in
``make test``. The planted fault ``tests/faults/ten_meg_as_milli.patch`` makes the converter
read ``M`` as milli, and the study then measures 100 A on the ``10M`` step and fails. The
``[[fault]]`` entry in ``signoff/index_sigma.toml`` runs it clean and planted.

Not built
---------

The layer has no noise analysis, no ``fft`` post-processing and no ``options`` argument.
Results are not cached, because the cell bench caches its reduced goals and a stepped run keeps
whole vectors.
