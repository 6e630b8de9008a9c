"""Deck assembly and ngspice runs for the model bench (model/model_bench.py).

A command bench gets the corner's model includes in $SIGNOFF_HEADER and every listed cell's
subcircuit in $SIGNOFF_NETLIST. The bench decks under benches/ are plain ngspice decks that
.include ../ip/s2i_sh.spice, which itself .includes the leaf files; here each deck is rewritten
as: title, header, netlist, the s2i_sh subcircuit without its leaf includes, any kit standard
cell the deck uses that the netlist lacks, then the deck's body with its other includes (bench
fixtures under benches/) inlined and $ROOT replaced by the project's root.
"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TOP = ROOT / "ip" / "s2i_sh.spice"

# signoff's own .spiceinit for ngspice; each run gets it in its folder
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

KIT_CELL = re.compile(r"\b(sky130_fd_sc_hd__\w+)\b", re.IGNORECASE)


class SpiceError(Exception):
    pass


def kit_library():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SpiceError("PDK_ROOT is not set, so the kit's standard cells cannot be read")
    path = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise SpiceError(f"no standard-cell netlist at {path}")
    return path


def subckt_names(text):
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text,
                                                    re.IGNORECASE | re.MULTILINE)}


def kit_subckts(names):
    """The kit's subcircuit text of each named standard cell."""
    if not names:
        return ""
    text = kit_library().read_text()
    found = []
    for name in sorted(names):
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", text,
                          re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if not match:
            raise SpiceError(f"standard cell {name} is not in {kit_library()}")
        found.append(match.group(0))
    return "\n".join(found) + "\n"


def top_subckt():
    """ip/s2i_sh.spice without its .include lines (the leaf cells come from the netlist)."""
    lines = [line for line in TOP.read_text().splitlines()
             if not line.strip().lower().startswith(".include")]
    text = "\n".join(lines) + "\n"
    if ".subckt s2i_sh " not in text:
        raise SpiceError(f"{TOP} holds no s2i_sh subcircuit")
    return text


def assemble(deck, header, netlist):
    """The text of a runnable deck from a bench deck (a path under benches/)."""
    deck = Path(deck)
    header, netlist = Path(header), Path(netlist)
    for path in (deck, header, netlist):
        if not path.is_file():
            raise SpiceError(f"missing file {path}")
    lines = deck.read_text().splitlines()
    if not lines:
        raise SpiceError(f"{deck} is empty")
    title, body = lines[0], lines[1:]
    out = []
    for line in body:
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            target = (deck.parent / fields[1].strip("'\"")).resolve()
            if target == TOP.resolve():
                continue
            if not target.is_file():
                raise SpiceError(f"{deck}: included file {target} does not exist")
            # inlined, so that $ROOT in it (the d_cosim library's path) is replaced too
            text = target.read_text()
            if re.search(r"^\s*\.include", text, re.IGNORECASE | re.MULTILINE):
                raise SpiceError(f"{target} includes further files")
            out.append(f"* {target.relative_to(ROOT)}")
            out.extend(text.replace("$ROOT", str(ROOT)).splitlines())
        else:
            out.append(line.replace("$ROOT", str(ROOT)))
    body_text = "\n".join(out) + "\n"
    for library in re.findall(r'simulation\s*=\s*"([^"]+)"', body_text):
        if not Path(library).is_file():
            raise SpiceError(f"{deck}: d_cosim library {library} is missing (make cosim)")
    netlist_text = netlist.read_text()
    top = top_subckt()
    # kit cells instantiated by the deck or the top level but not defined in the netlist
    used = {m.group(1).lower() for m in KIT_CELL.finditer(body_text + top)}
    used -= subckt_names(netlist_text) | subckt_names(body_text)
    return (f"{title}\n.include {header.resolve()}\n.include {netlist.resolve()}\n"
            f"{top}{kit_subckts(used)}{body_text}")


def run(name, deck, header, netlist, directory):
    """Runs one deck in directory/name with one thread; returns the log's text.

    Raises SpiceError when ngspice is missing, exits non-zero, or logs an error."""
    folder = Path(directory) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    path = folder / f"{name}.sp"
    path.write_text(assemble(deck, header, netlist))
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", path.name, "-o", log.name], cwd=folder,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH")
    (folder / f"{name}.stdout").write_text(result.stdout + result.stderr)
    if not log.is_file():
        raise SpiceError(f"{name}: ngspice wrote no log (exit {result.returncode})")
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode}; see {log}")
    check_log(name, text)
    return text


# Lines of an ngspice log that void a run
FATAL = re.compile(r"^\s*(error\b|.*\berror:|.*\bfailed\b|.*\baborted\b|.*\btimestep too small\b|"
                   r".*\bsingular matrix\b|.*\bno convergence\b|.*\bcould not find\b)",
                   re.IGNORECASE)


# The operating point's first homotopy may fail and a later one complete it; that failure alone
# does not void the run.
HOMOTOPY_FAILED = re.compile(r"^\s*warning: dynamic gmin stepping failed\s*$", re.IGNORECASE)
HOMOTOPY_DONE = re.compile(r"^\s*note: (true gmin|source) stepping completed\s*$", re.IGNORECASE)


def check_log(name, text):
    lines = text.splitlines()
    for k, line in enumerate(lines):
        if HOMOTOPY_FAILED.match(line) and any(HOMOTOPY_DONE.match(l) for l in lines[k + 1:]):
            continue
        if FATAL.match(line):
            raise SpiceError(f"{name}: ngspice reports: {line.strip()}")
