import os
import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
DECKS = os.path.join(os.path.dirname(__file__), "decks")

# ngspice reports these without always failing its exit code
FATAL = ("error", "could not find", "unknown subckt", "singular matrix", "timestep too small")


class RunError(RuntimeError):
    pass


def parse_figures(text):
    """name = number lines; a name printed twice keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


class Bench:
    """Run folder, corner header and cell netlist of one signoff command run."""

    def __init__(self, root, folder, header, netlist, vdd):
        self.root = root
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd

    @classmethod
    def from_environment(cls, root=None):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise RunError(f"not set: {', '.join(missing)}")
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except ValueError as error:
            raise RunError(f"SIGNOFF_VDD is not a number: {error}") from error
        return cls(root or os.getcwd(), os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                   os.environ["SIGNOFF_NETLIST"], vdd)

    def compose(self, text, values=None):
        """Deck text with the corner and cells included after its title line."""
        title, _, body = text.partition("\n")
        body = body.replace("$ROOT", self.root)
        for key, value in (values or {}).items():
            body = body.replace(f"@{key}@", str(value))
        body = body.replace("@VDD@", f"{self.vdd:g}")
        left = re.findall(r"@[A-Z_]+@", body)
        if left:
            raise RunError(f"deck '{title}' has no value for {', '.join(sorted(set(left)))}")
        return f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}"

    def run(self, name, text, values=None, outputs=()):
        """Runs one deck in the run folder; returns its printed figures."""
        os.makedirs(self.folder, exist_ok=True)
        self.write_init()
        deck = os.path.join(self.folder, f"{name}.sp")
        log = os.path.join(self.folder, f"{name}.log")
        for output in outputs:
            path = os.path.join(self.folder, output)
            if os.path.exists(path):
                os.remove(path)
        with open(deck, "w") as handle:
            handle.write(self.compose(text, values))
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
        with open(log) as handle:
            text = handle.read()
        if result.returncode != 0:
            raise RunError(f"{name}: ngspice exited with {result.returncode}, see {log}")
        for line in text.splitlines():
            lowered = line.lower()
            if any(word in lowered for word in FATAL) and not lowered.startswith("warning"):
                raise RunError(f"{name}: '{line.strip()}' in {log}")
        for output in outputs:
            if not os.path.exists(os.path.join(self.folder, output)):
                raise RunError(f"{name}: no {output} written, see {log}")
        return parse_figures(text)

    def run_file(self, name, values=None, outputs=()):
        with open(os.path.join(DECKS, f"{name}.sp")) as handle:
            return self.run(name, handle.read(), values, outputs)

    def write_init(self):
        # ngspice reads .spiceinit from the folder it starts in, so each run gets the project's options
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    def output(self, name):
        return os.path.join(self.folder, name)
