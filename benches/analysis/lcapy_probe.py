# Times lcapy's own solve of the mirror's linear circuit, which wilgm.analysis replaced by sympy nodal equations.
# Needs lcapy, which the project does not install: pip install lcapy
import multiprocessing
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from wilgm.analysis import circuit  # noqa: E402

LIMIT = 300  # seconds a solve may take


def netlist(tied, drive):
    lines = []
    for kind, name, nodes, value in circuit(tied):
        if nodes[0] == nodes[1]:
            continue
        if kind == "C":
            lines.append(f"C{name} {nodes[0]} {nodes[1]} {{{value}}}")
        elif kind == "G":
            lines.append(f"R{name} {nodes[0]} {nodes[1]} {{1/({value})}}")
        else:
            # lcapy's VCCS drives current into its first node, SPICE's out of it
            lines.append(f"G{name} {nodes[1]} {nodes[0]} {nodes[2]} {nodes[3]} {{{value}}}")
    lines += ["Iin in 0 s 1", "Vout out 0 s 0"] if drive == "input" else ["Vout out 0 s 1"]
    return "\n".join(lines)


def solve(tied, drive):
    import lcapy

    lcapy.Circuit(netlist(tied, drive)).Vout.I.s


def main():
    for tied in (False, True):
        for drive in ("input", "output"):
            process = multiprocessing.Process(target=solve, args=(tied, drive))
            started = time.monotonic()
            process.start()
            process.join(LIMIT)
            if process.is_alive():
                process.kill()
                result = f"not finished in {LIMIT} s"
            elif process.exitcode:
                result = f"failed (exit code {process.exitcode})"
            else:
                result = f"{time.monotonic() - started:.0f} s"
            print(f"lcapy {'tied' if tied else 'untied'} {'Iout/Iin' if drive == 'input' else 'Rout'}: {result}",
                  flush=True)


if __name__ == "__main__":
    main()
