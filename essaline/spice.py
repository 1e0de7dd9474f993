"""Running ngspice decks for the command benches at the sign-off tool's corner."""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set num_threads=1
set filetype=binary
"""


class BenchError(RuntimeError):
    """A simulation failed or gave a record that can't be measured."""


class Corner:
    """The corner, supply, run folder and model header that the sign-off tool hands a command bench."""

    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.unmerged_netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        except (KeyError, OSError, ValueError) as error:
            raise BenchError(f"the sign-off environment is incomplete: {error}") from error
        from essaline.netlist import merge_parallel
        self.netlist, self.merged = merge_parallel(self.unmerged_netlist)
        self.top = Path("cells/essaline.sp").resolve()
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    def run(self, name, body, netlist=None):
        """Run one deck through ngspice in the corner's folder; return its log.

        body starts with the deck's title line; the header and the netlist of
        the corner (the merged one unless another is given) go in right after it.
        """
        title, rest = body.split("\n", 1)
        deck = self.folder / f"{name}.sp"
        netlist = self.netlist if netlist is None else netlist
        deck.write_text(f"{title}\n{self.header}\n{netlist}\n{rest}")
        log = self.folder / f"{name}.log"
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    stdout=stream, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if result.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE | re.IGNORECASE):
            raise BenchError(f"ngspice failed on {deck.name}, see {log.name}")
        return text


def cpu_seconds(log):
    """Analysis time and accepted time points from an ngspice log with `rusage all`."""
    found = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    points = re.search(r"Accepted timepoints = (\d+)", log)
    if not found or not points:
        raise BenchError("the run's log has no analysis time or point count")
    return float(found.group(1)), int(points.group(1))


def children_cpu():
    """CPU seconds of the runs this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench_cpu():
    """CPU seconds of this process and of the runs it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + children_cpu()


def parameter_deck(title, includes, parameters=None, lines=(), control=None):
    """Deck text that includes plain decks and then sets their parameters.

    The values come after the includes so that they override a deck's own
    defaults, since ngspice keeps the last definition of a parameter.
    """
    text = [title, *(f".include {path}" for path in includes), *lines]
    text += [f".param {key}={value:.9g}" for key, value in (parameters or {}).items()]
    if control is not None:
        text += [".control", "set num_threads=1", *control, "rusage all", "quit", ".endc"]
    text += [".end", ""]
    return "\n".join(text)


def clear(folder, *patterns):
    """Remove the records of an earlier run, so a run that writes nothing can't be read as its own."""
    for pattern in patterns:
        for stale in Path(folder).glob(pattern):
            stale.unlink()


def deck_parts(path):
    """Title line and body of a plain deck, without its .end."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"deck {path} is missing: {error}") from None
    title, _, rest = text.partition("\n")
    body = [line for line in rest.splitlines() if line.strip().lower() != ".end"]
    return title, "\n".join(body)


def project_paths(text, root=ROOT):
    """Deck text with each .include of a file under root made absolute, so that it runs in any folder."""
    root = Path(root)

    def absolute(match):
        path = match.group(2).strip("'\"")
        if Path(path).is_absolute() or not (root / path).is_file():
            return match.group(0)
        return f"{match.group(1)}{(root / path).resolve()}"

    return re.sub(r"^(\.include\s+)(\S+)\s*$", absolute, text, flags=re.MULTILINE | re.IGNORECASE)


def compose(path, top, extra, control, root=ROOT):
    """A plain deck with the top, extra lines and control block.

    Includes relative to the project are made absolute, since the deck runs
    in the corner's folder.
    """
    title, body = deck_parts(path)
    include = f".include {top}\n" if top else ""
    return project_paths(f"""{title}
{include}{body}
{extra}
.control
set num_threads=1
set wr_singlescale
{control}
quit
.endc
.end
""", root)
