# ---------------------------------------------------------------------------
# runner.py  ngspice runs of the command benches under signoff
# ---------------------------------------------------------------------------
import os
import pathlib
import re
import subprocess

from milbridge.gmid import spiceinit_text

INCLUDE = re.compile(r"(?i)^\s*\.include\s+\$ROOT/spice/(\w+)\.spice\s*$")


class RunError(Exception):
    pass


def command_deck(text, header, netlist, cells, root, pdk_root):
    """A bench deck with signoff's header, and signoff's netlist for the cells it gives."""
    lines = text.splitlines()
    if not lines or lines[0].lstrip().startswith((".", "*")):
        raise RunError("the deck has no title line")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and match.group(1).lower() in cells:
            continue
        body.append(line.replace("$PDK_ROOT", str(pdk_root)).replace("$ROOT", str(root)))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


class Run:
    """The folder, corner and cells that signoff gives a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.pdk_root = environ["PDK_ROOT"]
        except KeyError as error:
            raise RunError(f"{error.args[0]} is not set; run this bench under signoff") from error

    def ngspice(self, name, deck, timeout=900):
        """Runs one deck in the folder and returns its output; a non-zero exit fails."""
        (self.folder / ".spiceinit").write_text(spiceinit_text(self.pdk_root))
        (self.folder / f"{name}.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                capture_output=True, text=True, timeout=timeout)
        text = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(text)
        if result.returncode != 0:
            raise RunError(f"ngspice exited {result.returncode} on {name}.sp")
        return text
