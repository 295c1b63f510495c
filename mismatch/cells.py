"""The subcircuits that the mismatch bench's decks include (mismatch/run.py).

A deck .includes only the subcircuits that it instantiates and those they instantiate, each from a file of its own
in the run folder's cells/, written once a bench run (CellFiles): the nominal cells cut verbatim out of the netlist
that signoff gave ($SIGNOFF_NETLIST: every .subckt block from its .subckt line to its .ends line, comments and
continuation lines as they are there), the mismatched copies as mismatch/draw.py writes them (the bench's
mismatched_cells.sp). Before, each of the bench's decks (about 2000 in the row's case) included the whole netlist
and the whole file of mismatched copies (2.4 MB with 20 seeds), whose parse cost about 0.2 CPU s a deck
(docs/failures/mismatch-bench-cpu.md).
"""
import os
import re


def split_subckts(text, what="netlist"):
    """[(name, block text)] of every .subckt block of a netlist in its order (names lower case; the block's lines
    verbatim, its .subckt and .ends lines included). A line outside the blocks other than a comment or a blank is
    an error (it would be left out of every deck), and so are a nested .subckt, an .ends without its .subckt, a
    block without .ends and a name defined twice."""
    out, cur, seen = [], None, set()
    for ln, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise ValueError(f"{what}:{ln}: .subckt inside .subckt {cur[0]}")
            tok = s.split()
            if len(tok) < 2:
                raise ValueError(f"{what}:{ln}: .subckt without a name")
            cur = (tok[1].lower(), [raw])
        elif low.startswith(".ends"):
            if cur is None:
                raise ValueError(f"{what}:{ln}: .ends without .subckt")
            cur[1].append(raw)
            if cur[0] in seen:
                raise ValueError(f"{what}: subckt {cur[0]} defined twice")
            seen.add(cur[0])
            out.append((cur[0], "\n".join(cur[1]) + "\n"))
            cur = None
        elif cur is not None:
            cur[1].append(raw)
        elif s and not s.startswith("*"):
            raise ValueError(f"{what}:{ln}: a line outside every .subckt: '{s[:60]}'")
    if cur is not None:
        raise ValueError(f"{what}: subckt {cur[0]} has no .ends")
    return out


def joined_lines(block):
    """A .subckt block's lines with '+' continuation lines joined, comments and blanks left out."""
    lines = []
    for raw in block.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:].strip()
        else:
            lines.append(s)
    return lines


def instantiated(block):
    """Names (lower case) of the subcircuits that a .subckt block's X lines instantiate: each X line's last token
    that is not a parameter assignment ('+' lines joined)."""
    out = []
    for s in joined_lines(block)[1:]:
        if s[:1].upper() == "X":
            names = [t for t in s.split()[1:] if "=" not in t]
            if names:
                out.append(names[-1].lower())
    return out


class CellFiles:
    """One file a subcircuit in folder d (cells/ of the run folder), from texts [(what, netlist text)]; includes()
    gives a deck the .include lines of the subcircuits it instantiates and theirs, each once, children first."""

    def __init__(self, d, texts):
        os.makedirs(d, exist_ok=True)
        self.d, self.blocks = d, {}
        for what, text in texts:
            for name, block in split_subckts(text, what):
                if name in self.blocks:
                    raise ValueError(f"{what}: subckt {name} is defined in another file too")
                self.blocks[name] = block
        self.children = {n: instantiated(b) for n, b in self.blocks.items()}
        for n, kids in self.children.items():
            for k in kids:
                if k not in self.blocks:
                    raise ValueError(f"subckt {n} instantiates {k}, which no file defines")
        for n in self.blocks:
            self._write(n)

    def _write(self, name):
        if not re.fullmatch(r"[a-z0-9_]+", name):
            raise ValueError(f"subckt name {name!r} is not a file name")
        with open(self.path(name), "w") as fh:
            fh.write(self.blocks[name])

    def add(self, name, block):
        """A subcircuit that the bench derives (mismatch/search.py driven_part): written to its own file like the
        others; a name that is there already, or a block that is not that one subcircuit, is an error."""
        got = split_subckts(block, f"derived {name}")
        if len(got) != 1 or got[0][0] != name.lower():
            raise ValueError(f"derived block is not the one subckt {name}")
        if name.lower() in self.blocks:
            raise ValueError(f"subckt {name} is there already")
        kids = instantiated(got[0][1])
        for k in kids:
            if k not in self.blocks:
                raise ValueError(f"subckt {name} instantiates {k}, which no file defines")
        if not re.fullmatch(r"[a-z0-9_]+", name.lower()):
            raise ValueError(f"subckt name {name!r} is not a file name")
        self.blocks[name.lower()], self.children[name.lower()] = got[0][1], kids
        self._write(name.lower())

    def path(self, name):
        return os.path.join(self.d, name + ".sp")

    def closure(self, names):
        """names and every subcircuit they instantiate, each once, each after those it instantiates."""
        order, state = [], {}

        def visit(n, chain):
            n = n.lower()
            if n not in self.blocks:
                raise ValueError(f"no subckt {n} in the bench's cells")
            if state.get(n) == "done":
                return
            if n in chain:
                raise ValueError(f"subckt {n} instantiates itself ({' -> '.join(chain + [n])})")
            for k in self.children[n]:
                visit(k, chain + [n])
            state[n] = "done"
            order.append(n)

        for n in names:
            visit(n, [])
        return order

    def include_lines(self, names):
        if not names:
            raise ValueError("a deck that instantiates no subcircuit")
        return [f".include {self.path(n)}" for n in self.closure(names)]

