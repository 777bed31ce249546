import re

# a measurement as ngspice 45 prints it: "prop_in_out = 1.234e-10 targ= ... trig= ..."
_MEASURED = re.compile(r"^\s*(?P<name>\w+)\s*=\s*"
                       r"(?P<value>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class AdapterError(ValueError):
    """A measurement that CharLib asked for and ngspice gave no value of."""


def measurements(lines, names):
    """{name: value} of the named .meas results among ngspice's output lines. A name that
    ngspice printed no value for raises AdapterError with the lines that mention it."""
    found = {}
    for line in lines:
        match = _MEASURED.match(line)
        if match and match["name"].lower() in names and match["name"].lower() not in found:
            found[match["name"].lower()] = float(match["value"])
    missing = [name for name in names if name not in found]
    if missing:
        said = [line.strip() for line in lines if any(name in line.lower() for name in missing)]
        raise AdapterError(f"ngspice printed no value for {', '.join(missing)}" +
                           (f": {' / '.join(said)}" if said else ""))
    return found


def install():
    """Hand CharLib the .meas results that ngspice 45 prints in shared mode, from an ngspice
    that runs on one thread.

    PySpice 1.5 keeps no vector for a measurement and drops the output of the run command,
    so the run's output is kept here and each named measurement is added to the analysis
    that the simulator returns, where CharLib looks it up by name.
    """
    from PySpice.Spice.NgSpice.Shared import NgSpiceShared
    from PySpice.Spice.NgSpice.Simulation import NgSpiceSharedCircuitSimulator

    if getattr(NgSpiceSharedCircuitSimulator, "_index_sigma_adapter", False):
        return
    start = NgSpiceShared._init_ngspice
    run = NgSpiceShared.run
    simulate = NgSpiceSharedCircuitSimulator._run

    # ngspice 45 takes its thread count from num_threads when a circuit is set up, and two
    # where it is unset, whatever OMP_NUM_THREADS says, so it is set before the first circuit
    def single_threaded(self, send_data):
        start(self, send_data)
        self.exec_command("set num_threads=1")

    def kept_run(self, background=False):
        result = run(self, background)
        self._index_sigma_output = list(self._stdout)
        return result

    def measured_run(self, analysis_method, *args, **kwargs):
        analysis = simulate(self, analysis_method, *args, **kwargs)
        names = [str(measure.parameters[1]).lower() for measure in self._measures]
        if names:
            lines = getattr(self._ngspice_shared, "_index_sigma_output", [])
            analysis._internal_parameters.update(measurements(lines, names))
        return analysis

    NgSpiceShared._init_ngspice = single_threaded
    NgSpiceShared.run = kept_run
    NgSpiceSharedCircuitSimulator._run = measured_run
    NgSpiceSharedCircuitSimulator._index_sigma_adapter = True
