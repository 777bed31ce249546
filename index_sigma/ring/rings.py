from dataclasses import dataclass

STAGES = 13


@dataclass(frozen=True)
class Ring:
    """A ring of STAGES copies of one cell, each stage driven through pin.

    The previous stage's output drives pin and every pin in ties, and each (pin, level) in
    levels is held at VPWR for 1 and VGND for 0. The stage arc is the timing group from pin to
    output whose when is when (None for a group without when).
    """

    name: str
    cell: str
    pin: str
    output: str
    when: "str | None" = None
    ties: tuple = ()
    levels: tuple = ()

    @property
    def driven(self):
        return (self.pin, *self.ties)


RINGS = {ring.name: ring for ring in (
    Ring("inv_8", "sky130_fd_sc_hd__inv_8", "A", "Y"),
    Ring("nand3_1_tied", "index_sigma_nand3_1_tied", "A", "Y"),
    Ring("mux2_4", "sky130_fd_sc_hd__mux2_4", "S", "X", when="A0&!A1",
         levels=(("A0", 1), ("A1", 0))),
)}

# the tied ring timed with the kit cell's single-input A arc, loaded by the three joined pins
SINGLE_INPUT = {"nand3_1_tied": Ring("nand3_1_single_input", "sky130_fd_sc_hd__nand3_1", "A", "Y",
                                     ties=("B", "C"))}
