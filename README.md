# index-sigma

index-sigma characterises sky130_fd_sc_hd cells in ngspice and writes Liberty with NLDM delay,
transition and internal power tables and leakage, at five tt corners, and LVF sigma tables from
Monte Carlo on the kit's mismatch section. Every figure of a written library comes from ngspice
runs of the kit's plain cell netlists with the kit's combined device models
(`libs.tech/combined`). The kit's shipped Liberty is read only for its header, for round trips
and for comparison.

LVF is written at all five corners for these cells and input pins:

| cell | input pins with LVF |
|---|---|
| inv_8 | A |
| the tied nand3_1 (`index_sigma_nand3_1_tied`) | A |
| mux2_4 | A0, A1, S |

xnor2_1, nand3_1, nand2_1 and buf_2 get their LVF again in the next LVF run, and a221oi_1 and fa_2
have none yet (see `signoff/pending`). OpenSTA times a timing group without sigma tables at a
sigma of 0 and gives no warning, so `python -m index_sigma report` lists every such group at
each corner.

`python -m index_sigma ring LIBERTY...` predicts the period, frequency and period sigma of the
three 13-stage ring oscillators from written libraries, with an optional wire capacitance per
stage (`--wire`). The manual's chapter "Ring predictor" gives the method and its agreement with
ngspice.

## On a fresh machine

    make lib     # characterise and write lib/<corner>/index_sigma__<corner>.lib
    make test    # pytest, the studies, the CI sample rebuilt in build/lib, and signoff run

Both commands create `.venv` and install numpy, scipy, lark, matplotlib, pytest and
liberty-parser (which the parse benchmark and its test read) into it, and `.venv-peer` with
CharLib and PySpice for the peer run. `.ci/run` calls `make test`.

`make lib` keeps the Monte Carlo samples of LVF in `build/lvf/samples`, or in the folder that the
environment variable `INDEX_SIGMA_SAMPLES` names. A run that was stopped simulates only the
samples that the store lacks when it is started again, so a store outside the work tree lets a
long run go on from a fresh clone on the same machine.

## Reports

`make test` and `make lib` end with `python -m index_sigma report`, which draws one error
histogram per check into `build/reports/CHECK.png` and then prints one list: every study's
misses by point, each report that was missing or could not be read, and the rows of
`signoff/pending`. After `make test` the checks are signoff's arcs at grid points and between
them, the kit tables at each corner that the kit ships, and the studies power, max_capacitance,
timed_path, sigma_grid, sigma_off_grid, ring and ring_sigma. Each histogram draws its bound as
red lines and names the run and the commit in its title. Before the list it prints every timing
group without sigma tables at each corner of `lib/`, and after `make test` of the CI sample in
`build/lib/sample` too. The report judges nothing itself, and a report or library that can't be
read fails the step.

![Histogram of the ring study](doc/ring_histogram.png)

The histogram above came from `python -m index_sigma study ring` on commit 7e3af0b, with the
committed libraries and references: 11 predicted periods and the 2 references run again, each
error as a share of its bound.

## Tools the project needs

| tool | use |
|---|---|
| ngspice 45 with libngspice | every simulation, driven in process through ctypes |
| the sky130A PDK in `$PDK_ROOT` | cell netlists, combined device models, LEF areas, the shipped tt header |
| OpenSTA (`sta`) and Yosys | read every written library, map the small design onto it and time its paths |
| `signoff` | the project's sign-off for the Liberty files |
| Python 3.11 or newer | the package, with numpy, scipy, lark and matplotlib |
| CharLib 1.0.0 and PySpice 1.5 | the peer run of `make lib` and its one-arc check in `make test`, in an environment of their own (`.venv-peer`), because CharLib pins liberty-parser and numpy below the project's versions |

`signoff run signoff/index_sigma.toml` re-simulates delays and slews on and between grid points
of the committed libraries, compares the tt medians with the kit's tables, reads each library with
OpenSTA and Yosys, holds the CI sample (inv_8 with LVF and the tied nand3_1 at tt_027C_1v80,
xnor2_1 at tt_025C_1v80), rebuilt whole, to the same cells cut out of the committed libraries, and
runs the planted faults of `tests/faults/`. It does not judge sigma tables, which the project's
own sigma studies check (see the LVF chapter of the manual). Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands in
`signoff/pending` with its reason, and no release is made while that list holds a row.

## Layout

| folder | contents |
|---|---|
| `index_sigma/spice/` | libngspice engine, SLiCAP notation, decks, step dictionaries, stepped runs, goal functions, result cache, worker pool |
| `index_sigma/liberty/` | Liberty statement scanner and grammar, tree, header reader, writer, subset, merge and scale, table lookup |
| `index_sigma/char/` | cell list, CI sample list, logic and arcs, model sections, benches, NLDM grid, power and leakage, Monte Carlo samples and LVF, assembly |
| `index_sigma/ring/` | the ring-oscillator predictor, which reads written libraries only (`python -m index_sigma ring`) |
| `index_sigma/studies/` | the studies that `python -m index_sigma study NAME` runs (max_capacitance, power, stepped_resistor, round_trip, timed_path, sdf, sigma_grid, sigma_off_grid, sigma_deck, sigma_path, sample_step, ring, ring_sigma) and the ring reference |
| `index_sigma/report.py` | the report step: one error histogram per check and the one list of misses |
| `index_sigma/benchmarks/` | the Liberty parse benchmark (`make parse-benchmark`) |
| `decks/` | the SPICE templates of the cell bench, the power check, the sigma check and the ring reference, the subcircuit of the derived tied nand3_1 and the stepped resistor deck |
| `synth/` | the small design of the timed path study, its Yosys script and its list of timed paths |
| `sta/` | OpenSTA scripts that time the mapped design, write and read its SDF and time the sigma path |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `lib/` | the committed library, one folder per corner with the list of largest sigma entries, and the reports of the run that wrote it (off-grid sigma, ring predictions and the periods of the ring Monte Carlo, and the sample step summary, the ring references and the peer result, each of the last three with the stamps that CI checks) |
| `doc/` | the reference manual: Characterisation, LVF, Ring predictor, Timed paths, Stepped runs, Liberty toolkit and Design review findings |
| `tests/` | pytest tests, `tests/cases/` (inputs written for the tests), `tests/faults/` (planted faults) |
