"""A stand-in for mismatch/cells.py CellFiles in the tests of the deck builders: every deck includes the netlist and the
file of mismatched copies whole (as the bench's decks did before CellFiles)."""


class WholeFiles:
    """include_lines() of the two files, whatever the deck instantiates."""

    def __init__(self, netlist, mm_file):
        self.netlist, self.mm_file = netlist, mm_file

    def include_lines(self, names):
        return [f".include {self.netlist}", f".include {self.mm_file}"]
