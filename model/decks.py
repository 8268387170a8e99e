"""Run decks for the model bench: a project deck with its cells taken from the netlist under test."""
import os
import re
import subprocess

# ngspice lines that void a run (it may still exit 0 after them)
FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"singular matrix|could not find|unknown subckt|no such vector",
                   re.IGNORECASE)


class DeckError(Exception):
    """A deck cannot be built or a simulation failed."""


def _logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln.rstrip())
    return out


def subckts(text):
    """Names (lower case) of the subcircuits a netlist defines."""
    return {ln.split()[1].lower() for ln in _logical_lines(text)
            if ln.lower().startswith(".subckt") and len(ln.split()) > 1}


def expand(deck, root, cells, params, depth=0):
    """Text of a project deck with its .include lines resolved: a file whose subcircuits are
    all in `cells` (the netlist under test) is dropped, another project file is inlined,
    anything else (a file the bench writes beside the deck) is kept. $ROOT becomes the
    project's root, and each .param named in `params` (vdd: the corner's supply) its value."""
    if depth > 4:
        raise DeckError(f"{deck}: includes nest too deep")
    path = os.path.join(root, deck)
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise DeckError(f"cannot read {path}: {e}") from None
    out = []
    for ln in text.splitlines():
        m = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", ln, re.IGNORECASE)
        if m:
            inc = m.group(1)
            full = os.path.join(root, inc)
            if os.path.isfile(full):
                with open(full) as f:
                    defined = subckts(f.read())
                if defined and defined <= cells:
                    out.append(f"* {inc}: from the netlist under test")
                    continue
                out.append(f"* {inc}")
                out.append(expand(inc, root, cells, params, depth + 1))
                continue
        ln = ln.replace("$ROOT", root)
        if re.match(r"\s*\.param\s", ln, re.IGNORECASE):
            for k, v in params.items():
                ln = re.sub(rf"\b({k}\s*=\s*)[^\s]+", lambda g: g.group(1) + repr(float(v)), ln,
                            flags=re.IGNORECASE)
        out.append(ln)
    return "\n".join(out)


def run_deck(deck, root, header, netlist, run_dir, name, params):
    """Write name.sp into run_dir (title, the header, the netlist, the expanded deck) and run
    it in ngspice -b there; the log is name.log. Raises DeckError on a failed run."""
    with open(netlist) as f:
        cells = subckts(f.read())
    if not cells:
        raise DeckError(f"{netlist}: no subcircuit")
    body = expand(deck, root, cells, params)
    title, _, rest = body.partition("\n")
    sp = os.path.abspath(os.path.join(run_dir, name + ".sp"))
    with open(sp, "w") as f:
        f.write(f"{title}\n.include {header}\n.include {netlist}\n{rest}\n")
    log = os.path.join(run_dir, name + ".log")
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", sp], cwd=run_dir, stdout=f, stderr=subprocess.STDOUT)
    with open(log) as f:
        bad = [ln.strip() for ln in f if FATAL.search(ln)]
    if r.returncode != 0 or bad:
        why = bad[0] if bad else f"exit {r.returncode}"
        raise DeckError(f"{name}: ngspice failed ({why}); see {log}")
    return log


def m1_devices(netlist):
    """M1's devices in balun_core of a netlist, typed out as the subcircuit m1_replica D G S B:
    every nfet_01v8 between OUTN and OUTP with its gate on G and bulk on VSS (the schematic has
    one, the extracted core one a finger), each with its own geometry and orientation."""
    with open(netlist) as f:
        lines = _logical_lines(f.read())
    inside, found = False, []
    nodes = {"outn": "D", "g": "G", "outp": "S", "vss": "B"}
    for ln in lines:
        low = ln.lower()
        if low.startswith(".subckt"):
            inside = len(low.split()) > 1 and low.split()[1] == "balun_core"
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        tok = ln.split()
        if not inside or len(tok) < 6 or tok[0][0] not in "xXmM":
            continue
        if tok[5].lower() != "sky130_fd_pr__nfet_01v8":
            continue
        term = [t.lower() for t in tok[1:5]]
        if term[1] != "g" or term[3] != "vss" or sorted((term[0], term[2])) != ["outn", "outp"]:
            continue
        found.append(" ".join([f"XR{len(found)}"] + [nodes[t] for t in term] + tok[5:]))
    if not found:
        raise DeckError(f"{netlist}: no M1 (nfet_01v8 from OUTN to OUTP, gate G) in balun_core")
    return (".subckt m1_replica D G S B\n* M1 of the netlist under test, "
            f"{len(found)} device(s)\n" + "\n".join(found) + "\n.ends m1_replica\n")
